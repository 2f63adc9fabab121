# ------------------------------------------------------------------------------
# thd_post.py: harmonic distortion of the differential output
# ------------------------------------------------------------------------------

import sys

from _run import report, run_folder
from pocna import MeasurementError, fit_harmonics, read_wrdata

# The first 2 ms let the high-pass start-up transient die away.
WINDOW = (2e-3, 6e-3)

try:
    data = read_wrdata(run_folder() / "thd_tran.txt", vectors=["vout"], scale="time")
    fit = fit_harmonics(data.scale, data.vector("vout"), 1e3, harmonics=9, window=WINDOW,
                        drift=True)
except MeasurementError as error:
    sys.exit(f"error: {error}")

report("thd_pct", fit.thd_percent)
report("output_amplitude_v", fit.amplitudes[0])
