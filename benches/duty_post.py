# ------------------------------------------------------------------------------
# duty_post.py: VCM - VPR over repeated sleep and wake cycles
# ------------------------------------------------------------------------------

import re
import sys

import numpy as np

from _run import report, run_folder
from pocna import MeasurementError, WrdataError, read_wrdata

CYCLES = 25
AFTER_RELEASE = 1e-3
BEFORE_EDGE = 1e-6
START_TOLERANCE = 0.1e-3
TIMING_TOLERANCE = 0.01


def value_at(data, name, time):
    times = data.scale
    if not times[0] <= time <= times[-1]:
        raise MeasurementError(f"{data.path}: {time:g} s lies outside the run")
    return float(np.interp(time, times, data.vector(name)))


def crossings(times, signal, level):
    """Rising and falling crossings of level, interpolated between points."""
    above = signal >= level
    changes = np.flatnonzero(above[1:] != above[:-1])
    rising, falling = [], []
    for index in changes:
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        time = float(times[index] + fraction * (times[index + 1] - times[index]))
        (rising if above[index + 1] else falling).append(time)
    return np.array(rising), np.array(falling)


def cycle_edges(data):
    """pd's rises and falls, checked for CYCLES whole cycles."""
    times = data.scale
    pd = data.vector("pd")
    rises, falls = crossings(times, pd, 0.5 * float(np.max(pd)))
    if rises.size != CYCLES or falls.size != CYCLES:
        raise MeasurementError(f"{data.path}: pd rises {rises.size} and falls {falls.size} times, "
                               f"not {CYCLES} each; the run may have stopped early")
    if np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise MeasurementError(f"{data.path}: pd's edges do not alternate")
    return rises, falls


def uniform(name, durations):
    if np.ptp(durations) > TIMING_TOLERANCE * np.mean(durations):
        raise MeasurementError(f"{name} times range from {durations.min() * 1e3:.4g} to "
                               f"{durations.max() * 1e3:.4g} ms")
    return float(np.mean(durations))


def check_sequencer(data, falls, ends):
    """Every release must raise en and then drop fs before pd rises again."""
    times = data.scale
    en_rises, _ = crossings(times, data.vector("en"), 0.5 * float(np.max(data.vector("en"))))
    _, fs_falls = crossings(times, data.vector("fs"), 0.5 * float(np.max(data.vector("fs"))))
    for cycle, (release, end) in enumerate(zip(falls, ends), start=1):
        en_rise = en_rises[(en_rises > release) & (en_rises < end)]
        fs_fall = fs_falls[(fs_falls > release) & (fs_falls < end)]
        if en_rise.size != 1 or fs_fall.size != 1 or fs_fall[0] < en_rise[0]:
            raise MeasurementError(f"cycle {cycle}: the sequencer did not raise en and then "
                                   f"drop fs after the release at {release * 1e3:.4g} ms")


def run_time(folder):
    path = folder / "run.log"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    times = re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)",
                       path.read_text(errors="replace"))
    if len(times) != 1:
        raise MeasurementError(f"{path}: expected 1 transient time, found {len(times)}")
    return float(times[0])


folder = run_folder()
try:
    data = read_wrdata(folder / "duty_tran.txt", vectors=["vd", "pd", "en", "fs"], scale="time")
    rises, falls = cycle_edges(data)
    ends = np.append(rises[1:], data.scale[-1])
    sleep = uniform("sleep", falls - rises)
    awake = uniform("awake", ends - falls)
    if awake <= AFTER_RELEASE:
        raise MeasurementError(f"the awake time of {awake * 1e3:.4g} ms leaves no point "
                               f"{AFTER_RELEASE * 1e3:g} ms after release")
    check_sequencer(data, falls, ends)

    # The transient starts from the awake operating point, which must hold
    # until pd first rises.
    vd_awake = float(data.vector("vd")[0])
    drift = value_at(data, "vd", rises[0] - BEFORE_EDGE) - vd_awake
    if abs(drift) > START_TOLERANCE:
        raise MeasurementError(f"VCM - VPR moved by {drift * 1e3:.3g} mV before pd first rose, "
                               "so the run did not start from the awake operating point")

    def error_mv(time):
        return (value_at(data, "vd", time) - vd_awake) * 1e3

    end_errors = np.array([error_mv(end - BEFORE_EDGE) for end in ends])
    worst = int(np.argmax(np.abs(end_errors)))
    seconds = run_time(folder)

    report("duty_error_mv", error_mv(falls[-1] + AFTER_RELEASE))
    report("first_error_mv", error_mv(falls[0] + AFTER_RELEASE))
    report("end_error_first_mv", end_errors[0])
    report("end_error_last_mv", end_errors[-1])
    report("end_error_worst_mv", end_errors[worst])
    report("end_error_worst_cycle", worst + 1)
    report("vd_awake_v", vd_awake)
    report("sleep_ms", sleep * 1e3)
    report("awake_ms", awake * 1e3)
    report("cycles", CYCLES)
    report("run_time_s", seconds)
except (MeasurementError, WrdataError) as error:
    sys.exit(f"error: {error}")
