# ------------------------------------------------------------------------------
# test_ngspice.py: corners and tone fits on real ngspice wrdata
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess

import pytest

from pocna import corner_frequencies, edge_frequency, fit_tone, gain, read_wrdata, thd_percent

NGSPICE = shutil.which("ngspice") or shutil.which("ngspice", path="/usr/local/bin")

# ---- Test circuit ------------------------------------------------------------
# A first-order low-pass RC, and a band-pass of a high-pass RC, a buffer of
# gain 115 and a low-pass RC. The buffer keeps the two corners apart.
R_HIGH_PASS = 1e6
C_HIGH_PASS = 159.155e-9
R_LOW_PASS = 10e3
C_LOW_PASS = 265.258e-12
R_RC = 1e3
C_RC = 159.155e-9
BUFFER_GAIN = 115

DECK = f"""* rc_corners.sp
vin   in   0    dc 0 ac 1 sin(0 1m 1k)
c1    in   hp   {C_HIGH_PASS}
r1    hp   0    {R_HIGH_PASS}
e1    buf  0    hp 0 {BUFFER_GAIN}
r2    buf  bp   {R_LOW_PASS}
c2    bp   0    {C_LOW_PASS}
r3    in   lp   {R_RC}
c3    lp   0    {C_RC}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 10m 10meg
wrdata ac.dat v(bp) v(lp) v(in)
tran 1u 5m
wrdata tran.dat v(in) v(lp)
.endc
.end
"""


def corner(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "rc_corners.sp").write_text(DECK)
    result = subprocess.run([NGSPICE, "-b", "rc_corners.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


needs_ngspice = pytest.mark.skipif(
    NGSPICE is None, reason="skipped only because ngspice is not installed on this machine")


@needs_ngspice
def test_band_pass_corners_match_the_components(simulation):
    data = read_wrdata(simulation / "ac.dat", vectors=["v(bp)", "v(in)"], scale="frequency")
    corners = corner_frequencies(data.scale, data.vector("v(bp)") / data.vector("v(in)"))
    assert corners.fhp == pytest.approx(corner(R_HIGH_PASS, C_HIGH_PASS), rel=0.01)
    assert corners.flp == pytest.approx(corner(R_LOW_PASS, C_LOW_PASS), rel=0.01)
    assert corners.gain_db == pytest.approx(20 * math.log10(BUFFER_GAIN), abs=0.01)


@needs_ngspice
def test_rc_corner_matches_the_components(simulation):
    data = read_wrdata(simulation / "ac.dat", vectors=["v(lp)"], scale="frequency")
    response = data.vector("v(lp)")
    assert abs(response[0]) == pytest.approx(1.0, rel=1e-6)
    frequency = edge_frequency(data.scale, response, -10 * math.log10(2), "falling")
    assert frequency == pytest.approx(corner(R_RC, C_RC), rel=0.01)


@needs_ngspice
def test_rc_tone_at_its_corner(simulation):
    data = read_wrdata(simulation / "tran.dat", vectors=["v(in)", "v(lp)"], scale="time")
    window = (2e-3, 5e-3)
    ratio = gain(data.scale, data.vector("v(lp)"), data.vector("v(in)"), 1e3, window)
    assert ratio.db == pytest.approx(-10 * math.log10(2), abs=0.02)
    assert ratio.phase_deg == pytest.approx(-45.0, abs=0.5)

    source = fit_tone(data.scale, data.vector("v(in)"), 1e3, window)
    assert source.amplitude == pytest.approx(1e-3, rel=1e-4)
    assert thd_percent(data.scale, data.vector("v(lp)"), 1e3, window=window) < 0.1
