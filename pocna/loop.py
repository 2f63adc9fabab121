# ------------------------------------------------------------------------------
# loop.py: unity-gain crossing and phase margin of a loop gain
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from ._arrays import paired_arrays
from .errors import MeasurementError


@dataclass(frozen=True)
class Margin:
    """Crossing frequency of |T| = 1 and the phase margin there."""

    crossing_hz: float
    phase_margin_deg: float
    low_frequency_gain_db: float


def phase_margin(frequency, loop_gain) -> Margin:
    """Phase margin of a loop gain T, defined so that the closed loop is 1/(1 + T).

    The phase is unwrapped from the lowest frequency, where T must be positive
    (negative feedback). The crossing is the highest-frequency fall of |T|
    through 1, interpolated in log frequency. A phase above zero there (a
    margin above 180 deg) is refused rather than reported.
    """
    frequency, loop_gain = paired_arrays("frequency", frequency, "loop gain", loop_gain,
                                         allow_complex=True)
    if not np.iscomplexobj(loop_gain):
        raise MeasurementError("loop gain must be complex to give a phase")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must rise strictly")

    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasurementError("loop gain is zero at some frequency")
    magnitude_db = 20.0 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    if abs(phase[0]) > 90.0:
        raise MeasurementError(
            f"loop gain has a phase of {phase[0]:.1f} deg at {frequency[0]:g} Hz, "
            "so the loop is not negative feedback there")
    if magnitude_db[0] <= 0.0:
        raise MeasurementError(f"|T| is below 1 already at {frequency[0]:g} Hz")

    falls = np.flatnonzero((magnitude_db[:-1] > 0.0) & (magnitude_db[1:] <= 0.0))
    if falls.size == 0:
        raise MeasurementError(f"|T| stays above 1 up to {frequency[-1]:g} Hz")
    index = int(falls[-1])

    share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    log_crossing = math.log10(frequency[index]) + share * (
        math.log10(frequency[index + 1]) - math.log10(frequency[index]))
    phase_at_crossing = phase[index] + share * (phase[index + 1] - phase[index])
    if phase_at_crossing > 0.0:
        raise MeasurementError(
            f"the phase of T has risen to {phase_at_crossing:.1f} deg at the crossing, "
            "which points to right-half-plane poles of T; a phase margin is not defined")
    return Margin(crossing_hz=10.0 ** log_crossing,
                  phase_margin_deg=180.0 + phase_at_crossing,
                  low_frequency_gain_db=float(magnitude_db[0]))
