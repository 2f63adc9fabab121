# ------------------------------------------------------------------------------
# wake_post.py: gain and baseline after release from power-down
# ------------------------------------------------------------------------------
#
# Icarus runs once in an ngspice process, so the wake deck holds only the
# transient. This post makes the awake reference from the same run's deck:
# the sequencer section gives way to fixed levels (EN high, FS low), the
# analysis to an operating point and a 1 kHz AC run, and nothing else
# changes, so the devices draw the same mismatch. The post checks that by
# comparing a bias device's threshold shift between the two runs.

import os
import re
import subprocess
import sys

import numpy as np

from _junctions import flat_devices, simulated_subcircuits
from _run import log_values, report, run_folder
from pocna import MeasurementError, fit_tone, gain_db, read_wrdata

RELEASE = 105e-6
WINDOW = (RELEASE + 0.25e-3, RELEASE + 1.25e-3)

# The elements of the wake deck's sequencer section, and its models.
SEQUENCER = ["vclk", "rclk", "cclk", "vpd", "rpd", "cpd", "vhi", "vlo",
             "aadc", "aseq", "adac", "tolevel", "sequencer", "toanalog"]

AWAKE_LEVELS = """* the sequencer replaced by the awake levels
ven_o  en_o  0     {vddd}
vfs_o  fs_o  0     0
vrdy   ready 0     0
"""

AWAKE_ANALYSIS = """.control
op
let vod = v(outp) - v(outn)
echo "wake_op_vod $&vod"
ac lin 1 1k 1k
let gain = db(v(outp) - v(outn))
echo "wake_ac_gain_db $&gain"
let dvto = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[delvto]
echo "wake_delvto 1 $&dvto"
* offset gain: the output's DC shift for 1 mV more threshold on XP's side
{offset_step}
op
let vod_step = v(outp) - v(outn)
echo "wake_op_vod_step $&vod_step"
.endc
"""

# The input pair's XP side: every LVT device of the core whose gate is XP.
INPUT_NET = "xp"
INPUT_MODEL = "sky130_fd_pr__pfet_01v8_lvt"


def offset_step(folder):
    """alter lines raising the threshold of the XP side by 1 mV, from the simulated netlist."""
    lines = []
    for name, nodes, model, parameters in flat_devices(simulated_subcircuits(folder)):
        if model == INPUT_MODEL and len(nodes) == 4 and nodes[1] == INPUT_NET:
            probe = f"@m.xdut.xcore.{name}.m{model}[delvto]"
            index = len(lines) // 2
            lines.append(f"let dvto_{index} = {probe} + 1e-3")
            lines.append(f"alter {probe} = $&dvto_{index}")
    if not lines:
        sys.exit(f"error: the core has no {INPUT_MODEL} with its gate on {INPUT_NET}")
    return "\n".join(lines)


def first_crossing(time, signal, level, rising):
    above = signal >= level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else \
        np.flatnonzero(above[:-1] & ~above[1:])
    edges = edges[time[edges] > RELEASE]
    if edges.size == 0:
        sys.exit(f"error: no {'rising' if rising else 'falling'} edge after release")
    return float(time[edges[0]])


def awake_deck(deck, folder):
    """The wake deck with the awake levels in place of the sequencer."""
    lines = deck.splitlines()
    controls = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(controls) != 1 or len(ends) != 1 or ends[0] < controls[0]:
        sys.exit("error: run.sp needs one .control block")
    kept, found = [], []
    for line in lines[:controls[0]]:
        words = line.lower().split()
        name = words[1] if words[:1] == [".model"] and len(words) > 1 else \
            (words[0] if words else "")
        if name in SEQUENCER:
            found.append(name)
        else:
            kept.append(line)
    if sorted(found) != sorted(SEQUENCER):
        sys.exit(f"error: run.sp does not hold the sequencer elements once each: {found}")
    analysis = AWAKE_ANALYSIS.replace("{offset_step}", offset_step(folder))
    text = "\n".join(kept + AWAKE_LEVELS.splitlines() + analysis.splitlines()
                     + lines[ends[0] + 1:]) + "\n"
    if re.search(r"d_cosim", text):
        sys.exit("error: the awake reference deck still holds the sequencer")
    return text


def run_awake_reference(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        sys.exit(f"error: {deck} is missing")
    (folder / "awake.sp").write_text(awake_deck(deck.read_text(), folder))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "awake.sp", "-o", "awake.log"], cwd=folder,
                            env=env, stdin=subprocess.DEVNULL, capture_output=True,
                            text=True)
    log = (folder / "awake.log").read_text(errors="replace") if \
        (folder / "awake.log").is_file() else ""
    errors = [line for line in log.splitlines() + result.stderr.splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        sys.exit(f"error: the awake reference run failed (exit {result.returncode}): "
                 + "; ".join(errors[:3]))


folder = run_folder()
run_awake_reference(folder)

# Both runs must simulate the same die.
tran_shift = log_values(folder, "wake_delvto")
awake_shift = log_values(folder, "wake_delvto", "awake.log")
if tran_shift != awake_shift:
    sys.exit(f"error: the awake reference drew other mismatch: {awake_shift} against {tran_shift}")
vod_operating_point = log_values(folder, "wake_op_vod", "awake.log")[None]
ac_gain_db = log_values(folder, "wake_ac_gain_db", "awake.log")[None]

try:
    data = read_wrdata(folder / "wake_tran.txt", vectors=["vout", "vd", "en", "fs", "ready"],
                       scale="time")
    time = data.scale
    output = data.vector("vout")
    logic_high = float(np.max(data.vector("en")))

    fit_gain_db = gain_db(time, output, data.vector("vd"), 1e3, window=WINDOW)
    tone = fit_tone(time, output, 1e3, window=WINDOW, drift=True)
except MeasurementError as error:
    sys.exit(f"error: {error}")

# Differential ripple over the last 20 us of the hold, where the switches
# close the loop around the OTA with a feedback factor near 1
fs_fall = first_crossing(time, data.vector("fs"), logic_high / 2, False)
hold_tail = (time >= fs_fall - 20e-6) & (time < fs_fall - 0.5e-6)
if np.count_nonzero(hold_tail) < 100:
    sys.exit("error: fewer than 100 points in the last 20 us of the hold, so its ripple is not resolved")
hold_ripple = float(np.ptp(output[hold_tail]))

# The baseline is checked at both ends of the window, so a drift counts too.
half_span = (WINDOW[1] - WINDOW[0]) / 2
ends = (tone.offset - tone.drift * half_span, tone.offset + tone.drift * half_span)
baseline_error = max(abs(end - vod_operating_point) for end in ends)

report("gain_db", fit_gain_db)
report("gain_error_db", abs(fit_gain_db - ac_gain_db))
report("baseline_error_mv", 1e3 * baseline_error)
report("ac_gain_db", ac_gain_db)
report("vod_operating_point_mv", 1e3 * vod_operating_point)
report("offset_gain", abs(log_values(folder, "wake_op_vod_step", "awake.log")[None]
                          - vod_operating_point) / 1e-3)
report("baseline_drift_mv", 1e3 * tone.drift * 2 * half_span)
report("en_rise_us", 1e6 * (first_crossing(time, data.vector("en"), logic_high / 2, True) - RELEASE))
report("fs_fall_us", 1e6 * (fs_fall - RELEASE))
report("hold_ripple_mv", 1e3 * hold_ripple)
report("ready_rise_us", 1e6 * (first_crossing(time, data.vector("ready"), logic_high / 2, True) - RELEASE))
