# ------------------------------------------------------------------------------
# trim_post.py: fHP over the trim codes, noise at the chosen code
# ------------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

from _run import log_values, report, run_folder
from pocna import MeasurementError, edge_frequency, nearest, read_wrdata

CODES = range(16)
DEFAULT_CODE = 4
C1 = 2.3e-12
BOLTZMANN = 1.380649e-23

folder = run_folder()

# ---- fHP of every code -------------------------------------------------------
fhp = {}
for code in CODES:
    try:
        data = read_wrdata(folder / f"trim_ac_{code}.txt", vectors=["gain"], scale="frequency")
        magnitude_db = 20 * np.log10(np.abs(data.vector("gain")))
        mid_db = magnitude_db[-1]
        fhp[code] = edge_frequency(data.scale, magnitude_db, mid_db - 10 * math.log10(2),
                                   "rising", decibels=True)
    except MeasurementError as error:
        print(f"note: code {code} gives no fHP in the sweep ({error})")

if not fhp:
    sys.exit("error: no trim code gives an fHP inside the sweep")

# ---- One die across the codes ------------------------------------------------
# alter changes only the trim sources, so every device must keep its threshold.
thresholds = log_values(folder, "trim_vth")
if sorted(thresholds) != list(CODES):
    sys.exit(f"error: thresholds were logged for codes {sorted(thresholds)}")
spread = max(thresholds.values()) - min(thresholds.values())
if spread > 1e-9:
    sys.exit(f"error: an input device's threshold moved by {spread:.3g} V across the codes, "
             "so the codes were not simulated on one die")

# ---- Chosen code and its noise -----------------------------------------------
chosen = nearest(fhp, 1.0, log=True)
noise = log_values(folder, "trim_noise")
if chosen.key not in noise:
    sys.exit(f"error: no noise was logged for code {chosen.key}")

# Junction shot noise that .noise leaves out: 4kT G0 on each X node, referred
# to the input through C1 and integrated from 1 Hz to 10 kHz, both sides.
temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
junction = log_values(folder, "trim_gx")
junction_power = sum(4 * BOLTZMANN * temperature * conductance / (2 * math.pi * C1) ** 2
                     * (1 / 1.0 - 1 / 1e4) for conductance in junction.values())

report("fhp_hz", chosen.value)
report("trim_code", chosen.key)
if DEFAULT_CODE in fhp:
    report("fhp_default_hz", fhp[DEFAULT_CODE])
for code in (0, 15):
    if code in fhp:
        report(f"fhp_code{code}_hz", fhp[code])
report("noise_uvrms", 1e6 * noise[chosen.key])
report("noise_junction_uvrms", 1e6 * math.sqrt(junction_power))
report("noise_with_junctions_uvrms", 1e6 * math.sqrt(noise[chosen.key] ** 2 + junction_power))
