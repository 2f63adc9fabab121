# ------------------------------------------------------------------------------
# trim_post.py: fHP over the trim codes, noise at the chosen code
# ------------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

from _capacitors import capacitance, capacitors_between
from _junctions import (CORE, flat_devices, junction_conductance, junctions_on, middle_nets,
                        run_header, simulated_subcircuits)
from _run import log_values, report, run_folder
from pocna import MeasurementError, edge_frequency, nearest, nearest_keeping, read_wrdata

CODES = range(16)
DEFAULT_CODE = 4
BOLTZMANN = 1.380649e-23

# Output noise groups, by the instance path of each contribution
NOISE_GROUPS = [
    ("input_pair", ("xdut.xcore.xota.xm2.", "xdut.xcore.xota.xm3.")),
    ("ota_other", ("xdut.xcore.xota.",)),
    ("cmfb", ("xdut.xcore.xcmfb.",)),
    ("feedback_pr", ("xdut.xcore.xrfp.", "xdut.xcore.xrfn.")),
    ("tee_pr", ("xdut.xcore.xrtp.", "xdut.xcore.xrtn.")),
    ("core_drawn", ("xdut.xcore.",)),
    ("bias", ("xdut.xbias.",)),
    ("gate_bias", ("xdut.xgate.",)),
    ("electrodes", ("rep", "ren")),
]
INNER_GROUPS = ("input_pair", "ota_other", "cmfb", "feedback_pr", "tee_pr")


def replica_unit_junction(folder):
    """ibd of one replica unit at each code, from the deck's show lines."""
    lines = (folder / "run.log").read_text(errors="replace").splitlines()
    values, code = {}, None
    for line in lines:
        words = line.split()
        if words[:1] == ["trim_replica_unit_begin"] and len(words) == 2:
            code = int(words[1])
        elif words[:1] == ["trim_replica_unit_end"]:
            if code is not None and code not in values:
                sys.exit(f"error: the show lines of code {code} hold no ibd")
            code = None
        elif code is not None and words[:1] == ["ibd"] and len(words) == 2:
            try:
                values[code] = float(words[1])
            except ValueError:
                sys.exit(f"error: unreadable replica line {line!r}")
    return values


def noise_shares(path):
    """Share of the output noise power of each group, from one noise2 print."""
    if not path.is_file():
        sys.exit(f"error: {path} is missing")
    power, total = {}, None
    for line in path.read_text(errors="replace").splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if not name.startswith("onoise_total"):
            continue
        try:
            number = float(value)
        except ValueError:
            sys.exit(f"error: unreadable noise line {line!r}")
        if name == "onoise_total":
            total = number ** 2
            continue
        power[name[len("onoise_total") + 1:]] = number ** 2
    # A device's total, not one of its generators: a generator's name is its
    # device's name with a suffix (.id, .1overf, _thermal, ...).
    names = set(power)
    power = {device: value for device, value in power.items()
             if not any(device[:i] in names for i, char in enumerate(device) if char in "._")}
    if not total:
        sys.exit(f"error: {path} has no onoise_total")
    shares = {group: 0.0 for group, _ in NOISE_GROUPS}
    shares["other"] = 0.0
    matched = set()
    for device, value in power.items():
        # Kit devices are subcircuits: "m." or "r." leads their instance path
        path_name = device[2:] if device[1:2] == "." else device
        group = next((group for group, prefixes in NOISE_GROUPS
                      if path_name.startswith(prefixes)), "other")
        shares[group] += 100 * value / total
        matched.add(group)
    # The extracted core has no inner instance names, so its devices all fall
    # into core_drawn; the groups inside it are then left out, not reported 0.
    for group in INNER_GROUPS:
        if group not in matched:
            print(f"note: no device of group {group} in the noise print (an extracted core has no inner names)")
            del shares[group]
    return shares


folder = run_folder()

# ---- fHP of every code -------------------------------------------------------
fhp, peak_gain = {}, {}
for code in CODES:
    try:
        data = read_wrdata(folder / f"trim_ac_{code}.txt", vectors=["gain"], scale="frequency")
        magnitude = np.abs(data.vector("gain"))
        peak_gain[code] = float(np.max(magnitude))
        # fHP lies 3 dB under the band's peak, as the deck measures it
        magnitude_db = 20 * np.log10(magnitude)
        fhp[code] = edge_frequency(data.scale, magnitude_db,
                                   float(np.max(magnitude_db)) - 10 * math.log10(2),
                                   "rising", decibels=True)
    except MeasurementError as error:
        print(f"note: code {code} gives no fHP in the sweep ({error})")

if not fhp:
    sys.exit("error: no trim code gives an fHP inside the sweep")

# ---- One die across the codes ------------------------------------------------
# alter changes only the trim sources, so no device may change its mismatch.
# The device read sits outside the core, whose drawn devices have no names.
shifts = log_values(folder, "trim_delvto")
if sorted(shifts) != list(CODES):
    sys.exit(f"error: mismatch shifts were logged for codes {sorted(shifts)}")
