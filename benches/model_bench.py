# ------------------------------------------------------------------------------
# model_bench.py: Verilog-A model against the transistors at one corner
# ------------------------------------------------------------------------------

import math
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from extract import CODES, Corner, extract, model_card  # noqa: E402
from pocna import MeasurementError, edge_frequency, nearest, read_wrdata  # noqa: E402
from pocna.model_fit import worst_density_error  # noqa: E402

LOAD = "sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47"
ELECTRODES = """
vin    vd    0     dc 0 ac 1
einp   ep    0     vd 0 0.5
einn   en_   0     vd 0 -0.5
"""


def electrode(tag: str) -> str:
    """10 kOhm and 1 nF into each input, and the 2 pF sampling loads."""
    return f"""rep{tag}  ep  e1p{tag}  10k
cep{tag}  e1p{tag}  inp{tag}  1n
ren{tag}  en_  e1n{tag}  10k
cen{tag}  e1n{tag}  inn{tag}  1n
rdcp{tag}  inp{tag}  0  1e12
rdcn{tag}  inn{tag}  0  1e12
xclp{tag}  outp{tag}  0  {LOAD}
xcln{tag}  outn{tag}  0  {LOAD}
"""


def compile_model(folder: pathlib.Path) -> pathlib.Path:
    osdi = folder / "pocna_channel.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "pocna_channel.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise MeasurementError(f"openvaf failed: {result.stdout}{result.stderr}")
    return osdi


def corners_of(frequency, gain):
    """Gain at 1 kHz, fLP against it, and fHP against the band's peak."""
    magnitude = 20 * np.log10(np.abs(gain))
    gain_db = float(np.interp(3.0, np.log10(frequency), magnitude))
    upper = frequency >= 1e3
    flp = edge_frequency(frequency[upper], magnitude[upper], gain_db - 10 * math.log10(2),
                         "falling", decibels=True)
    peak = int(np.argmax(magnitude))
    fhp = edge_frequency(frequency[:peak + 1], magnitude[:peak + 1],
                         magnitude[peak] - 10 * math.log10(2), "rising", decibels=True)
    return gain_db, flp, fhp


def channel_pins(corner, code: int) -> str:
    """Supply, host bias and the awake channel's control pins at a trim code."""
    trims = "\n".join(f"vt{bit}  t{bit}s  0  {corner.vdd * ((code >> bit) & 1):g}\n"
                      f"rt{bit}  t{bit}s  trim{bit}  10k" for bit in range(4))
    return f"""
.include {ROOT / 'spice' / 'pocna_channel.spice'}
vdd    vdd   0     {{vdd}}
vhost  host  0     {{vdd}}
ihost  host  ibias 1u
ven    ens   0     {{vdd}}
rens   ens   en    10k
vfs    fss   0     0
rfss   fss   fs    10k
{trims}
"""


def integrated_noise(log: str, key: str) -> float:
    values = [line.split()[1] for line in log.splitlines() if line.startswith(key + " ")]
    if len(values) != 1:
        raise MeasurementError(f"expected one '{key}' line in the log")
    return float(values[0])


def model_codes(corner, osdi, parameters):
    """The model's gain, fLP and fHP at every code, and the code nearest 1 Hz."""
    folder = corner.folder
    cards, parts, saves = [], [], []
    for code in CODES:
        cards.append(model_card(f"channel{code}", parameters, trim=code))
        parts.append(electrode(str(code)) +
                     f"nch{code}  inp{code} inn{code} outp{code} outn{code} en fs vdd 0  channel{code}\n")
        saves.append(f"let gain{code} = v(outp{code}) - v(outn{code})")
    body = ELECTRODES + f"""
vdd    vdd   0     {{vdd}}
ven    en    0     {{vdd}}
vfs    fs    0     0
{''.join(parts)}
{''.join(cards)}
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
op
ac dec 40 0.01 10meg
{chr(10).join(saves)}
wrdata model_ac.txt {' '.join(f'gain{code}' for code in CODES)}
.endc"""
    corner.run("model_ac", body)
    data = read_wrdata(folder / "model_ac.txt", vectors=[f"gain{code}" for code in CODES])
    model = {code: corners_of(data.scale, data.vector(f"gain{code}")) for code in CODES}
    code = int(nearest({each: model[each][2] for each in CODES}, 1.0, log=True).key)

    return model, code


