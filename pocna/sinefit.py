# ------------------------------------------------------------------------------
# sinefit.py: amplitude, phase, gain and THD of a known tone
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from ._arrays import paired_arrays, positive_frequency, window_mask
from .errors import MeasurementError

# Fewer samples than this per period of the highest harmonic cannot resolve it.
SAMPLES_PER_PERIOD = 4


@dataclass(frozen=True)
class Tone:
    """amplitude * sin(2 pi frequency t + phase) + offset + drift (t - window centre)

    The phase is in radians. The window centre is the middle of the window asked
    for, or of the record.
    """

    frequency: float
    amplitude: float
    phase: float
    offset: float
    drift: float
    residual: float

    @property
    def phase_deg(self) -> float:
        return math.degrees(self.phase)


@dataclass(frozen=True)
class HarmonicFit:
    """Fundamental and harmonics, with the fundamental at index 0 of amplitudes and phases."""

    frequency: float
    amplitudes: np.ndarray
    phases: np.ndarray
    offset: float
    drift: float
    residual: float

    @property
    def thd_percent(self) -> float:
        if self.amplitudes[0] <= 0.0:
            raise MeasurementError(f"no fundamental at {self.frequency:g} Hz, THD is undefined")
        return 100.0 * float(np.sqrt(np.sum(self.amplitudes[1:] ** 2)) / self.amplitudes[0])


@dataclass(frozen=True)
class Gain:
    """Output over input at one frequency."""

    ratio: complex

    @property
    def db(self) -> float:
        return 20.0 * math.log10(abs(self.ratio))

    @property
    def phase_deg(self) -> float:
        return math.degrees(np.angle(self.ratio))


# ---- Fits --------------------------------------------------------------------

def fit_harmonics(time, signal, frequency: float, harmonics: int = 9,
                  window=None, drift: bool = False) -> HarmonicFit:
    """Weighted linear least squares of the fundamental and harmonics 2 to harmonics.

    Each sample is weighted by the time it stands for, because ngspice steps
    unevenly and a plain fit would favour the stretches where it steps finely.
    """
    time, signal = paired_arrays("time", time, "signal", signal)
    frequency = positive_frequency("frequency", frequency)
    whole = isinstance(harmonics, (int, np.integer)) and not isinstance(harmonics, bool)
    if not whole or harmonics < 1:
        raise MeasurementError(f"harmonics must be a whole number of 1 or more, got {harmonics!r}")

    mask = window_mask(time, window)
    time, signal = time[mask], signal[mask]
    span = time[-1] - time[0] if time.size else 0.0
    if span * frequency < 0.5:
        raise MeasurementError(
            f"fit window spans {span:g} s, under half a period of {frequency:g} Hz")

    unknowns = 2 * harmonics + 1 + int(drift)
    needed = max(2 * unknowns, math.ceil(SAMPLES_PER_PERIOD * harmonics * frequency * span))
    if time.size < needed:
        raise MeasurementError(
            f"fit window holds {time.size} samples, {needed} are needed for "
            f"{harmonics} harmonics of {frequency:g} Hz")

    # Sample weights
    steps = np.diff(time)
    weights = np.empty(time.size)
    weights[0], weights[-1] = steps[0] / 2, steps[-1] / 2
    weights[1:-1] = (steps[:-1] + steps[1:]) / 2
    root = np.sqrt(weights)

    # Basis and solve, the drift column scaled to the order of the others
    centre = 0.5 * (time[0] + time[-1]) if window is None else 0.5 * (window[0] + window[1])
    half_span = span / 2
    angles = 2 * np.pi * frequency * np.outer(time, np.arange(1, harmonics + 1))
    basis = [np.sin(angles), np.cos(angles), np.ones((time.size, 1))]
    if drift:
        basis.append(((time - centre) / half_span)[:, None])
    basis = np.hstack(basis)

    coefficients, _, rank, _ = np.linalg.lstsq(basis * root[:, None], signal * root, rcond=None)
    if rank < unknowns:
        raise MeasurementError(f"tone fit at {frequency:g} Hz is singular over this window "
                               f"(rank {rank} of {unknowns})")

    sines = coefficients[:harmonics]
    cosines = coefficients[harmonics:2 * harmonics]
    residual = signal - basis @ coefficients
    return HarmonicFit(
        frequency=frequency,
        amplitudes=np.hypot(sines, cosines),
        phases=np.arctan2(cosines, sines),
        offset=float(coefficients[2 * harmonics]),
        drift=float(coefficients[-1] / half_span) if drift else 0.0,
        residual=float(np.sqrt(np.sum(weights * residual ** 2) / np.sum(weights))),
    )


def fit_tone(time, signal, frequency: float, window=None, drift: bool = False) -> Tone:
    """Amplitude, phase, offset and optional drift of one tone of known frequency."""
    fit = fit_harmonics(time, signal, frequency, harmonics=1, window=window, drift=drift)
    return Tone(fit.frequency, float(fit.amplitudes[0]), float(fit.phases[0]),
                fit.offset, fit.drift, fit.residual)


def thd_percent(time, signal, frequency: float, harmonics: int = 9,
                window=None, drift: bool = False) -> float:
    """Total harmonic distortion in percent, harmonics 2 to harmonics over the fundamental."""
    fit = fit_harmonics(time, signal, frequency, harmonics, window, drift)
    if fit.amplitudes.size < 2:
        raise MeasurementError(f"THD needs at least the second harmonic, got harmonics={harmonics}")
    return fit.thd_percent


def gain(time, output_signal, input_signal, frequency: float, window=None,
         drift: bool = False) -> Gain:
    """Ratio of the output tone to the input tone, both fitted over the same window."""
    tones = []
    for name, signal in (("input", input_signal), ("output", output_signal)):
        tone = fit_tone(time, signal, frequency, window, drift)
        peak = float(np.max(np.abs(np.asarray(signal, dtype=float))))
        if tone.amplitude <= 1e-9 * peak or tone.amplitude == 0.0:
            raise MeasurementError(f"{name} holds no tone at {frequency:g} Hz")
        tones.append(tone)

    source, response = tones
    return Gain(response.amplitude / source.amplitude
                * complex(np.exp(1j * (response.phase - source.phase))))


def gain_db(time, output_signal, input_signal, frequency: float, window=None,
            drift: bool = False) -> float:
    """Gain of the output against the input in dB at one frequency."""
    return gain(time, output_signal, input_signal, frequency, window, drift).db

