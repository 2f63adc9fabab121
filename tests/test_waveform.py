# ------------------------------------------------------------------------------
# test_waveform.py: settling time and baseline error on known waveforms
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pocna import MeasurementError, baseline_error, settling_time

TAU = 20e-6


def exponential_step(initial, final, stop=300e-6, points=3001, delay=0.0):
    time = np.linspace(0.0, stop, points)
    elapsed = np.clip(time - delay, 0.0, None)
    return time, final + (initial - final) * np.exp(-elapsed / TAU)


# ---- Settling ----------------------------------------------------------------

@pytest.mark.parametrize("initial, final", [(0.0, 1.0), (1.0, 0.0), (0.7, 0.2), (-0.3, 0.4)])
def test_settling_of_rising_and_falling_steps(initial, final):
    time, signal = exponential_step(initial, final)
    step = abs(final - initial)
    expected = TAU * math.log(step / 0.005)
    assert settling_time(time, signal, 0.005) == pytest.approx(expected, rel=1e-3)
    assert settling_time(time, signal, 0.005 / step, relative=True) == pytest.approx(
        expected, rel=1e-3)


def test_settling_is_counted_from_start():
    time, signal = exponential_step(0.0, 1.0, delay=50e-6)
    expected = TAU * math.log(100)
    assert settling_time(time, signal, 0.01, start=50e-6) == pytest.approx(expected, rel=1e-3)
    assert settling_time(time, signal, 0.01) == pytest.approx(50e-6 + expected, rel=1e-3)


def test_settling_tolerance_by_a_factor_of_two():
    time, signal = exponential_step(0.0, 1.0)
    wide = settling_time(time, signal, 0.01)
    narrow = settling_time(time, signal, 0.005)
    assert narrow - wide == pytest.approx(TAU * math.log(2), rel=1e-3)


def test_ringing_settles_at_its_last_exit():
    time = np.linspace(0.0, 1e-3, 20001)
    signal = 1.0 - np.exp(-time / 100e-6) * np.cos(2 * np.pi * 20e3 * time)
    settled = settling_time(time, signal, 0.01)
    after = time > settled + 1e-9
    assert np.all(np.abs(signal[after] - signal[-1]) <= 0.01)
    assert np.any(np.abs(signal[time < settled - 30e-6] - signal[-1]) > 0.01)


def test_settling_against_a_given_final_value():
    time, signal = exponential_step(0.0, 1.0)
    assert settling_time(time, signal + 0.5, 0.01, final_value=1.5) == pytest.approx(
        TAU * math.log(100), rel=1e-3)
    with pytest.raises(MeasurementError, match="does not settle"):
        settling_time(time, signal, 0.01, final_value=1.1)


def test_signal_inside_the_band_from_the_start():
    time = np.linspace(0.0, 1e-3, 11)
    assert settling_time(time, np.full(11, 0.7), 1e-3) == 0.0


def test_unsettled_record_is_refused():
    time, signal = exponential_step(0.0, 1.0, stop=40e-6)
    with pytest.raises(MeasurementError, match="does not settle"):
        settling_time(time, signal, 0.01, final_value=1.0)


@pytest.mark.parametrize("tolerance", [0.0, -0.01, math.nan])
def test_bad_tolerance_is_refused(tolerance):
    time, signal = exponential_step(0.0, 1.0)
    with pytest.raises(MeasurementError, match="tolerance"):
        settling_time(time, signal, tolerance)


def test_garbled_waveform_is_refused():
    time, signal = exponential_step(0.0, 1.0)
    signal[10] = math.nan
    with pytest.raises(MeasurementError, match="index 10"):
        settling_time(time, signal, 0.01)
    time, signal = exponential_step(0.0, 1.0)
    with pytest.raises(MeasurementError, match="ascending"):
        settling_time(time[::-1], signal, 0.01)
    with pytest.raises(MeasurementError, match="points"):
        settling_time(time, signal[:-1], 0.01)


# ---- Baseline ----------------------------------------------------------------

def baseline_record(level, drift=0.0, amplitude=0.1):
    time = np.linspace(0.0, 1.5e-3, 6001)
    signal = level + amplitude * np.sin(2 * np.pi * 1e3 * time) + drift * (time - 0.75e-3)
    return time, signal


@pytest.mark.parametrize("level, reference", [(0.705, 0.700), (0.695, 0.700)])
def test_baseline_error_sign(level, reference):
    time, signal = baseline_record(level)
    error = baseline_error(time, signal, reference, (0.25e-3, 1.25e-3), frequency=1e3)
    assert error == pytest.approx(level - reference, abs=1e-9)


def test_baseline_from_a_tone_fit_ignores_a_partial_period():
    time, signal = baseline_record(0.7)
    window = (0.25e-3, 1.0e-3)
    assert baseline_error(time, signal, 0.7, window, frequency=1e3) == pytest.approx(0.0, abs=1e-9)
    assert abs(baseline_error(time, signal, 0.7, window)) > 0.01


def test_baseline_with_drift_is_taken_at_the_window_centre():
    time, signal = baseline_record(0.7, drift=20.0)
    error = baseline_error(time, signal, 0.7, (0.25e-3, 1.25e-3), frequency=1e3, drift=True)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_baseline_mean_of_a_flat_signal():
    time = np.linspace(0.0, 1e-3, 101)
    assert baseline_error(time, np.full(101, 0.71), 0.7, (0.2e-3, 0.8e-3)) == pytest.approx(0.01)


def test_baseline_without_a_usable_window_is_refused():
    time, signal = baseline_record(0.7)
    with pytest.raises(MeasurementError, match="needs a window"):
        baseline_error(time, signal, 0.7, None)
    with pytest.raises(MeasurementError, match="outside the record"):
        baseline_error(time, signal, 0.7, (1e-3, 2e-3))
    with pytest.raises(MeasurementError, match="reference"):
        baseline_error(time, signal, math.inf, (0.25e-3, 1.25e-3))
