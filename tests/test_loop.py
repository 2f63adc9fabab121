# ------------------------------------------------------------------------------
# test_loop.py: phase margin of analytic loop gains
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pocna import MeasurementError
from pocna.loop import phase_margin


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def exact_margin(dc_gain, first, second):
    grid = np.logspace(-1, 9, 2_000_001)
    magnitude = np.abs(two_pole(grid, dc_gain, first, second))
    index = int(np.argmin(np.abs(magnitude - 1.0)))
    crossing = grid[index]
    lag = math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    return crossing, 180.0 - lag


FREQUENCY = np.logspace(-1, 9, 201)


@pytest.mark.parametrize("second", [1e5, 1e6, 3e6])
def test_two_pole_margin(second):
    crossing, margin = exact_margin(1e4, 100.0, second)
    result = phase_margin(FREQUENCY, two_pole(FREQUENCY, 1e4, 100.0, second))
    assert result.crossing_hz == pytest.approx(crossing, rel=0.02)
    assert result.phase_margin_deg == pytest.approx(margin, abs=0.5)
    assert result.low_frequency_gain_db == pytest.approx(80.0, abs=0.01)


def test_single_pole_is_ninety_degrees():
    result = phase_margin(FREQUENCY, two_pole(FREQUENCY, 1e3, 10.0, 1e12))
    assert result.phase_margin_deg == pytest.approx(90.0, abs=0.2)
    assert result.crossing_hz == pytest.approx(1e4, rel=0.01)


def test_margins_in_both_orders_keep_their_loops():
    low = phase_margin(FREQUENCY, two_pole(FREQUENCY, 1e4, 100.0, 1e5))
    high = phase_margin(FREQUENCY, two_pole(FREQUENCY, 1e4, 100.0, 3e6))
    assert low.phase_margin_deg < 60.0 < high.phase_margin_deg


def test_last_fall_through_unity_is_taken():
    # |T| falls through 1 near 10 Hz, rises again and falls for good near 4 kHz.
    frequency = np.logspace(-1, 8, 451)
    s = 1j * frequency
    loop = 100.0 * (1 + s / 30.0) ** 3 / ((1 + s) ** 2 * (1 + s / 1e3) ** 2 * (1 + s / 1e4))
    result = phase_margin(frequency, loop)
    assert 1e3 < result.crossing_hz < 1e4


def test_positive_feedback_is_refused():
    with pytest.raises(MeasurementError, match="not negative feedback"):
        phase_margin(FREQUENCY, -two_pole(FREQUENCY, 1e4, 100.0, 1e6))


def test_right_half_plane_pair_is_refused():
    # A pole pair at 2 kHz in the right half plane turns the phase up by
    # 180 deg, so the unwrapped phase at the crossing is far above zero.
    s = 1j * FREQUENCY / 2e3
    loop = 1e4 / ((s * s - s / 2.0 + 1) * (1 + 1j * FREQUENCY / 1e6))
    with pytest.raises(MeasurementError, match="right-half-plane"):
        phase_margin(FREQUENCY, loop)


def test_no_crossing_is_refused():
    with pytest.raises(MeasurementError, match="stays above 1"):
        phase_margin(FREQUENCY[:40], two_pole(FREQUENCY[:40], 1e4, 100.0, 1e6))


def test_descending_frequency_is_refused():
    loop = two_pole(FREQUENCY, 1e4, 100.0, 1e6)
    with pytest.raises(MeasurementError, match="rise strictly"):
        phase_margin(FREQUENCY[::-1], loop[::-1])


@pytest.mark.parametrize("loop", [np.ones(201), np.full(201, np.nan + 0j)])
def test_garbled_loop_gain_is_refused(loop):
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY, loop)
