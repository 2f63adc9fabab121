# ------------------------------------------------------------------------------
# bandpass.py: mid-band gain and corners of a band-pass response
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from ._arrays import finite_array, paired_arrays, positive_frequency
from .errors import MeasurementError

HALF_POWER_DB = 10.0 * math.log10(2.0)


@dataclass(frozen=True)
class Corners:
    """Mid-band gain (linear) and the half-power frequencies on either side of it."""

    gain: float
    fhp: float
    flp: float

    @property
    def gain_db(self) -> float:
        return 20.0 * math.log10(self.gain)


@dataclass(frozen=True)
class BandpassFit:
    """First-order band-pass fitted to gains at several frequencies.

    gain is negative when complex data show an inverted output. residual_deg is
    None when only magnitudes were given.
    """

    gain: float
    fhp: float
    flp: float
    residual_db: float
    residual_deg: float | None

    @property
    def gain_db(self) -> float:
        return 20.0 * math.log10(abs(self.gain))


# ---- Response ----------------------------------------------------------------

def bandpass_response(frequency, fhp: float, flp: float, gain: float = 1.0) -> np.ndarray:
    """gain (j f/fhp) / ((1 + j f/fhp)(1 + j f/flp)), complex."""
    frequency = finite_array("frequency", frequency)
    fhp, flp = _check_corner_order(fhp, flp)
    return gain * _shape(frequency, fhp, flp)


# ---- Corners from a sweep ----------------------------------------------------

def edge_frequency(frequency, gain, level_db: float, edge: str,
                   decibels: bool = False) -> float:
    """Frequency where the gain crosses level_db in the direction edge ("rising" or "falling").

    A sweep that crosses only in the other direction, or more than once in this
    one, is refused.
    """
    if edge not in ("rising", "falling"):
        raise MeasurementError(f"edge must be 'rising' or 'falling', got {edge!r}")
    frequency, magnitude, _ = _sweep(frequency, gain, decibels)

    above = magnitude >= level_db
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    wanted, other = (rising, falling) if edge == "rising" else (falling, rising)

    if wanted.size == 0:
        if other.size:
            opposite = "falling" if edge == "rising" else "rising"
            near = _crossing(frequency, magnitude, other[0], level_db)
            raise MeasurementError(
                f"gain crosses {level_db:.4g} dB only on a {opposite} edge near {near:.4g} Hz, "
                f"a {edge} edge was expected")
        raise MeasurementError(
            f"gain never crosses {level_db:.4g} dB between {frequency[0]:g} Hz "
            f"and {frequency[-1]:g} Hz")
    if wanted.size > 1:
        raise MeasurementError(f"gain crosses {level_db:.4g} dB on {wanted.size} {edge} edges")
    return _crossing(frequency, magnitude, wanted[0], level_db)


def corner_frequencies(frequency, gain, reference_frequency: float | None = None,
                       decibels: bool = False) -> Corners:
    """Mid-band gain and the -3 dB corners below (fhp) and above (flp) it.

    The mid-band gain is the peak of the sweep, or the gain at reference_frequency.
    Both corners lie 3 dB under the peak, wherever the gain is read. Corners are
    interpolated linearly in dB against log frequency.
    """
    frequency, magnitude, _ = _sweep(frequency, gain, decibels)
    log_frequency = np.log10(frequency)
    peak = int(np.argmax(magnitude))
    peak_db = float(magnitude[peak])

    if reference_frequency is None:
        reference_frequency, mid_db = frequency[peak], peak_db
    else:
        reference_frequency = positive_frequency("reference_frequency", reference_frequency)
        if not frequency[0] <= reference_frequency <= frequency[-1]:
            raise MeasurementError(
                f"reference {reference_frequency:g} Hz is outside the sweep "
                f"{frequency[0]:g} Hz to {frequency[-1]:g} Hz")
        mid_db = float(np.interp(math.log10(reference_frequency), log_frequency, magnitude))
        excess = peak_db - mid_db
        if excess > HALF_POWER_DB:
            raise MeasurementError(
                f"gain at {frequency[peak]:g} Hz is {excess:.3g} dB above "
                f"its value at the reference {reference_frequency:g} Hz, which is then "
                "not in the pass band")

    level_db = peak_db - HALF_POWER_DB
    below = frequency < reference_frequency
    above = frequency > reference_frequency
    reference = (reference_frequency, mid_db)
    lower = _first_drop(reference, frequency[below][::-1], magnitude[below][::-1], level_db)
    upper = _first_drop(reference, frequency[above], magnitude[above], level_db)

    if lower is None:
        raise MeasurementError(
            f"gain stays within 3 dB of mid-band down to {frequency[0]:g} Hz, "
            "so fhp lies below the sweep")
    if upper is None:
        raise MeasurementError(
            f"gain stays within 3 dB of mid-band up to {frequency[-1]:g} Hz, "
            "so flp lies above the sweep")

    fhp = _interpolate_log(*lower, level_db)
    flp = _interpolate_log(*upper, level_db)
    return Corners(gain=float(10.0 ** (mid_db / 20.0)), fhp=fhp, flp=flp)


# ---- Fit to sine-fit gains ---------------------------------------------------

