# ------------------------------------------------------------------------------
# worst.py: worst and nearest of several results
# ------------------------------------------------------------------------------

from __future__ import annotations

from collections.abc import Mapping
from typing import Any, NamedTuple

import numpy as np

from ._arrays import finite_array, finite_number
from .errors import MeasurementError

SENSES = ("lowest", "highest", "farthest")


class Pick(NamedTuple):
    """Position (index, or key of a mapping) and value of the chosen result."""

    key: Any
    value: float


def worst(values, sense: str, target: float = 0.0, log: bool = False) -> Pick:
    """The worst of several results, whatever their order.

    sense is "lowest" or "highest" for a one-sided limit, or "farthest" for the
    result farthest from target (by ratio when log is set).
    """
    if sense not in SENSES:
        raise MeasurementError(f"sense must be one of {', '.join(SENSES)}, got {sense!r}")
    keys, array = _entries(values)

    if sense == "lowest":
        index = int(np.argmin(array))
    elif sense == "highest":
        index = int(np.argmax(array))
    else:
        index = int(np.argmax(_distance(array, target, log)))
    return Pick(keys[index], float(array[index]))


def nearest(values, target: float, log: bool = False) -> Pick:
    """The result nearest to target (by ratio when log is set), whatever their order."""
    keys, array = _entries(values)
    index = int(np.argmin(_distance(array, target, log)))
    return Pick(keys[index], float(array[index]))


def nearest_keeping(values, target: float, kept, tolerance: float, log: bool = False) -> Pick:
    """The result at key kept where it stands within tolerance of the nearest.

    Distances are differences, or ratios in decades when log is set. Where
    kept stands farther than that, the comparison fails, naming both keys.
    """
    keys, array = _entries(values)
    tolerance = finite_number("tolerance", tolerance)
    if tolerance < 0.0:
        raise MeasurementError(f"tolerance must not be negative, got {tolerance}")
    if kept not in keys:
        raise MeasurementError(f"{kept!r} is not among the results")
    distance = _distance(array, target, log) / (np.log(10.0) if log else 1.0)
    best = int(np.argmin(distance))
    index = keys.index(kept)
    if distance[index] - distance[best] > tolerance:
        raise MeasurementError(f"{kept!r} stands {distance[index]:.4g} from {target}, "
                               f"but {keys[best]!r} stands {distance[best]:.4g}")
    return Pick(keys[index], float(array[index]))


def _entries(values) -> tuple[list, np.ndarray]:
    if isinstance(values, Mapping):
        keys = list(values)
        array = finite_array("values", [values[key] for key in keys])
    else:
        array = finite_array("values", values)
        keys = list(range(array.size))
    return keys, array


def _distance(array: np.ndarray, target: float, log: bool) -> np.ndarray:
    target = finite_number("target", target)
    if not log:
        return np.abs(array - target)
    if target <= 0.0 or np.any(array <= 0.0):
        raise MeasurementError("a distance by ratio needs positive values and target")
    return np.abs(np.log(array / target))
