# ------------------------------------------------------------------------------
# neural.py: seeded neural-like test signal
# ------------------------------------------------------------------------------

from __future__ import annotations

import numpy as np

from ._arrays import finite_number
from .errors import MeasurementError


def _biphasic(t):
    return -np.exp(-((t - 0.3) / 0.12) ** 2) + 0.45 * np.exp(-((t - 0.7) / 0.25) ** 2)


_TROUGH = -float(np.min(_biphasic(np.linspace(0, 1.2, 12001))))


def spike_shape(time_s):
    """Biphasic extracellular spike, trough of -1 at 0.3 ms, 1.2 ms long."""
    t = np.asarray(time_s, dtype=float) / 1e-3
    return np.where((t >= 0) & (t <= 1.2), _biphasic(t) / _TROUGH, 0.0)


def neural_signal(duration: float, sample_rate: float, seed: int, lfp_uv: float = 100.0,
                  spike_uv: float = 80.0, spike_rate: float = 15.0):
    """Local field potential and spikes, differential, in volts.

    The LFP is a sum of 40 tones from 1 to 100 Hz with amplitude falling as
    1/f and random phases, scaled to lfp_uv peak over the record. Spikes
    arrive as a Poisson train at spike_rate, each of spike_uv peak. Returns
    time, signal and the spike times.
    """
    duration = finite_number("duration", duration)
    sample_rate = finite_number("sample_rate", sample_rate)
    if duration <= 0 or sample_rate <= 0:
        raise MeasurementError("duration and sample rate must be positive")
    if sample_rate < 4e3:
        raise MeasurementError("a spike needs at least 4 kHz of sampling")
    if spike_rate < 0 or lfp_uv < 0 or spike_uv < 0:
        raise MeasurementError("amplitudes and spike rate must not be negative")
    generator = np.random.default_rng(seed)
    time = np.arange(int(round(duration * sample_rate)) + 1) / sample_rate

    tones = np.geomspace(1.0, 100.0, 40)
    phases = generator.uniform(0, 2 * np.pi, tones.size)
    lfp = np.zeros_like(time)
    for frequency, phase in zip(tones, phases):
        lfp += np.sin(2 * np.pi * frequency * time + phase) / frequency
    if np.any(lfp):
        lfp *= lfp_uv * 1e-6 / np.max(np.abs(lfp))

    count = generator.poisson(spike_rate * duration)
    spikes = np.sort(generator.uniform(0, max(duration - 1.2e-3, 0), count))
    train = np.zeros_like(time)
    width = int(np.ceil(1.2e-3 * sample_rate)) + 1
    for start in spikes:
        first = int(np.ceil(start * sample_rate))
        window = slice(first, min(first + width, time.size))
        train[window] += spike_shape(time[window] - start)
    return time, lfp + spike_uv * 1e-6 * train, spikes
