# ------------------------------------------------------------------------------
# _run.py: files and log lines of one signoff run
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys

from pocna import MeasurementError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("error: SIGNOFF_DIR is not set, so there is no run to read")
    return pathlib.Path(folder)


def log_values(folder, key, log="run.log"):
    """Values echoed by a deck as 'key index value' or 'key value'."""
    path = folder / log
    if not path.is_file():
        sys.exit(f"error: {path} is missing")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0] != key:
            continue
        try:
            if len(words) == 3:
                values[int(words[1])] = float(words[2])
            elif len(words) == 2:
                values[None] = float(words[1])
            else:
                raise ValueError
        except ValueError:
            sys.exit(f"error: unreadable line in {path}: {line!r}")
    if not values:
        sys.exit(f"error: {path} has no '{key}' line")
    return values


def report(name, value):
    print(f"{name} = {value:.6g}")


def run_deck(folder, stem, lines):
    """ngspice's output for a deck written from lines into folder as STEM.sp."""
    deck = folder / f"{stem}.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, timeout=600)
    (folder / f"{stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        raise MeasurementError(f"the deck {deck} failed; see {stem}.log")
    return done.stdout
