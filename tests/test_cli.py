# ------------------------------------------------------------------------------
# test_cli.py: command lines on written wrdata files
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pocna import ac, tran

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def write_wrdata(path, scale_name, scale, vectors):
    """Write in ngspice's wrdata layout, complex vectors as real and imaginary columns."""
    names, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        parts = [values.real, values.imag] if np.iscomplexobj(values) else [values]
        names += [name] * len(parts)
        columns += parts
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


# ---- AC ----------------------------------------------------------------------

@pytest.fixture
def bandpass_file(tmp_path):
    frequency = np.logspace(-2, 7, 451)
    s = 1j * frequency
    output = 115 * (s / 1.0) / ((1 + s / 1.0) * (1 + s / 60e3))
    return write_wrdata(tmp_path / "ac.dat", "frequency", frequency, {
        "v(outp)": output / 2, "v(outn)": -output / 2,
        "v(inp)": np.full(frequency.size, 0.5 + 0j), "v(inn)": np.full(frequency.size, -0.5 + 0j),
    })


def test_ac_prints_gain_and_corners(bandpass_file, capsys):
    assert ac.main([str(bandpass_file), "--output", "v(outp)", "v(outn)",
                    "--input", "v(inp)", "v(inn)", "--at", "1k"]) == 0
    result = figures(capsys.readouterr().out)
    assert list(result) == ["gain_db", "fhp_hz", "flp_hz"]
    assert result["gain_db"] == pytest.approx(20 * math.log10(115), abs=0.01)
    assert result["fhp_hz"] == pytest.approx(1.0, rel=2e-3)
    assert result["flp_hz"] == pytest.approx(60e3, rel=2e-3)


def test_ac_with_a_halved_input_reads_six_db_more(bandpass_file, capsys):
    assert ac.main([str(bandpass_file), "--output", "v(outp)", "v(outn)", "--input", "v(inp)"]) == 0
    assert figures(capsys.readouterr().out)["gain_db"] == pytest.approx(
        20 * math.log10(230), abs=0.01)


@pytest.mark.parametrize("arguments, message", [
    (["absent.dat", "--output", "v(out)"], "no such file"),
    ([str(CASES / "nan.dat"), "--output", "v(out)"], "holds nan"),
    ([str(CASES / "tran_rc.dat"), "--output", "v(out)"], "expected 'frequency'"),
    ([str(CASES / "ac_rc.dat"), "--output", "v(outp)"], "no vector"),
    ([str(CASES / "ac_rc.dat"), "--output", "v(out)"], "fhp lies below the sweep"),
])
def test_ac_fails_without_figures(arguments, message, capsys):
    assert ac.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_ac_runs_as_a_module(bandpass_file):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "pocna.ac", str(bandpass_file),
                             "--output", "v(outp)", "v(outn)"],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["flp_hz"] == pytest.approx(60e3, rel=2e-3)


# ---- Transient ---------------------------------------------------------------

@pytest.fixture
def tone_file(tmp_path):
    time = np.sort(np.concatenate((np.linspace(0, 1.5e-3, 3001),
                                   np.random.default_rng(5).uniform(0, 1.5e-3, 500))))
    phase = 2 * np.pi * 1e3 * time
    inp = 0.5e-3 * np.sin(phase)
    out = (0.115 * np.sin(phase - math.radians(10)) + 1.15e-3 * np.sin(3 * phase)
           + 4e-3 + 2e-3 * np.exp(-time / 20e-6))
    return write_wrdata(tmp_path / "tran.dat", "time", time, {
        "v(inp)": 0.7 + inp, "v(inn)": 0.7 - inp,
        "v(outp)": 0.7 + out / 2, "v(outn)": 0.7 - out / 2,
    })


def test_tran_prints_tone_figures(tone_file, capsys):
    assert tran.main([str(tone_file), "--output", "v(outp)", "v(outn)",
                      "--input", "v(inp)", "v(inn)", "--frequency", "1k",
                      "--window", "0.25m", "1.25m", "--harmonics", "5",
                      "--reference", "0"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["amplitude_v"] == pytest.approx(0.115, rel=1e-4)
    assert result["gain_db"] == pytest.approx(20 * math.log10(115), abs=1e-3)
    assert result["phase_deg"] == pytest.approx(-10.0, abs=0.01)
    assert result["thd_pct"] == pytest.approx(1.0, rel=1e-3)
    assert result["baseline_error_mv"] == pytest.approx(4.0, abs=1e-3)


def test_tran_prints_settling(tmp_path, capsys):
    time = np.linspace(0, 200e-6, 2001)
    path = write_wrdata(tmp_path / "step.dat", "time", time,
                        {"v(out)": 0.7 - 0.5 * np.exp(-time / 10e-6)})
    assert tran.main([str(path), "--output", "v(out)", "--settle", "5m"]) == 0
    assert figures(capsys.readouterr().out)["settling_time_s"] == pytest.approx(
        10e-6 * math.log(100), rel=1e-3)


@pytest.mark.parametrize("arguments, message", [
    ([str(CASES / "truncated_row.dat"), "--output", "v(out)", "--frequency", "1k"], "2 numbers"),
    ([str(CASES / "text_in_number.dat"), "--output", "v(out)", "--frequency", "1k"],
     "not a number"),
    ([str(CASES / "empty.dat"), "--output", "v(out)", "--frequency", "1k"], "empty"),
    ([str(CASES / "ac_rc.dat"), "--output", "v(out)", "--frequency", "1k"], "expected 'time'"),
    ([str(CASES / "tran_rc.dat"), "--output", "v(out)", "--frequency", "1k",
      "--window", "0", "1m"], "outside the record"),
])
def test_tran_fails_without_figures(arguments, message, capsys):
    assert tran.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_tran_refuses_an_unparsable_number(capsys):
    with pytest.raises(SystemExit) as exit_info:
        tran.main([str(CASES / "tran_rc.dat"), "--output", "v(out)", "--frequency", "one"])
    assert exit_info.value.code == 2
    assert "not a number" in capsys.readouterr().err
