# ------------------------------------------------------------------------------
# test_bandpass.py: corners of analytic first-order band-pass responses
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from pocna import (MeasurementError, bandpass_response, corner_frequencies, edge_frequency,
                   fit_bandpass, gain)

GAIN = 115.0


def sweep(start=1e-2, stop=1e7, per_decade=50):
    return np.logspace(math.log10(start), math.log10(stop),
                       round(per_decade * math.log10(stop / start)) + 1)


def analytic(frequency, fhp, flp, gain=GAIN):
    """First-order band-pass typed out from its equation, apart from the package."""
    s = 1j * np.asarray(frequency)
    return gain * (s / fhp) / ((1 + s / fhp) * (1 + s / flp))


# ---- Corners from a sweep ----------------------------------------------------

@pytest.mark.parametrize("fhp, flp", [(1.0, 60e3), (0.5, 6e3), (2.0, 20e3), (0.1, 250e3)])
def test_corners_of_a_wide_band_pass(fhp, flp):
    frequency = sweep()
    corners = corner_frequencies(frequency, analytic(frequency, fhp, flp))
    assert corners.fhp == pytest.approx(fhp, rel=2e-3)
    assert corners.flp == pytest.approx(flp, rel=2e-3)
    assert corners.gain == pytest.approx(GAIN, rel=1e-3)
    assert corners.gain_db == pytest.approx(41.214, abs=0.01)


def test_corners_of_close_poles_are_the_half_power_points():
    fhp, flp = 100.0, 1e3
    frequency = sweep(1.0, 1e5, per_decade=100)
    response = analytic(frequency, fhp, flp)
    peak = GAIN / (1 + fhp / flp)
    half_power = lambda f: abs(analytic(f, fhp, flp)) - peak / math.sqrt(2)
    lower = brentq(half_power, 10.0, math.sqrt(fhp * flp))
    upper = brentq(half_power, math.sqrt(fhp * flp), 1e4)

    corners = corner_frequencies(frequency, response)
    assert corners.gain == pytest.approx(peak, rel=1e-4)
    assert corners.fhp == pytest.approx(lower, rel=1e-3)
    assert corners.flp == pytest.approx(upper, rel=1e-3)
    assert corners.fhp < 0.9 * fhp and corners.flp > 1.1 * flp


def test_gain_at_a_reference_frequency():
    frequency = sweep()
    response = analytic(frequency, 1.0, 60e3)
    corners = corner_frequencies(frequency, response, reference_frequency=1e3)
    expected = abs(analytic(1e3, 1.0, 60e3))
    assert corners.gain == pytest.approx(expected, rel=1e-4)
    assert corners.fhp == pytest.approx(1.0, rel=2e-3)
    assert corners.flp == pytest.approx(60e3, rel=2e-3)


def test_corners_at_a_reference_are_referred_to_the_peak():
    # The 1 kHz gain is 0.12 dB under the peak here, which moves corners
    # referred to it to 0.536 Hz and 6261 Hz.
    fhp, flp = 0.55, 6.1e3
    frequency = sweep(1e-2, 1e6, per_decade=200)
    response = analytic(frequency, fhp, flp)
    corners = corner_frequencies(frequency, response, reference_frequency=1e3)
    assert corners.gain == pytest.approx(abs(analytic(1e3, fhp, flp)), rel=1e-4)
    assert corners.fhp == pytest.approx(fhp, rel=2e-3)
    assert corners.flp == pytest.approx(flp, rel=2e-3)


def test_magnitude_and_decibel_input_agree_with_complex():
    frequency = sweep()
    response = analytic(frequency, 1.0, 60e3)
    complex_corners = corner_frequencies(frequency, response)
    magnitude_corners = corner_frequencies(frequency, np.abs(response))
    decibel_corners = corner_frequencies(frequency, 20 * np.log10(np.abs(response)), decibels=True)
    assert magnitude_corners == complex_corners
    assert decibel_corners.fhp == pytest.approx(complex_corners.fhp, rel=1e-12)
    assert decibel_corners.flp == pytest.approx(complex_corners.flp, rel=1e-12)