if len(set(shifts.values())) != 1:
    sys.exit("error: a bias device's mismatch shift differs between codes, "
             "so the codes were not simulated on one die")

# ---- Chosen code and its noise -----------------------------------------------
# The deck's meas and this script interpolate the same sweep differently, by
# about 0.1 % in fHP, so two codes almost equally far from 1 Hz can be
# ranked apart. Within TIE_DECADES the deck's code stands.
TIE_DECADES = 0.002
best = nearest(fhp, 1.0, log=True)
deck_code = log_values(folder, "trim_noise_code").get(None)
try:
    chosen = nearest_keeping(fhp, 1.0, int(deck_code), TIE_DECADES, log=True)
except MeasurementError as error:
    sys.exit(f"error: the deck ran .noise at a code that is not the nearest 1 Hz: {error}")
if chosen.key != best.key:
    print(f"note: codes {chosen.key} and {best.key} stand within {TIE_DECADES} decades of each "
          f"other from 1 Hz, so the deck's code {chosen.key} stands")
noise = log_values(folder, "trim_noise")[None]
mid_gain = peak_gain[chosen.key]

# Two sources that .noise leaves out, both white currents into each X node,
# referred to the input through C1 and integrated from 1 Hz to 10 kHz, both
# sides: the junctions' shot noise, 4kT G0 of every junction on X (R3), and
# the channel noise of the feedback pair, 4kT G of its channel at VDS = 0,
# which the kit's model gives at a small part of its thermal value. G of the
# pair is read from fHP and the gain, because the drawn core has no device
# names to probe: fHP = G / (2 pi C1 / A).
# C1 is the simulated array's own at the corner, not the nominal 2.3 pF: the
# MIM corners move it by about 14 %, and the two terms go as 1/C1 and 1/C1^2.
# The same currents into a T node reach the input scaled by C2 / (C2 + C3 +
# C4), since X holds still: the tee pair, at the feedback pair's bias, and the
# junctions on T.
temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
BAND = 1 / 1.0 - 1 / 1e4
SIDES = {"xp": ("inp", "tp", "outn"), "xn": ("inn", "tn", "outp")}


def input_power(conductance, input_capacitance):
    return 4 * BOLTZMANN * temperature * abs(conductance) / (2 * math.pi * input_capacitance) ** 2 * BAND


subcircuits = simulated_subcircuits(folder)
devices = flat_devices(subcircuits)
header = run_header(folder)
try:
    found = []
    for side, (pin, tee, output) in SIDES.items():
        found += [capacitors_between(devices, pin, side), capacitors_between(devices, side, tee),
                  capacitors_between(devices, tee, output), capacitors_between(devices, tee, "vcm")]
    values = capacitance(header, found, folder, "array")
except MeasurementError as error:
    sys.exit(f"error: {error}")
c1, tee_ratio = {}, {}
for index, side in enumerate(SIDES):
    first, second, third, fourth = values[4 * index:4 * index + 4]
    c1[side] = first
    tee_ratio[side] = second / (second + third + fourth)

pair_conductance = {side: 2 * math.pi * chosen.value * c1[side] / mid_gain for side in SIDES}
feedback_power = sum(input_power(pair_conductance[side], c1[side]) for side in SIDES)
tee_power = sum(input_power(pair_conductance[side], c1[side]) * tee_ratio[side] ** 2
                for side in SIDES)
channel_power = feedback_power + tee_power

# Junctions on X and T from the netlist that this run simulated, each device
# simulated alone at the corner; a middle node M reaches X or T through one
# device of its pair, so its junctions count a quarter.
ports = set(subcircuits[CORE][0])
voltage = {key: log_values(folder, f"trim_v_{key}")[None] for key in ("xp", "xn", "vcm")}
nodes = [(side, voltage[side]) for side in SIDES] + [(SIDES[side][1], voltage["vcm"]) for side in SIDES]
groups = []
for node, node_voltage in nodes:
    found = junctions_on(devices, node)
    if not found:
        sys.exit(f"error: no device of {CORE} has a junction on {node.upper()}")
    groups.append((found, node_voltage, voltage["vcm"]))
middles = middle_nets(devices, "vpr", ports)
if not middles:
    sys.exit(f"error: no middle node of a pseudo-resistor pair was found in {CORE}")
for middle in middles:
    groups.append((junctions_on(devices, middle), voltage["vcm"], voltage["vcm"]))
conductance, current = junction_conductance(header, groups, folder, "x")
middle_conductance = sum(conductance[len(nodes):]) / len(middles)
junction_x = {side: conductance[index] + middle_conductance / 4 for index, side in enumerate(SIDES)}
junction_t = {side: conductance[len(SIDES) + index] + middle_conductance / 4
              for index, side in enumerate(SIDES)}
