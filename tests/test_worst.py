# ------------------------------------------------------------------------------
# test_worst.py: worst and nearest picks in every order
# ------------------------------------------------------------------------------

import math

import pytest

from pocna import MeasurementError, nearest, nearest_keeping, worst


@pytest.mark.parametrize("values", [[40.9, 40.3, 41.6], [41.6, 40.3, 40.9], [40.3, 41.6, 40.9]])
def test_lowest_and_highest_in_any_order(values):
    assert worst(values, "lowest").value == 40.3
    assert worst(values, "highest").value == 41.6
    assert values[worst(values, "lowest").key] == 40.3


@pytest.mark.parametrize("values", [[-8.0, 3.0], [3.0, -8.0]])
def test_farthest_keeps_the_sign(values):
    pick = worst(values, "farthest")
    assert pick.value == -8.0
    assert values[pick.key] == -8.0


@pytest.mark.parametrize("values", [[0.45, 2.1], [2.1, 0.45]])
def test_farthest_by_ratio(values):
    assert worst(values, "farthest", target=1.0, log=True).value == 0.45
    assert worst(values, "farthest", target=1.0).value == 2.1


@pytest.mark.parametrize("values", [[0.6, 1.3, 2.4], [2.4, 1.3, 0.6]])
def test_nearest_in_any_order(values):
    assert nearest(values, 1.0).value == 1.3
    assert nearest(values, 1.0, log=True).value == 1.3


@pytest.mark.parametrize("values", [[0.55, 1.5], [1.5, 0.55]])
def test_nearest_by_ratio_differs_from_nearest_by_difference(values):
    assert nearest(values, 1.0).value == 0.55
    assert nearest(values, 1.0, log=True).value == 1.5


@pytest.mark.parametrize("corners", [
    {"tt": 41.0, "ss_cold": 40.4, "ff_hot": 41.3},
    {"ff_hot": 41.3, "ss_cold": 40.4, "tt": 41.0},
])
def test_mapping_gives_its_key(corners):
    assert worst(corners, "lowest") == ("ss_cold", 40.4)
    assert worst(corners, "highest") == ("ff_hot", 41.3)


def test_bad_input_is_refused():
    with pytest.raises(MeasurementError, match="empty"):
        worst([], "lowest")
    with pytest.raises(MeasurementError, match="nan"):
        worst([1.0, math.nan], "highest")
    with pytest.raises(MeasurementError, match="sense"):
        worst([1.0, 2.0], "worst")
    with pytest.raises(MeasurementError, match="numbers"):
        worst(["1.0", "2.0"], "lowest")
    with pytest.raises(MeasurementError, match="positive"):
        nearest([0.0, 2.0], 1.0, log=True)


# ---- Keeping a near tie -------------------------------------------------------
# Codes 4 and 5 of one trim run stand 0.0442 and 0.0439 decades from 1 Hz.
@pytest.mark.parametrize("codes", [{4: 0.903256, 5: 1.10633}, {5: 1.10633, 4: 0.903256}])
def test_kept_within_tolerance(codes):
    assert nearest_keeping(codes, 1.0, 4, 0.002, log=True) == (4, 0.903256)
    assert nearest_keeping(codes, 1.0, 5, 0.002, log=True) == (5, 1.10633)


@pytest.mark.parametrize("codes", [{3: 0.795, 4: 0.903256}, {4: 0.903256, 3: 0.795}])
def test_kept_beyond_tolerance_fails(codes):
    assert nearest_keeping(codes, 1.0, 4, 0.002, log=True).key == 4
    with pytest.raises(MeasurementError, match="stands"):
        nearest_keeping(codes, 1.0, 3, 0.002, log=True)


def test_tolerance_in_decades_not_natural_log():
    # 0.0003 decades apart: inside 0.0005 decades, though 0.0007 in natural log
    codes = {4: 0.903256, 5: 1.10633}
    assert nearest_keeping(codes, 1.0, 4, 0.0005, log=True).key == 4
    with pytest.raises(MeasurementError):
        nearest_keeping(codes, 1.0, 4, 0.0002, log=True)


def test_kept_key_missing_fails():
    with pytest.raises(MeasurementError, match="not among"):
        nearest_keeping({4: 0.9, 5: 1.1}, 1.0, 6, 0.002, log=True)


@pytest.mark.parametrize("values", [{4: math.nan, 5: 1.1}, {4: 0.9, 5: -1.1}])
def test_garbled_results_fail(values):
    with pytest.raises(MeasurementError):
        nearest_keeping(values, 1.0, 5, 0.002, log=True)


def test_negative_tolerance_fails():
    with pytest.raises(MeasurementError, match="negative"):
        nearest_keeping({4: 0.9, 5: 1.1}, 1.0, 5, -0.1, log=True)
