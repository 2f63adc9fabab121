# ------------------------------------------------------------------------------
# waveform.py: settling time and baseline of a transient
# ------------------------------------------------------------------------------

from __future__ import annotations

import math

import numpy as np

from ._arrays import check_ascending, finite_number, paired_arrays, window_mask
from .errors import MeasurementError
from .sinefit import fit_tone


def settling_time(time, signal, tolerance: float, final_value: float | None = None,
                  start: float | None = None, relative: bool = False) -> float:
    """Time from start after which the signal stays within tolerance of its final value.

    The final value is the last sample unless given. With relative set, tolerance
    is a fraction of the step from the value at start to the final value.
    """
    time, signal = paired_arrays("time", time, "signal", signal)
    check_ascending(time)
    start = time[0] if start is None else finite_number("start", start)
    if not time[0] <= start < time[-1]:
        raise MeasurementError(
            f"start {start:g} s is outside the record {time[0]:g} s to {time[-1]:g} s")
    after = time >= start
    time, signal = time[after], signal[after]
    if time.size < 2:
        raise MeasurementError("settling needs two samples or more after the start")

    final = signal[-1] if final_value is None else finite_number("final value", final_value)
    band = finite_number("tolerance", tolerance)
    if relative:
        band *= abs(final - signal[0])
    if band <= 0.0:
        raise MeasurementError(f"tolerance band must be positive, got {band:g}")

    error = signal - final
    outside = np.abs(error) > band
    if outside[-1]:
        raise MeasurementError(
            f"signal ends {error[-1]:.4g} from its final value, outside the band of "
            f"{band:.4g}, so it does not settle within the record")
    if not outside.any():
        return 0.0

    # Crossing of the band edge on the side of the last sample outside
    last = int(np.flatnonzero(outside)[-1])
    edge = math.copysign(band, error[last])
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def baseline_error(time, signal, reference: float, window, frequency: float | None = None,
                   drift: bool = False) -> float:
    """Baseline over window minus reference.

    The baseline is the mean over the window, or the offset of a tone fit at
    frequency when a test tone rides on the signal (at the window centre with drift).
    """
    reference = finite_number("reference", reference)
    if window is None:
        raise MeasurementError("baseline needs a window (start, stop)")

    if frequency is not None:
        return fit_tone(time, signal, frequency, window, drift).offset - reference

    time, signal = paired_arrays("time", time, "signal", signal)
    mask = window_mask(time, window)
    time, signal = time[mask], signal[mask]
    if time.size < 2 or time[-1] == time[0]:
        raise MeasurementError("baseline window holds fewer than two distinct samples")
    area = np.sum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)
    return float(area / (time[-1] - time[0])) - reference
