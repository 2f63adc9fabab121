# ------------------------------------------------------------------------------
# logic_bench.py: sequencer testbench and reset test in Icarus
# ------------------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys

from _run import run_folder

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "pocna_wake.sv"

# testbench, its figure, and the count that shows it did something
TESTBENCHES = [
    ("pocna_wake_tb",       "failures",        "checks"),
    ("pocna_wake_reset_tb", "unknown_outputs", "samples"),
]


class BenchError(Exception):
    pass


def figure(text, name):
    """The one count printed as 'name = N' in a simulation log."""
    pattern = re.compile(rf"^{re.escape(name)} = (.*)$", re.MULTILINE)
    values = pattern.findall(text)
    if not values:
        raise BenchError(f"no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"'{name}' printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise BenchError(f"unreadable count for '{name}': {values[0]!r}")
    return int(values[0])


def run_testbench(folder, top, source, name, activity):
    """Compile and simulate one testbench, and return its figure."""
    program = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(program), str(RTL), str(source)]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{top} does not compile: {result.stderr.strip()}")

    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{top} stopped with status {result.returncode}, see {log}")

    if figure(result.stdout, activity) == 0:
        raise BenchError(f"{top} reports {activity} = 0")
    return figure(result.stdout, name), figure(result.stdout, activity)


def main():
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    figures = []
    try:
        for top, name, activity in TESTBENCHES:
            source = ROOT / "benches" / "logic" / f"{top}.sv"
            value, count = run_testbench(folder, top, source, name, activity)
            figures += [(activity, count), (name, value)]
    except BenchError as error:
        sys.exit(f"error: {error}")

    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
