# ------------------------------------------------------------------------------
# ac_post.py: gain at 1 kHz and upper corner
# ------------------------------------------------------------------------------

import math
import sys

import numpy as np

from _run import report, run_folder
from pocna import MeasurementError, edge_frequency, read_wrdata

try:
    data = read_wrdata(run_folder() / "ac_response.txt", vectors=["gain"], scale="frequency")
    frequency = data.scale
    gain = data.vector("gain")
    magnitude_db = 20 * np.log10(np.abs(gain))
    gain_db = float(np.interp(math.log10(1e3), np.log10(frequency), magnitude_db))

    upper = frequency >= 1e3
    flp = edge_frequency(frequency[upper], magnitude_db[upper], gain_db - 10 * math.log10(2),
                         "falling", decibels=True)
except MeasurementError as error:
    sys.exit(f"error: {error}")

report("gain_db", gain_db)
report("flp_hz", flp)
