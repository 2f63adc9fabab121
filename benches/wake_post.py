# ------------------------------------------------------------------------------
# wake_post.py: gain and baseline after release from power-down
# ------------------------------------------------------------------------------

import sys

import numpy as np

from _run import log_values, report, run_folder
from pocna import MeasurementError, fit_tone, gain_db, read_wrdata

RELEASE = 105e-6
WINDOW = (RELEASE + 0.25e-3, RELEASE + 1.25e-3)


def first_crossing(time, signal, level, rising):
    above = signal >= level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else \
        np.flatnonzero(above[:-1] & ~above[1:])
    edges = edges[time[edges] > RELEASE]
    if edges.size == 0:
        sys.exit(f"error: no {'rising' if rising else 'falling'} edge after release")
    return float(time[edges[0]])


folder = run_folder()
vod_operating_point = log_values(folder, "wake_op_vod")[None]
ac_gain_db = log_values(folder, "wake_ac_gain_db")[None]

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

# The baseline is checked at both ends of the window, so a drift counts too.
half_span = (WINDOW[1] - WINDOW[0]) / 2
ends = (tone.offset - tone.drift * half_span, tone.offset + tone.drift * half_span)
baseline_error = max(abs(end - vod_operating_point) for end in ends)

report("gain_db", fit_gain_db)
report("gain_error_db", abs(fit_gain_db - ac_gain_db))
report("baseline_error_mv", 1e3 * baseline_error)
report("ac_gain_db", ac_gain_db)
report("vod_operating_point_mv", 1e3 * vod_operating_point)
report("baseline_drift_mv", 1e3 * tone.drift * 2 * half_span)
report("en_rise_us", 1e6 * (first_crossing(time, data.vector("en"), logic_high / 2, True) - RELEASE))
report("fs_fall_us", 1e6 * (first_crossing(time, data.vector("fs"), logic_high / 2, False) - RELEASE))
report("ready_rise_us", 1e6 * (first_crossing(time, data.vector("ready"), logic_high / 2, True) - RELEASE))
