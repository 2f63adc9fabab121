# ------------------------------------------------------------------------------
# test_capacitors.py: MIM capacitance between two nets of a core netlist
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from _capacitors import capacitance, capacitors_between  # noqa: E402
from _junctions import flat_devices, read_subcircuits  # noqa: E402
from pocna import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"

# A stand-in for the kit's MIM model: 2 fF per um2, with no corner
HEADER = """.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {2e-15 * w * l}
.ends"""


def devices(name):
    return flat_devices(read_subcircuits(CASES / name))


def test_both_orders_of_the_plates():
    found = capacitors_between(devices("core_capacitors.spice"), "inp", "xp")
    assert sorted((width, length) for _, width, length in found) == [(5.0, 5.0), (10.0, 10.0)]
    assert capacitors_between(devices("core_capacitors.spice"), "xp", "inp") == found


def test_other_nets_are_left_out():
    found = capacitors_between(devices("core_capacitors.spice"), "tp", "outn")
    assert [(width, length) for _, width, length in found] == [(3.0, 3.0)]


def test_no_capacitor_fails():
    with pytest.raises(MeasurementError, match="no sky130_fd_pr__cap_mim_m3_1 lies between"):
        capacitors_between(devices("core_capacitors.spice"), "inp", "xn")


def test_garbled_width_fails():
    with pytest.raises(MeasurementError, match="unreadable capacitor"):
        capacitors_between(devices("core_capacitor_garbled.spice"), "inp", "xp")


def test_capacitance_of_each_group(tmp_path):
    netlist = devices("core_capacitors.spice")
    groups = [capacitors_between(netlist, "inp", "xp"), capacitors_between(netlist, "inn", "xn")]
    first, second = capacitance(HEADER, groups, tmp_path, "test")
    assert first == pytest.approx(2e-15 * 125, rel=1e-6)
    assert second == pytest.approx(2e-15 * 70, rel=1e-6)


def test_failing_deck_fails(tmp_path):
    groups = [capacitors_between(devices("core_capacitors.spice"), "inp", "xp")]
    with pytest.raises(MeasurementError, match="failed"):
        capacitance(".include missing_models.spice", groups, tmp_path, "test")


def test_multiplier_fails():
    device = ("x0", ["xp", "inp"], "sky130_fd_pr__cap_mim_m3_1", {"w": "10", "l": "10", "m": "2"})
    with pytest.raises(MeasurementError, match="m=2"):
        capacitors_between([device], "inp", "xp")