def test_descending_sweep_keeps_the_edges_in_place():
    frequency = sweep()
    response = analytic(frequency, 1.0, 60e3)
    forward = corner_frequencies(frequency, response)
    backward = corner_frequencies(frequency[::-1], response[::-1])
    assert backward == forward
    assert backward.fhp < backward.flp


def test_factor_of_two_in_a_corner_is_seen():
    frequency = sweep()
    corners = corner_frequencies(frequency, analytic(frequency, 2.0, 30e3))
    assert corners.fhp != pytest.approx(1.0, rel=0.05)
    assert corners.flp != pytest.approx(60e3, rel=0.05)


@pytest.mark.parametrize("start, stop, message", [
    (3.0, 1e7, "fhp lies below the sweep"),
    (1e-2, 30e3, "flp lies above the sweep"),
])
def test_corner_outside_the_sweep_is_refused(start, stop, message):
    frequency = sweep(start, stop)
    with pytest.raises(MeasurementError, match=message):
        corner_frequencies(frequency, analytic(frequency, 1.0, 60e3))


def test_reference_outside_the_pass_band_is_refused():
    frequency = sweep()
    response = analytic(frequency, 1.0, 60e3)
    with pytest.raises(MeasurementError, match="not in the pass band"):
        corner_frequencies(frequency, response, reference_frequency=0.05)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        corner_frequencies(frequency, response, reference_frequency=1e8)


def test_low_pass_alone_has_no_lower_corner():
    frequency = sweep(1.0, 1e6)
    low_pass = 1 / (1 + 1j * frequency / 1e3)
    with pytest.raises(MeasurementError, match="fhp lies below"):
        corner_frequencies(frequency, low_pass)


# ---- Single edges ------------------------------------------------------------

def test_edges_of_a_band_pass():
    frequency = sweep()
    response = analytic(frequency, 1.0, 60e3)
    level = 20 * math.log10(GAIN) - 10 * math.log10(2)
    assert edge_frequency(frequency, response, level, "rising") == pytest.approx(1.0, rel=2e-3)
    assert edge_frequency(frequency, response, level, "falling") == pytest.approx(60e3, rel=2e-3)


def test_falling_edge_where_a_rising_one_is_expected_is_refused():
    frequency = sweep(1.0, 1e6)
    low_pass = 1 / (1 + 1j * frequency / 1e3)
    assert edge_frequency(frequency, low_pass, -3.0103, "falling") == pytest.approx(1e3, rel=2e-3)
    with pytest.raises(MeasurementError, match="only on a falling edge near 1000 Hz"):
        edge_frequency(frequency, low_pass, -3.0103, "rising")

    high_pass = 1 / (1 + 1e3 / (1j * frequency))
    with pytest.raises(MeasurementError, match="only on a rising edge"):
        edge_frequency(frequency, high_pass, -3.0103, "falling")


def test_edge_that_is_never_crossed_or_crossed_twice_is_refused():
    frequency = sweep()
    response = analytic(frequency, 1.0, 60e3)
    with pytest.raises(MeasurementError, match="never crosses"):
        edge_frequency(frequency, response, 60.0, "rising")

    ripple = 1 + 0.5 * np.sin(np.log10(frequency) * 6)
    with pytest.raises(MeasurementError, match="rising edges"):
        edge_frequency(frequency, ripple, 0.0, "rising")
    with pytest.raises(MeasurementError, match="rising' or 'falling"):
        edge_frequency(frequency, response, 0.0, "up")


# ---- Response and fit --------------------------------------------------------

def test_response_matches_the_equation_and_refuses_swapped_corners():
    frequency = sweep(0.1, 1e6, per_decade=5)
    assert bandpass_response(frequency, 1.0, 60e3, GAIN) == pytest.approx(
        analytic(frequency, 1.0, 60e3))
    assert np.angle(bandpass_response([1.0], 1.0, 60e3))[0] == pytest.approx(math.pi / 4, abs=1e-3)
    with pytest.raises(MeasurementError, match="swapped"):
        bandpass_response(frequency, 60e3, 1.0)


