# ------------------------------------------------------------------------------
# settling_post.py: VCM, VCM - VPR and the output after power-down
# ------------------------------------------------------------------------------

import math
import re
import sys

import numpy as np

from _run import log_values, report, run_folder
from pocna import MeasurementError, WrdataError, edge_frequency, fit_tone, gain_db, read_wrdata

TPD = 200e-6
HOLD_RUNS = [("10ms", 10e-3, False), ("1s", 1.0, True)]
COLD_RELEASE = 105e-6
SETTLED_MV = 5.0
AFTER_RELEASE = [("0us", -1e-6), ("10us", 10e-6), ("100us", 100e-6), ("1ms", 1e-3), ("4ms", 4e-3)]
CODE_RATIO = 6 / 5
SINE_HZ = 1e3
FIT_WINDOW = (0.25e-3, 1.25e-3)
HOLD_VECTORS = ["vd", "vcm", "imrd", "vout", "vinput", "vpin"]


def value_at(data, name, time):
    times = data.scale
    if not times[0] <= time <= times[-1]:
        raise MeasurementError(f"{data.path}: {time:g} s lies outside the run")
    return float(np.interp(time, times, data.vector(name)))


def average(data, name, start, stop):
    times = data.scale
    inside = (times >= start) & (times <= stop)
    if inside.sum() < 2:
        raise MeasurementError(f"{data.path}: fewer than two points between {start:g} and {stop:g} s")
    return float(np.trapezoid(data.vector(name)[inside], times[inside]) / (times[inside][-1] - times[inside][0]))


def extremes(data, name, start, stop):
    times = data.scale
    inside = (times >= start) & (times <= stop)
    if not inside.any():
        raise MeasurementError(f"{data.path}: no point between {start:g} and {stop:g} s")
    values = data.vector(name)[inside]
    return float(values.min()), float(values.max())


def settled_after(data, name, reference, release, band):
    """First time after release from which the vector stays within band of reference."""
    times = data.scale
    error = np.abs(data.vector(name) - reference)
    after = times >= release
    outside = np.flatnonzero(after & (error > band))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1:
        raise MeasurementError(f"{data.path}: still {error[-1] * 1e3:.3g} mV away at the end of the run")
    return float(times[last + 1] - release)


def run_times(folder):
    """Transient times from the rusage lines, one per transient.

    Each run follows a reset, so each circuit counts its own time.
    """
    text = (folder / "run.log").read_text(errors="replace")
    times = [float(match) for match in
             re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", text)]
    if len(times) != 3:
        sys.exit(f"error: expected 3 transient times in run.log, found {len(times)}")
    return times


def echoed(folder, key):
    value = log_values(folder, key)[None]
    if not math.isfinite(value):
        raise MeasurementError(f"run.log gives {key} as {value}")
    return value


def report_output(data, label, release, vod_awake, ac_gain_db):
    """Gain and baseline by the wake bench's fit, over its window after release."""
    window = (release + FIT_WINDOW[0], release + FIT_WINDOW[1])
    time, output = data.scale, data.vector("vout")
    fit_gain_db = gain_db(time, output, data.vector("vinput"), SINE_HZ, window=window)
    tone = fit_tone(time, output, SINE_HZ, window=window, drift=True)

    # The baseline is checked at both ends of the window, so a drift counts too.
    half_span = (window[1] - window[0]) / 2
    ends = (tone.offset - tone.drift * half_span, tone.offset + tone.drift * half_span)
    report(f"gain_{label}_db", fit_gain_db)
    report(f"gain_error_{label}_db", abs(fit_gain_db - ac_gain_db))
    report(f"baseline_error_{label}_mv", 1e3 * max(abs(end - vod_awake) for end in ends))
    report(f"baseline_drift_{label}_mv", 1e3 * tone.drift * 2 * half_span)


folder = run_folder()
try:
    vd_awake = echoed(folder, "settling_vd_awake")
    vd_code5 = echoed(folder, "settling_vd_code5")
    vcm_awake = echoed(folder, "settling_vcm_awake")
    vod_awake = echoed(folder, "settling_vod_awake")
    vcm_diode = echoed(folder, "settling_vcm_diode")
    ac_gain_db = echoed(folder, "settling_ac_gain_db")
    n_vt = (vd_code5 - vd_awake) / math.log(CODE_RATIO)
    if not 0.02 < n_vt < 0.08:
        raise MeasurementError(f"n Vt of {n_vt * 1e3:.3g} mV from codes 4 and 5 is not plausible")

    ac = read_wrdata(folder / "settling_ac.txt", vectors=["gain"], scale="frequency")
    magnitude_db = 20 * np.log10(np.abs(ac.vector("gain")))
    fhp_awake = edge_frequency(ac.scale, magnitude_db, magnitude_db.max() - 10 * math.log10(2),
                               "rising", decibels=True)

    times = run_times(folder)
    report("vd_awake_v", vd_awake)
    report("n_vt_mv", n_vt * 1e3)
    report("fhp_awake_hz", fhp_awake)
    report("vcm_awake_v", vcm_awake)
    report("vcm_diode_ua", vcm_diode * 1e6)
    report("vod_operating_point_mv", vod_awake * 1e3)
    report("ac_gain_db", ac_gain_db)

    for (label, sleep, sine), seconds in zip(HOLD_RUNS, times):
        data = read_wrdata(folder / f"settling_{label}.txt", vectors=HOLD_VECTORS, scale="time")
        release = TPD + sleep

        # VCM through the sleep
        least, greatest = extremes(data, "vcm", TPD, release)
        report(f"vcm_error_entry_{label}_mv", (value_at(data, "vcm", TPD - 1e-6) - vcm_awake) * 1e3)
        report(f"vcm_error_least_{label}_mv", (least - vcm_awake) * 1e3)
        report(f"vcm_error_greatest_{label}_mv", (greatest - vcm_awake) * 1e3)
        report(f"vcm_error_release_{label}_mv", (value_at(data, "vcm", release - 1e-6) - vcm_awake) * 1e3)
        report(f"ibias_pin_{label}_v", average(data, "vpin", TPD + 0.1 * sleep, release - 1e-6))

        # VCM - VPR after release
        vd_entry = value_at(data, "vd", TPD - 1e-6)
        vd_release = value_at(data, "vd", release - 1e-6)
        vd_1ms = value_at(data, "vd", release + 1e-3)
        report(f"vd_entry_{label}_v", vd_entry)
        report(f"vd_release_{label}_v", vd_release)
        report(f"vd_1ms_{label}_v", vd_1ms)
        for tag, delay in AFTER_RELEASE:
            report(f"error_{tag}_{label}_mv", (value_at(data, "vd", release + delay) - vd_awake) * 1e3)
        report(f"fhp_1ms_{label}_hz", fhp_awake * math.exp((vd_1ms - vd_awake) / n_vt))
        report(f"ihold_{label}_fa", average(data, "imrd", TPD + 0.1 * sleep, release - 1e-6) * 1e15)
        report(f"run_time_{label}_s", seconds)

        # Output after release, on the runs that carry the sine
        if sine:
            report_output(data, label, release, vod_awake, ac_gain_db)

    cold = read_wrdata(folder / "settling_cold.txt", vectors=["vd"], scale="time")
    report("vd_1ms_cold_v", value_at(cold, "vd", COLD_RELEASE + 1e-3))
    report("settling_cold_s", settled_after(cold, "vd", vd_awake, COLD_RELEASE, SETTLED_MV * 1e-3))
    report("run_time_cold_s", times[2])
except (MeasurementError, WrdataError) as error:
    sys.exit(f"error: {error}")
