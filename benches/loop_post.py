# ------------------------------------------------------------------------------
# loop_post.py: phase margins of the differential and common-mode loops
# ------------------------------------------------------------------------------

import sys

from _run import report, run_folder
from pocna import MeasurementError, read_wrdata
from pocna.loop import phase_margin

try:
    data = read_wrdata(run_folder() / "loop_gain.txt", vectors=["loop_dm", "loop_cm"],
                       scale="frequency")
    differential = phase_margin(data.scale, data.vector("loop_dm"))
    common = phase_margin(data.scale, data.vector("loop_cm"))
except MeasurementError as error:
    sys.exit(f"error: {error}")

report("pm_dm_deg", differential.phase_margin_deg)
report("ugf_dm_hz", differential.crossing_hz)
report("pm_cm_deg", common.phase_margin_deg)
report("ugf_cm_hz", common.crossing_hz)