junction_power = sum(input_power(junction_x[side], c1[side])
                     + input_power(junction_t[side], c1[side]) * tee_ratio[side] ** 2
                     for side in SIDES)

# ---- Operating point of the gate bias at every code ---------------------------
logged = {key: log_values(folder, key) for key in
          ("trim_vcm_vpr", "trim_idac", "trim_isink", "trim_jsc", "trim_jmc", "trim_iscaler",
           "trim_jvpr")}

# In a true operating point the DAC switch carries what its sink and the two
# junctions on SC take; a false one leaves VPR at VCM with the two apart.
# ngspice gives a reverse-biased junction a negative current in NMOS and PMOS
# alike, though one takes current from its node and the other gives it.
cascode, sink = logged["trim_idac"], logged["trim_isink"]
sink_junction, switch_junction = logged["trim_jsc"], logged["trim_jmc"]
for code in CODES:
    if not all(code in values for values in (cascode, sink, sink_junction, switch_junction)):
        sys.exit(f"error: code {code} has no DAC branch currents")
    taken = sink[code] - sink_junction[code] + switch_junction[code]
    if abs(cascode[code] - taken) > 0.1 * abs(cascode[code]):
        sys.exit(f"error: the operating point at code {code} is false: the DAC cascode "
                 f"carries {cascode[code]:.3g} A and its sink takes {taken:.3g} A")

report("fhp_hz", chosen.value)
report("trim_code", chosen.key)
if DEFAULT_CODE in fhp:
    report("fhp_default_hz", fhp[DEFAULT_CODE])
for code in (0, 15):
    if code in fhp:
        report(f"fhp_code{code}_hz", fhp[code])
report("noise_uvrms", 1e6 * noise)
report("noise_junction_uvrms", 1e6 * math.sqrt(junction_power))
report("noise_with_junctions_uvrms", 1e6 * math.sqrt(noise ** 2 + junction_power))
report("noise_pr_channel_uvrms", 1e6 * math.sqrt(channel_power))
report("noise_estimated_uvrms",
       1e6 * math.sqrt(noise ** 2 + junction_power + channel_power))

# ---- Leakage on X, M and VPR -------------------------------------------------
report("x_junction_conductance_fs", 1e15 * junction_x["xp"])
report("m_junction_conductance_fs", 1e15 * middle_conductance)
report("x_junction_current_fa", 1e15 * current[0])
report("x_minus_out_mv", 1e3 * log_values(folder, "trim_vxp_out")[None])
report("pair_conductance_fs", 1e15 * pair_conductance["xp"])
report("c1_pf", 1e12 * c1["xp"])
report("c1_n_pf", 1e12 * c1["xn"])
report("tee_ratio", tee_ratio["xp"])
report("noise_tee_pr_channel_uvrms", 1e6 * math.sqrt(tee_power))
report("t_junction_conductance_fs", 1e15 * junction_t["xp"])
REPLICAS = 128
SCALER_RATIO = 34
replica_junction = replica_unit_junction(folder)
for code in (0, DEFAULT_CODE, 15):
    values = {key: logged[key].get(code) for key in
              ("trim_vcm_vpr", "trim_idac", "trim_jvpr", "trim_jsc", "trim_jmc", "trim_iscaler")}
    missing = [key for key, value in values.items() if value is None]
    if missing or code not in replica_junction:
        sys.exit(f"error: code {code} has no {', '.join(missing) or 'replica junction'} line")
    # Every junction on the replica's path counts at its magnitude, whichever
    # way it moves the DAC current.
    vpr_junction = (abs(values["trim_jvpr"]) + abs(values["trim_jsc"]) + abs(values["trim_jmc"])
                    + REPLICAS * abs(replica_junction[code]))
    report(f"vcm_minus_vpr_code{code}_v", values["trim_vcm_vpr"])
    report(f"vpr_dac_current_code{code}_pa", 1e12 * values["trim_idac"])
    report(f"vpr_junction_current_code{code}_pa", 1e12 * vpr_junction)
    report(f"sc_junction_current_code{code}_pa", 1e12 * (abs(values["trim_jsc"]) + abs(values["trim_jmc"])))
    # The GN diodes' junctions are meant to offset the sink's. The VPR current
    # against the scaler input over its ratio shows what is left, together
    # with the mirror's error from the diodes' low VDS.
    report(f"dac_scaling_error_code{code}_pct",
           100 * (SCALER_RATIO * values["trim_idac"] / values["trim_iscaler"] - 1))
    report(f"vpr_junction_share_code{code}_pct", 100 * abs(vpr_junction / values["trim_idac"]))

# ---- Each block's share of the noise at the chosen code ----------------------
for group, share in noise_shares(folder / "trim_noise.txt").items():
    report(f"noise_share_{group}_pct", share)
