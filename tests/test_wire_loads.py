# ------------------------------------------------------------------------------
# test_wire_loads.py: loop bench loads from an extracted core
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from loop_bench import wire_loads  # noqa: E402
from pocna import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def loads(text):
    values = {}
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        name, first, second, value = line.split()
        values[name] = (first, second, float(value))
    return values


def test_totals_and_coupling():
    values = loads(wire_loads(CASES / "core_wire_loads.spice"))
    # XP: 100 fF to VSS and 20 fF to INP lumped, the 0.3 fF to OUTN kept apart
    assert values["cwxp"] == ("xp", "0", pytest.approx(120e-15))
    assert values["cbxp"] == ("xp", "bn", pytest.approx(0.3e-15))
    assert values["cwoutn"] == ("bn", "0", pytest.approx(0.0))
    assert values["cwoutp"] == ("bp", "0", pytest.approx(150e-15))
    assert values["cwtn"] == ("tn", "0", pytest.approx(40e-15))
    assert values["cwxn"][2] == 0.0


def test_core_without_wire_capacitance_fails():
    with pytest.raises(MeasurementError, match="no extracted capacitance"):
        wire_loads(CASES / "core_no_wire_loads.spice")


def test_garbled_capacitor_fails():
    with pytest.raises(MeasurementError, match="unreadable capacitor"):
        wire_loads(CASES / "core_garbled_wire_load.spice")


def test_netlist_without_core_fails():
    with pytest.raises(MeasurementError, match="holds no pocna_core"):
        wire_loads(CASES / "ac_rc.dat")
