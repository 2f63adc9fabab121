# ------------------------------------------------------------------------------
# replica_post.py: replica tracking of the pseudo-resistor pair
# ------------------------------------------------------------------------------
#
# The pair's conductance against one replica unit's current, in thermal
# voltages: g Vt / I_unit. A replica unit and MA of the pair share their
# geometry, so the ratio holds still over codes and corners where the
# replica tracks the pair; its value is set by the pair's geometry.

import os
import sys

from _run import log_values, report, run_folder

CODES = (0, 4, 15)
BOLTZMANN_OVER_Q = 8.617333e-5

folder = run_folder()
thermal_voltage = BOLTZMANN_OVER_Q * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)
keys = ("replica_unit_current", "replica_unit_junction", "replica_vcm_vpr",
        "replica_a_junction", "replica_pair_conductance")
values = {key: log_values(folder, key) for key in keys}
for code in CODES:
    missing = [key for key in keys if code not in values[key]]
    if missing:
        sys.exit(f"error: code {code} has no {', '.join(missing)} line")
    unit_current = abs(values["replica_unit_current"][code])
    conductance = abs(values["replica_pair_conductance"][code])
    if unit_current == 0 or conductance == 0:
        sys.exit(f"error: code {code} gives no replica current or pair conductance")
    report(f"replica_unit_current_code{code}_fa", 1e15 * unit_current)
    report(f"replica_unit_junction_code{code}_fa", 1e15 * abs(values["replica_unit_junction"][code]))
    report(f"vcm_minus_vpr_code{code}_v", values["replica_vcm_vpr"][code])
    report(f"pair_resistance_code{code}_tohm", 1e-12 / conductance)
    report(f"a_junction_current_code{code}_fa", 1e15 * abs(values["replica_a_junction"][code]))
    report(f"tracking_ratio_code{code}", conductance * thermal_voltage / unit_current)