POINTS = np.array([0.2, 0.5, 1.0, 2.0, 5.0, 1e3, 20e3, 60e3, 150e3])


@pytest.mark.parametrize("fhp, flp", [(1.0, 60e3), (0.8, 30e3), (1.6, 90e3)])
def test_fit_recovers_corners_from_complex_gains_in_any_order(fhp, flp):
    shuffled = POINTS[np.random.default_rng(3).permutation(POINTS.size)]
    for points in (POINTS, POINTS[::-1], shuffled):
        fit = fit_bandpass(points, analytic(points, fhp, flp))
        assert fit.fhp == pytest.approx(fhp, rel=1e-4)
        assert fit.flp == pytest.approx(flp, rel=1e-4)
        assert fit.gain == pytest.approx(GAIN, rel=1e-4)
        assert fit.residual_db < 1e-4
        assert fit.residual_deg < 1e-3


def test_fit_to_gains_from_sine_fits():
    ratios = []
    for frequency in POINTS:
        time = np.linspace(0.0, 3 / frequency, 600)
        response = analytic(frequency, 1.0, 60e3)
        source = 1e-3 * np.sin(2 * np.pi * frequency * time)
        output = 1e-3 * abs(response) * np.sin(2 * np.pi * frequency * time + np.angle(response))
        ratios.append(gain(time, output + 0.02, source + 0.7, frequency).ratio)

    fit = fit_bandpass(POINTS, np.array(ratios))
    assert fit.fhp == pytest.approx(1.0, rel=1e-4)
    assert fit.flp == pytest.approx(60e3, rel=1e-4)
    assert fit.gain == pytest.approx(GAIN, rel=1e-4)


def test_fit_from_magnitudes_and_from_decibels():
    magnitude = np.abs(analytic(POINTS, 1.0, 60e3))
    for fit in (fit_bandpass(POINTS, magnitude),
                fit_bandpass(POINTS, 20 * np.log10(magnitude), decibels=True)):
        assert fit.fhp == pytest.approx(1.0, rel=1e-4)
        assert fit.flp == pytest.approx(60e3, rel=1e-4)
        assert fit.gain_db == pytest.approx(20 * math.log10(GAIN), abs=1e-3)
        assert fit.residual_deg is None


def test_fit_sees_an_inverted_output():
    fit = fit_bandpass(POINTS, -analytic(POINTS, 1.0, 60e3))
    assert fit.gain == pytest.approx(-GAIN, rel=1e-4)
    assert fit.residual_deg < 1e-3


def test_fit_sees_a_factor_of_two():
    fit = fit_bandpass(POINTS, analytic(POINTS, 2.0, 60e3, gain=GAIN / 2))
    assert fit.fhp == pytest.approx(2.0, rel=1e-4)
    assert fit.gain == pytest.approx(GAIN / 2, rel=1e-4)


def test_fit_without_roll_off_is_refused():
    in_band = np.array([50.0, 100.0, 300.0, 1e3])
    with pytest.raises(MeasurementError, match="not held by points"):
        fit_bandpass(in_band, analytic(in_band, 0.01, 60e3))
    with pytest.raises(MeasurementError, match="three frequencies"):
        fit_bandpass(POINTS[:2], analytic(POINTS[:2], 1.0, 60e3))


# ---- Refused input -----------------------------------------------------------

@pytest.mark.parametrize("corrupt, message", [
    (lambda f, g: (f, np.where(np.arange(f.size) == 5, np.nan, g)), "index 5"),
    (lambda f, g: (f, g[:-1]), "points"),
    (lambda f, g: (f - 1.0, g), "positive"),
    (lambda f, g: (np.append(f[:-1], f[3]), g), "appears twice"),
    (lambda f, g: (f, np.where(np.arange(f.size) == 7, 0.0, np.abs(g))), "must be positive"),
])
def test_garbled_sweep_is_refused(corrupt, message):
    frequency = sweep()
    with pytest.raises(MeasurementError, match=message):
        corner_frequencies(*corrupt(frequency, analytic(frequency, 1.0, 60e3)))
