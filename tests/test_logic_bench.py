# ------------------------------------------------------------------------------
# test_logic_bench.py: sequencer testbench runner on known and broken inputs
# ------------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FILES = ["rtl/pocna_wake.sv", "benches/_run.py", "benches/logic_bench.py",
         "benches/logic/pocna_wake_tb.sv", "benches/logic/pocna_wake_reset_tb.sv"]


def load_bench():
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(ROOT / "benches"))
    return module


logic_bench = load_bench()


def project_copy(folder):
    for name in FILES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    return folder


def run_bench(project, tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    result = subprocess.run([sys.executable, str(project / "benches" / "logic_bench.py")],
                            cwd=project, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(run)})
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: int(value) for name, value in figures.items()}


def replace(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


# ---- Figure lines -------------------------------------------------------------

def test_figure_reads_its_count():
    text = "case settle_0  checks 22  failures 0\nchecks = 1853\nfailures = 7\n"
    assert logic_bench.figure(text, "failures") == 7
    assert logic_bench.figure(text, "checks") == 1853


@pytest.mark.parametrize("text", [
    "checks = 12\n",
    "failures = 0\nfailures = 0\n",
    "failures = seven\n",
    "failures = -1\n",
    "failures = \n",
    "",
])
def test_figure_refuses_missing_or_garbled_lines(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(text, "failures")


# ---- Whole bench --------------------------------------------------------------

def test_clean_sequencer_passes(tmp_path):
    result, figures = run_bench(project_copy(tmp_path / "project"), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["checks"] > 1000
    assert figures["samples"] > 1000


def test_one_synchroniser_stage_is_counted(tmp_path):
    project = project_copy(tmp_path / "project")
    replace(project / "rtl/pocna_wake.sv", "assign run = sync[1];", "assign run = sync[0];")
    result, figures = run_bench(project, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0


def test_ungated_output_is_unknown_after_reset(tmp_path):
    project = project_copy(tmp_path / "project")
    replace(project / "rtl/pocna_wake.sv", "assign en    = run & ~pd;", "assign en    = run;")
    result, figures = run_bench(project, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["unknown_outputs"] > 0


def test_missing_testbench_fails(tmp_path):
    project = project_copy(tmp_path / "project")
    (project / "benches/logic/pocna_wake_reset_tb.sv").unlink()
    result, _ = run_bench(project, tmp_path)
    assert result.returncode != 0
    assert "does not compile" in result.stderr


def test_missing_figure_line_fails(tmp_path):
    project = project_copy(tmp_path / "project")
    replace(project / "benches/logic/pocna_wake_tb.sv",
            '$display("failures = %0d", failures);', '$display("failed %0d", failures);')
    result, _ = run_bench(project, tmp_path)
    assert result.returncode != 0
    assert "no 'failures = N' line" in result.stderr


def test_testbench_without_checks_fails(tmp_path):
    project = project_copy(tmp_path / "project")
    (project / "benches/logic/pocna_wake_tb.sv").write_text(
        "module pocna_wake_tb;\n"
        "    initial begin\n"
        '        $display("checks = 0");\n'
        '        $display("failures = 0");\n'
        "    end\n"
        "endmodule\n")
    result, _ = run_bench(project, tmp_path)
    assert result.returncode != 0
    assert "checks = 0" in result.stderr
