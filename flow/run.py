#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py: stock OpenROAD flow of the wake-up sequencer
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = ROOT / "flow" / "config.mk"
WORK    = ROOT / "build" / "flow"
DESIGN  = "sky130hd/pocna_wake/base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # Every run starts from an empty work area, so no figure can come from an
    # earlier run when the flow stops part way.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # Yosys's abc hangs where TERM is unset and TMPDIR is long
    env = dict(os.environ, TMPDIR="/tmp")
    env.setdefault("TERM", "dumb")
    env.setdefault("NUM_CORES", "2")

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", "finish"]
    log_path = WORK / "make.log"
    start = time.monotonic()
    with open(log_path, "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                env=env, cwd=ROOT).returncode
    minutes = (time.monotonic() - start) / 60
    if status != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"make finish exited with {status}, see {log_path}")
    return minutes


# ---- Reports -----------------------------------------------------------------
def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def read_metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics {path}: {error}")
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    try:
        value = float(metrics[key])
    except (TypeError, ValueError):
        raise FlowError(f"{key} in {path} is {metrics[key]!r}")
    # OpenSTA gives 1e30 where no path is constrained
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise FlowError(f"{key} in {path} is {metrics[key]!r}")
    return value


def section(report, title):
    match = re.search(r"^finish " + re.escape(title) + r"\n-+\n(.*?)(?=^=====|\Z)",
                      report, re.M | re.S)
    if not match:
        raise FlowError(f"the final report has no section '{title}'")
    return match.group(1)


def drc_violations():
    count = read_metric(WORK / "logs" / DESIGN / "5_2_route.json",
                        "detailedroute__route__drc_errors")
    listed = len(re.findall(r"^\s*violation type:",
                            read_text(WORK / "reports" / DESIGN / "5_route_drc.rpt"),
                            re.M))
    if listed != count:
        raise FlowError(f"detailed routing counts {count:g} violations "
                        f"and its report lists {listed}")
    return listed


def slacks():
    metrics = WORK / "logs" / DESIGN / "6_report.json"
    setup = read_metric(metrics, "finish__timing__setup__ws")
    hold = read_metric(metrics, "finish__timing__hold__ws")

    # The metrics are the worst over every corner of the session, so both
    # corners must have been loaded in it.
    report = read_text(WORK / "reports" / DESIGN / "6_finish.rpt")
    loaded = set(re.findall(r"^Corner: (\w+)", section(report, "report_power"), re.M))
    if loaded != set(CORNERS):
        raise FlowError(f"the final report has corners {sorted(loaded)}, "
                        f"not {list(CORNERS)}")

    # The worst paths of the final report must agree with the metrics
    paths = {}
    for kind, title, value in (("setup", "report_checks -path_delay max", setup),
                               ("hold", "report_checks -path_delay min", hold)):
        text = section(report, title)
        found = re.search(r"^Corner: (\w+)$.*?^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)",
                          text, re.M | re.S)
        if not found:
            raise FlowError(f"no {kind} path in the final report")
        if abs(float(found.group(2)) - value) > 0.01:
            raise FlowError(f"{kind} slack is {value} in the metrics and "
                            f"{found.group(2)} in the final report")
        paths[kind] = found.group(1)
    return setup, hold, paths


def design_size():
    metrics = WORK / "logs" / DESIGN / "6_report.json"
    cells = read_metric(metrics, "finish__design__instance__count__stdcell")
    area = read_metric(metrics, "finish__design__die__area")
    return int(cells), area


# ---- Figures -----------------------------------------------------------------
def main():
    try:
        minutes = run_flow()
        violations = drc_violations()
        setup, hold, paths = slacks()
        cells, area = design_size()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow ran in {minutes:.1f} min, {cells} instances without fill, "
          f"die {area:.0f} um2")
    print(f"worst setup path at corner {paths['setup']}, "
          f"worst hold path at corner {paths['hold']}")
    print(f"drc_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
