# ------------------------------------------------------------------------------
# record_bench.py: 10 s neural record and the 50 mV electrode step
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from extract import Corner, extract, model_card  # noqa: E402
from model_bench import channel_pins, compile_model, electrode, model_codes  # noqa: E402
from pocna import MeasurementError, read_wrdata, settling_time  # noqa: E402
from pocna.neural import neural_signal  # noqa: E402

RECORD_S = 10.0
SAMPLE_RATE = 20e3
SEED = 7
STEP_V = 0.05
STEP_AT_S = 5.0
# The output is back when |OUTP - OUTN| stays under 0.1 V, several times the
# amplified LFP and spikes
RECOVERED_V = 0.1


def main() -> int:
    corner = Corner.from_environment()
    folder = corner.folder
    osdi = compile_model(folder)
    parameters, _ = extract(corner)
    _, code = model_codes(corner, osdi, parameters)
    card = model_card("channel", parameters, trim=code)

    # ---- 20 ms after the step, model and transistors on one source ----
    body = f"""
vin    vd    0     pwl(0 0 1m 0 1.001m {STEP_V:g})
einp   ep    0     vd 0 0.5
einn   en_   0     vd 0 -0.5
""" + channel_pins(corner, code) + f"""{electrode('t')}
{electrode('m')}
xdut   vdd 0 inpt innt outpt outnt ibias en fs trim0 trim1 trim2 trim3  pocna_channel
nch    inpm innm outpm outnm ens fss vdd 0  channel
{card}
.nodeset v(xdut.xgate.p)={{vdd - 0.6}}
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
save vd outpt outnt outpm outnm
tran 2u 21m
let transistors = v(outpt) - v(outnt)
let model = v(outpm) - v(outnm)
wrdata record_step.txt transistors model vd
.endc"""
    corner.run("record_step", body)
    step = read_wrdata(folder / "record_step.txt", vectors=["transistors", "model", "vd"])
    time = step.scale
    after = time >= 1e-3
    figures = {"trim_code": code}
    for name in ("transistors", "model"):
        output = step.vector(name)
        figures[f"{name}_step_peak_v"] = float(np.max(output[after]))
        figures[f"{name}_step_trough_v"] = float(np.min(output[after]))
        figures[f"{name}_after_20ms_v"] = float(np.interp(21e-3, time, output))
    grid = np.linspace(1e-3, 21e-3, 20001)
    difference = np.interp(grid, time, step.vector("model")) - np.interp(grid, time, step.vector("transistors"))
    late = grid >= 3e-3
    figures["step_rms_difference_mv"] = float(np.sqrt(np.mean(difference ** 2))) * 1e3
    figures["step_difference_after_2ms_mv"] = float(np.max(np.abs(difference[late]))) * 1e3

    # ---- 10 s record through the model ----
    signal_time, signal, spikes = neural_signal(RECORD_S, SAMPLE_RATE, SEED)
    np.savetxt(folder / "neural.txt", np.column_stack([signal_time, signal]), fmt="%.8e")
    body = f"""
asrc   %vd([vn 0])  neural
.model neural filesource (file="neural.txt" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
vstep  vd    vn    pwl(0 0 {STEP_AT_S:g} 0 {STEP_AT_S + 1e-6:g} {STEP_V:g})
einp   ep    0     vd 0 0.5
einn   en_   0     vd 0 -0.5
vdd    vdd   0     {{vdd}}
ven    en    0     {{vdd}}
vfs    fs    0     0
{electrode('')}
nch    inp inn outp outn en fs vdd 0  channel
{card}
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
save vd outp outn
tran 50u {RECORD_S:g} 0 50u
let output = v(outp) - v(outn)
wrdata record_model.txt output vd
.endc"""
    corner.run("record_model", body)
    record = read_wrdata(folder / "record_model.txt", vectors=["output", "vd"])
    output = record.vector("output")
    quiet = (record.scale > 2.0) & (record.scale < STEP_AT_S)
    figures["record_spikes"] = spikes.size
    figures["record_output_rms_mv"] = float(np.sqrt(np.mean(output[quiet] ** 2))) * 1e3
    figures["record_gain_db"] = 20 * math.log10(np.std(output[quiet]) / np.std(record.vector("vd")[quiet]))
    figures["record_step_peak_v"] = float(np.max(output[record.scale >= STEP_AT_S]))
    figures["record_step_trough_v"] = float(np.min(output[record.scale >= STEP_AT_S]))
    figures["record_recovery_ms"] = settling_time(record.scale, output, RECOVERED_V, 0.0,
                                                  start=STEP_AT_S) * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        sys.exit(f"error: {error}")