def main() -> int:
    corner = Corner.from_environment()
    folder = corner.folder
    osdi = compile_model(folder)
    parameters, figures = extract(corner)

    model, code = model_codes(corner, osdi, parameters)

    # ---- Model noise at the chosen code, with and without the pseudo-resistor
    # and junction terms that .noise leaves out of the transistors ----
    body = ELECTRODES + f"""
vdd    vdd   0     {{vdd}}
ven    en    0     {{vdd}}
vfs    fs    0     0
{electrode('a')}
{electrode('b')}
nchall  inpa inna outpa outna en fs vdd 0  channel_all
nchota  inpb innb outpb outnb en fs vdd 0  channel_ota
{model_card('channel_all', parameters, trim=code)}
{model_card('channel_ota', parameters, trim=code, pr_noise=0)}
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
op
noise v(outpa, outna) vin dec 20 1 10k
setplot noise1
wrdata model_noise.txt inoise_spectrum
setplot noise2
let total = inoise_total * 1e6
echo "model_noise_all $&total"
noise v(outpb, outnb) vin dec 20 1 10k
setplot noise3
wrdata model_noise_ota.txt inoise_spectrum
setplot noise4
let total = inoise_total * 1e6
echo "model_noise_ota $&total"
.endc"""
    log = corner.run("model_noise", body)
    noise_all = integrated_noise(log, "model_noise_all")
    noise_ota = integrated_noise(log, "model_noise_ota")

    # ---- Transistors at the same code ----
    body = ELECTRODES + channel_pins(corner, code) + f"""
{electrode('')}
xdut   vdd 0 inp inn outp outn ibias en fs trim0 trim1 trim2 trim3  pocna_channel
.nodeset v(xdut.xgate.p)={{vdd - 0.6}}
.control
set wr_singlescale
set wr_vecnames
op
ac dec 40 0.01 10meg
let gain = v(outp) - v(outn)
wrdata channel_ac.txt gain
noise v(outp, outn) vin dec 20 1 10k
setplot noise1
wrdata channel_noise.txt inoise_spectrum
setplot noise2
let total = inoise_total * 1e6
echo "channel_noise $&total"
.endc"""
    log = corner.run("channel", body)
    data = read_wrdata(folder / "channel_ac.txt", vectors=["gain"])
    gain_db, flp, fhp = corners_of(data.scale, data.vector("gain"))
    noise = integrated_noise(log, "channel_noise")

    # The OTA's share of the model against the transistors' .noise, point by
    # point over the band, where the integral alone hides a mid-band misfit
    model_density = read_wrdata(folder / "model_noise_ota.txt", vectors=["inoise_spectrum"])
    channel_density = read_wrdata(folder / "channel_noise.txt", vectors=["inoise_spectrum"])
    density_error = worst_density_error(
        model_density.scale, np.abs(model_density.vector("inoise_spectrum")),
        channel_density.scale, np.abs(channel_density.vector("inoise_spectrum")), 10.0, 1e4)

    model_gain_db, model_flp, model_fhp = model[code]
    print(f"gain_error_db = {abs(model_gain_db - gain_db):.6g}")
    results = {
        "transistor_gain_db": gain_db, "model_gain_db": model_gain_db,
        "transistor_flp_hz": flp, "model_flp_hz": model_flp,
        "trim_code": code, "transistor_fhp_hz": fhp, "model_fhp_hz": model_fhp,
        "model_fhp_code0_hz": model[0][2], "model_fhp_code15_hz": model[15][2],
        "transistor_noise_uvrms": noise, "model_noise_uvrms": noise_ota,
        "model_noise_estimated_uvrms": noise_all,
        "noise_density_error_pct": 100 * density_error,
    }
    results.update(figures)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    (folder / "model_card.spice").write_text(model_card("pocna_model", parameters, trim=code))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        sys.exit(f"error: {error}")
