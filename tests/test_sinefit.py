# ------------------------------------------------------------------------------
# test_sinefit.py: tone fits, gain and THD on known signals
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pocna import MeasurementError, fit_harmonics, fit_tone, gain, gain_db, thd_percent

FREQUENCY = 1e3


def uneven_time(stop=2e-3, points=1500, seed=7):
    """Sample times stepped unevenly, as ngspice steps them."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def tone(time, amplitude, phase_deg, offset=0.0, frequency=FREQUENCY):
    return amplitude * np.sin(2 * np.pi * frequency * time + math.radians(phase_deg)) + offset


# ---- Single tone -------------------------------------------------------------

@pytest.mark.parametrize("phase_deg", [30.0, -30.0, 150.0])
def test_tone_amplitude_phase_and_offset(phase_deg):
    time = uneven_time()
    fit = fit_tone(time, tone(time, 4e-3, phase_deg, offset=0.7), FREQUENCY)
    assert fit.amplitude == pytest.approx(4e-3, rel=1e-9)
    assert fit.phase_deg == pytest.approx(phase_deg, abs=1e-6)
    assert fit.offset == pytest.approx(0.7, rel=1e-9)
    assert fit.residual < 1e-12


def test_drift_is_fitted_and_offset_taken_at_window_centre():
    time = uneven_time()
    signal = tone(time, 1e-3, 0.0) + 0.1 + 5.0 * (time - 1e-3)
    fit = fit_tone(time, signal, FREQUENCY, window=(0.5e-3, 1.5e-3), drift=True)
    assert fit.drift == pytest.approx(5.0, rel=1e-6)
    assert fit.offset == pytest.approx(0.1, abs=1e-9)
    assert fit.amplitude == pytest.approx(1e-3, rel=1e-6)

    plain = fit_tone(time, signal, FREQUENCY, window=(0.5e-3, 1.5e-3))
    assert abs(plain.amplitude - 1e-3) > 1e-4


def test_window_excludes_the_start_transient():
    time = uneven_time(stop=3e-3, points=3000)
    signal = tone(time, 2e-3, 10.0) + 0.5 * np.exp(-time / 50e-6)
    fit = fit_tone(time, signal, FREQUENCY, window=(1e-3, 3e-3))
    assert fit.amplitude == pytest.approx(2e-3, rel=1e-5)
    assert fit.phase_deg == pytest.approx(10.0, abs=1e-3)


def test_fit_phase_is_absolute_in_time():
    time = uneven_time(stop=3e-3, points=3000)
    fit = fit_tone(time, tone(time, 1.0, 45.0), FREQUENCY, window=(1.25e-3, 2.25e-3))
    assert fit.phase_deg == pytest.approx(45.0, abs=1e-6)


# ---- Gain --------------------------------------------------------------------

@pytest.mark.parametrize("ratio, phase_deg", [(115.0, 0.0), (57.5, 0.0), (0.5, -45.0), (2.0, 90.0)])
def test_gain_and_phase(ratio, phase_deg):
    time = uneven_time()
    source = tone(time, 1e-3, 0.0, offset=0.2)
    response = tone(time, ratio * 1e-3, phase_deg, offset=0.7)
    measured = gain(time, response, source, FREQUENCY)
    assert measured.db == pytest.approx(20 * math.log10(ratio), abs=1e-6)
    assert measured.phase_deg == pytest.approx(phase_deg, abs=1e-6)
    assert gain_db(time, response, source, FREQUENCY) == pytest.approx(measured.db)


def test_gain_sign_follows_which_signal_is_the_output():
    time = uneven_time()
    small, large = tone(time, 1e-3, 0.0), tone(time, 0.115, 0.0)
    assert gain_db(time, large, small, FREQUENCY) == pytest.approx(41.214, abs=1e-3)
    assert gain_db(time, small, large, FREQUENCY) == pytest.approx(-41.214, abs=1e-3)


def test_inverted_output_shows_in_the_phase():
    time = uneven_time()
    source = tone(time, 1e-3, 20.0)
    measured = gain(time, -115 * source, source, FREQUENCY)
    assert measured.db == pytest.approx(41.214, abs=1e-3)
    assert abs(measured.phase_deg) == pytest.approx(180.0, abs=1e-6)
    assert measured.ratio.real < 0


def test_gain_without_input_tone_is_refused():
    time = uneven_time()
    with pytest.raises(MeasurementError, match="input holds no tone"):
        gain(time, tone(time, 1.0, 0.0), np.full(time.size, 0.3), FREQUENCY)
    with pytest.raises(MeasurementError, match="output holds no tone"):
        gain(time, np.zeros(time.size), tone(time, 1.0, 0.0), FREQUENCY)


# ---- Harmonics ---------------------------------------------------------------

def test_thd_of_known_harmonics():
    time = uneven_time(points=4000)
    signal = (tone(time, 1.0, 0.0) + tone(time, 0.01, 30.0, frequency=2 * FREQUENCY)
              + tone(time, 0.005, -60.0, frequency=3 * FREQUENCY) + 0.3)
    assert thd_percent(time, signal, FREQUENCY, harmonics=9) == pytest.approx(
        100 * math.hypot(0.01, 0.005), rel=1e-6)

    fit = fit_harmonics(time, signal, FREQUENCY, harmonics=3)
    assert fit.amplitudes == pytest.approx([1.0, 0.01, 0.005], rel=1e-6)
    assert np.degrees(fit.phases) == pytest.approx([0.0, 30.0, -60.0], abs=1e-4)
    assert fit.offset == pytest.approx(0.3)


def test_thd_scales_with_the_harmonic():
    time = uneven_time(points=4000)
    base = tone(time, 1.0, 0.0)
    single = thd_percent(time, base + tone(time, 0.01, 0.0, frequency=3e3), FREQUENCY)
    double = thd_percent(time, base + tone(time, 0.02, 0.0, frequency=3e3), FREQUENCY)
    assert single == pytest.approx(1.0, rel=1e-6)
    assert double == pytest.approx(2.0, rel=1e-6)


def test_pure_tone_has_no_distortion():
    time = uneven_time(points=4000)
    assert thd_percent(time, tone(time, 4e-3, 12.0), FREQUENCY) < 1e-8


def test_thd_needs_a_harmonic_and_a_fundamental():
    time = uneven_time(points=4000)
    with pytest.raises(MeasurementError, match="second harmonic"):
        thd_percent(time, tone(time, 1.0, 0.0), FREQUENCY, harmonics=1)
    with pytest.raises(MeasurementError, match="no fundamental"):
        thd_percent(time, np.zeros(time.size), FREQUENCY)


# ---- Refused input -----------------------------------------------------------

def test_window_outside_the_record_is_refused():
    time = uneven_time()
    with pytest.raises(MeasurementError, match="outside the record"):
        fit_tone(time, tone(time, 1.0, 0.0), FREQUENCY, window=(1e-3, 3e-3))
    with pytest.raises(MeasurementError, match="not before its stop"):
        fit_tone(time, tone(time, 1.0, 0.0), FREQUENCY, window=(1.5e-3, 0.5e-3))


def test_short_or_sparse_window_is_refused():
    time = uneven_time()
    with pytest.raises(MeasurementError, match="under half a period"):
        fit_tone(time, tone(time, 1.0, 0.0), FREQUENCY, window=(0.0, 0.2e-3))
    sparse = np.linspace(0.0, 2e-3, 12)
    with pytest.raises(MeasurementError, match="samples"):
        thd_percent(sparse, tone(sparse, 1.0, 0.0), FREQUENCY, harmonics=9)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_sample_is_refused(bad):
    time = uneven_time()
    signal = tone(time, 1.0, 0.0)
    signal[100] = bad
    with pytest.raises(MeasurementError, match="index 100"):
        fit_tone(time, signal, FREQUENCY)


def test_mismatched_or_unordered_time_is_refused():
    time = uneven_time()
    with pytest.raises(MeasurementError, match="points"):
        fit_tone(time, tone(time, 1.0, 0.0)[:-1], FREQUENCY)
    with pytest.raises(MeasurementError, match="ascending"):
        fit_tone(time[::-1], tone(time, 1.0, 0.0), FREQUENCY)


@pytest.mark.parametrize("frequency", [0.0, -1e3, np.nan, "1k"])
def test_bad_frequency_is_refused(frequency):
    time = uneven_time()
    with pytest.raises(MeasurementError, match="frequency"):
        fit_tone(time, tone(time, 1.0, 0.0), frequency)
