# ------------------------------------------------------------------------------
# _arrays.py: input checks shared by the measurements
# ------------------------------------------------------------------------------

from __future__ import annotations

import numpy as np

from .errors import MeasurementError


def finite_array(name: str, values, allow_complex: bool = False) -> np.ndarray:
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"{name} is not an array of numbers") from exc

    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if np.iscomplexobj(array):
        if not allow_complex:
            raise MeasurementError(f"{name} must be real")
    elif not np.issubdtype(array.dtype, np.number):
        raise MeasurementError(f"{name} must hold numbers, got {array.dtype}")

    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasurementError(f"{name} holds {array[bad[0]]} at index {bad[0]}")
    return array.astype(complex if np.iscomplexobj(array) else float)


def finite_number(name: str, value) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"{name} must be a number, got {value!r}") from exc
    if not np.isfinite(number):
        raise MeasurementError(f"{name} must be finite, got {value!r}")
    return number


def positive_frequency(name: str, value) -> float:
    number = finite_number(name, value)
    if number <= 0.0:
        raise MeasurementError(f"{name} must be a positive frequency, got {value!r}")
    return number


def paired_arrays(scale_name: str, scale, value_name: str, values,
                  allow_complex: bool = False) -> tuple[np.ndarray, np.ndarray]:
    scale = finite_array(scale_name, scale)
    values = finite_array(value_name, values, allow_complex)
    if scale.size != values.size:
        raise MeasurementError(
            f"{scale_name} has {scale.size} points but {value_name} has {values.size}")
    return scale, values


def check_ascending(time: np.ndarray) -> None:
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not in ascending order")


def window_mask(time: np.ndarray, window) -> np.ndarray:
    """Samples inside window (start, stop), edges included, or the whole record when None."""
    check_ascending(time)
    if window is None:
        return np.ones(time.size, dtype=bool)

    try:
        start, stop = (float(edge) for edge in window)
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"window must be two numbers (start, stop), got {window!r}") from exc
    if not (np.isfinite(start) and np.isfinite(stop)):
        raise MeasurementError(f"window edges must be finite, got {start} and {stop}")
    if start >= stop:
        raise MeasurementError(f"window starts at {start:g} s, not before its stop at {stop:g} s")

    # Edges may sit a rounding error outside the record, as when the window
    # stop equals the transient stop time.
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"window {start:g} s to {stop:g} s is outside the record "
            f"{time[0]:g} s to {time[-1]:g} s")
    return (time >= start - slack) & (time <= stop + slack)