def fit_bandpass(frequency, gain, decibels: bool = False) -> BandpassFit:
    """Fit gain, fhp and flp of a first-order band-pass to gains at three or more frequencies.

    The fit is made on magnitudes. With complex gains the phases give the sign of
    the gain and the rms phase misfit. The points may come in any order.
    """
    frequency, magnitude_db, measured = _sweep(frequency, gain, decibels)
    if frequency.size < 3:
        raise MeasurementError(
            f"a band-pass fit needs three frequencies or more, got {frequency.size}")

    def model_db(parameters):
        log_fhp, log_ratio, level_db = parameters
        response = _shape(frequency, 10.0 ** log_fhp, 10.0 ** (log_fhp + log_ratio))
        return level_db + 20.0 * np.log10(np.abs(response))

    start = [math.log10(frequency[0]), math.log10(frequency[-1] / frequency[0]),
             float(magnitude_db.max())]
    solution = least_squares(lambda parameters: model_db(parameters) - magnitude_db, start,
                             bounds=([-np.inf, 0.0, -np.inf], np.inf), x_scale=[1.0, 1.0, 10.0])
    log_fhp, log_ratio, level_db = solution.x
    fhp, flp = float(10.0 ** log_fhp), float(10.0 ** (log_fhp + log_ratio))
    if log_ratio < 1e-6:
        raise MeasurementError(f"fit merges fhp and flp at {fhp:.3g} Hz, the points do not "
                               "follow a first-order band-pass")

    if not frequency[0] / 10.0 <= fhp <= frequency[-1]:
        raise MeasurementError(
            f"fitted fhp of {fhp:.3g} Hz is not held by points from "
            f"{frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    if not frequency[0] <= flp <= frequency[-1] * 10.0:
        raise MeasurementError(
            f"fitted flp of {flp:.3g} Hz is not held by points from "
            f"{frequency[0]:g} Hz to {frequency[-1]:g} Hz")

    fitted_gain = float(10.0 ** (level_db / 20.0))
    residual_db = float(np.sqrt(np.mean(solution.fun ** 2)))
    residual_deg = None
    if measured is not None:
        quotient = measured / _shape(frequency, fhp, flp)
        if np.mean(quotient.real) < 0.0:
            fitted_gain = -fitted_gain
        residual_deg = float(np.degrees(np.sqrt(np.mean(np.angle(quotient / fitted_gain) ** 2))))
    return BandpassFit(fitted_gain, fhp, flp, residual_db, residual_deg)


# ---- Helpers -----------------------------------------------------------------

def _check_corner_order(fhp, flp) -> tuple[float, float]:
    fhp, flp = positive_frequency("fhp", fhp), positive_frequency("flp", flp)
    if fhp >= flp:
        raise MeasurementError(
            f"fhp ({fhp:g} Hz) must lie below flp ({flp:g} Hz), the edges are swapped")
    return fhp, flp


def _shape(frequency, fhp, flp):
    ratio = 1j * frequency / fhp
    return ratio / ((1 + ratio) * (1 + 1j * frequency / flp))


def _sweep(frequency, gain, decibels: bool):
    """Frequencies in ascending order, the gain in dB, and the complex gain if given."""
    frequency, gain = paired_arrays("frequency", frequency, "gain", gain, allow_complex=True)
    if np.any(frequency <= 0.0):
        raise MeasurementError("frequencies must be positive")
    if frequency.size < 2:
        raise MeasurementError("a sweep needs two frequencies or more")

    order = np.argsort(frequency, kind="stable")
    frequency, gain = frequency[order], gain[order]
    if np.any(np.diff(frequency) == 0.0):
        raise MeasurementError(f"frequency {frequency[np.argmin(np.diff(frequency))]:g} Hz "
                               "appears twice in the sweep")

    phasor = None
    if np.iscomplexobj(gain):
        if decibels:
            raise MeasurementError("gain in dB must be real")
        phasor = gain
        gain = np.abs(gain)
    if not decibels:
        if np.any(gain <= 0.0):
            raise MeasurementError("magnitude gain must be positive (pass decibels=True for dB)")
        gain = 20.0 * np.log10(gain)
    return frequency, gain, phasor


def _first_drop(reference, frequency, magnitude, level_db):
    """The first point below level_db walking away from reference, and the point before it."""
    drops = np.flatnonzero(magnitude < level_db)
    if drops.size == 0:
        return None
    index = drops[0]
    anchor = reference if index == 0 else (frequency[index - 1], magnitude[index - 1])
    return anchor, (frequency[index], magnitude[index])


def _interpolate_log(first, second, level_db) -> float:
    (frequency_a, magnitude_a), (frequency_b, magnitude_b) = first, second
    fraction = (level_db - magnitude_a) / (magnitude_b - magnitude_a)
    log_a, log_b = math.log10(frequency_a), math.log10(frequency_b)
    return float(10.0 ** (log_a + fraction * (log_b - log_a)))


def _crossing(frequency, magnitude, index, level_db) -> float:
    return _interpolate_log((frequency[index], magnitude[index]),
                            (frequency[index + 1], magnitude[index + 1]), level_db)
