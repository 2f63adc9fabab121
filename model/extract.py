# ------------------------------------------------------------------------------
# extract.py: model parameters from block simulations at one corner
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import pathlib
import subprocess

import numpy as np

from pocna import MeasurementError, read_wrdata
from pocna.model_fit import (activation_energy, capacitance_matrix, core_capacitors, fit_code_line,
                             fit_noise, fit_pair_law, power_exponent)

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
CODES = range(16)
# Delta for the small-signal conductances, small against the law's 25 mV slope
DELTA = 2e-3


class Corner:
    """The run's corner: header, netlist, supply and temperature, from signoff."""

    def __init__(self, folder, header, netlist, vdd: float, temp: float):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(header).read_text()
        self.netlist = pathlib.Path(netlist)
        self.vdd = vdd
        self.temp = temp
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                       os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_TEMP"]))
        except KeyError as missing:
            raise SystemExit(f"error: {missing} is not set, so there is no signoff run") from None

    def header_at(self, temp: float) -> str:
        lines = self.header.splitlines()
        # A header without .temp would run every block at ngspice's default
        if not any(line.lower().startswith(".temp") for line in lines):
            raise MeasurementError("the signoff header sets no .temp, so no block run has a temperature")
        return "\n".join(f".temp {temp:g}" if line.lower().startswith(".temp") else line
                         for line in lines)

    def run(self, name: str, body: str, temp: float | None = None) -> str:
        """Write NAME.sp with the header and the cells, run it, return its log."""
        deck = self.folder / f"{name}.sp"
        header = self.header_at(self.temp if temp is None else temp)
        deck.write_text(f"* {name}\n{header}\n.include {self.netlist}\n"
                        f"{body}\n.end\n")
        log = self.folder / f"{name}.log"
        with log.open("w") as stream:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream,
                                    stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
        text = log.read_text(errors="replace")
        if status.returncode != 0:
            raise MeasurementError(f"ngspice failed on {deck.name} (exit {status.returncode})")
        for line in text.splitlines():
            lower = line.lower()
            if lower.startswith("error") or "fatal" in lower or "no convergence" in lower:
                raise MeasurementError(f"ngspice: {line.strip()} in {deck.name}")
        return text


def echoed(log: str, key: str) -> dict:
    """Values of the lines 'key value' or 'key index value' in a log."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != key:
            continue
        try:
            if len(words) == 2:
                values[None] = float(words[1])
            elif len(words) == 3:
                values[int(words[1])] = float(words[2])
            else:
                raise ValueError
        except ValueError:
            raise MeasurementError(f"unreadable line {line!r}") from None
    if not values:
        raise MeasurementError(f"no '{key}' line in the log")
    return values


def trim_sources(vdd: float) -> str:
    return "\n".join(f"vt{bit} trim{bit} 0 0" for bit in range(4))


def trim_alter(code: int, vdd: float) -> str:
    return "\n".join(f"alter vt{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(4))


# ---- Bias and gate bias -----------------------------------------------------------
def bias_block(corner: Corner, temp: float) -> dict:
    """VCM and VPR at every code: pocna_bias and pocna_gatebias, awake."""
    alters = "\n".join(f"{trim_alter(code, corner.vdd)}\nop\nlet vcm_now = v(vcm)\nlet vpr_now = v(vpr)\n"
                       f"echo \"bias_vcm {code} $&vcm_now\"\necho \"bias_vpr {code} $&vpr_now\""
                       for code in CODES)
    body = f"""
vdd    vdd   0     {{vdd}}
vhost  host  0     {{vdd}}
ihost  host  ibias 1u
veni   eni   0     {{vdd}}
venb   enb   0     0
vfsi   fsi   0     0
{trim_sources(corner.vdd)}
xbias  vdd 0 ibias eni enb vcm vbp vbpc vbnc igb  pocna_bias
xgate  vdd 0 igb vcm vpr enb fsi trim0 trim1 trim2 trim3  pocna_gatebias
.nodeset v(xgate.p)={{vdd - 0.6}}
.control
{alters}
.endc"""
    log = corner.run(f"block_bias_{temp:g}", body, temp)
    return {"vcm": echoed(log, "bias_vcm"), "vpr": echoed(log, "bias_vpr")}


# ---- Pseudo-resistor pair ------------------------------------------------------------
PAIR = """
va     a   0  {vcm:.9g}
vb     b   0  {vcm:.9g}
vg     g   0  {vpr:.9g}
vw     w   0  {vcm:.9g}
vfsb   fsb 0  {{vdd}}
xpair  a b g fsb w  pocna_pseudores
"""


# The driver with the four switch gates and the 71 fF of FSB's wire in the
# drawn core. EN rises at 2 us with FS high, and the kick follows within 1.5 us.
GATE = """
vdd    vdd  0  {{vdd}}
vfs    fs   0  {{vdd}}
ven    en   0  pwl(0 0 2u 0 2.01u {{vdd}})
vw     w    0  {vcm:.9g}
xdrive vdd 0 fs en fsb  pocna_fsgate
xload1 w w w fsb w  pocna_pseudores
xload2 w w w fsb w  pocna_pseudores
xload3 w w w fsb w  pocna_pseudores
xload4 w w w fsb w  pocna_pseudores
cwire  fsb  0  71f
"""


def switch_gate_level(corner: Corner, temp: float, vcm: float) -> float:
    """FSB once pocna_fsgate has kicked it below VSS to close the switches."""
    body = GATE.format(vcm=vcm) + """
.control
tran 10n 12u 0 20n uic
meas tran level find v(fsb) at=11.9u
echo "gate_level $&level"
.endc"""
    level = echoed(corner.run(f"block_gate_{temp:g}", body, temp), "gate_level")[None]
    if level > 0:
        raise MeasurementError(f"FSB is at {level:g} V after the kick, not below VSS")
    return level


def pair_conductance(corner: Corner, temp: float, vcm: float, vpr: dict) -> dict:
    """G0 of one pair at VCM, at the VPR of every code, and the junction and switch on X.

    The junction is read from the two drains on A at zero bias, because its
    current at 0 C (about 1e-20 A) is below what an operating point resolves.
    """
    closed = switch_gate_level(corner, temp, vcm)
    steps = []
    for code in CODES:
        steps.append(f"alter vg dc = {vpr[code]:.9g}\n"
                     f"alter vb dc = {vcm + DELTA:.9g}\nop\nlet iplus = i(va)\necho \"pair_iplus {code} $&iplus\"\n"
                     f"alter vb dc = {vcm - DELTA:.9g}\nop\nlet iminus = i(va)\necho \"pair_iminus {code} $&iminus\"")
    body = PAIR.format(vcm=vcm, vpr=vpr[0]) + f"""
.control
{chr(10).join(steps)}
alter va dc = {vcm:.9g}
alter vb dc = {vcm:.9g}
op
let gj = @m.xpair.xma.msky130_fd_pr__pfet_g5v0d10v5[gbd] + @m.xpair.xms.msky130_fd_pr__pfet_g5v0d10v5[gbd]
echo "pair_junction $&gj"
alter va dc = {vcm + 5e-3:.9g}
alter vfsb dc = {closed:.9g}
op
let gs = -i(va) / 5e-3
echo "pair_switch $&gs"
.endc"""
    log = corner.run(f"block_pair_{temp:g}", body, temp)
    plus, minus = echoed(log, "pair_iplus"), echoed(log, "pair_iminus")
    g0 = {code: (plus[code] - minus[code]) / (2 * DELTA) for code in CODES}
    return {"g0": g0, "junction": echoed(log, "pair_junction")[None],
            "switch": echoed(log, "pair_switch")[None]}


def pair_sweep(corner: Corner, vcm: float, vpr: float) -> tuple[np.ndarray, np.ndarray]:
    """The pair's current into X against OUT - VCM, X held at VCM."""
    body = PAIR.format(vcm=vcm, vpr=vpr) + f"""
.control
set wr_singlescale
set wr_vecnames
dc vb 0 {corner.vdd:g} 0.01
let ipair = i(va)
wrdata pair_law.txt ipair
.endc"""
    corner.run("block_pair_law", body)
    law = read_wrdata(corner.folder / "pair_law.txt", vectors=["ipair"])
    return law.scale - vcm, law.vector("ipair")


# ---- OTA and CMFB ---------------------------------------------------------------------
LOAD = "sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47"
FRONT = """
vdd    vdd   0     {vdd}
vhost  host  0     {vdd}
ihost  host  ibias 1u
veni   eni   0     {vdd}
venb   enb   0     0
vfsi   fsi   0     0
vt0    trim0 0     0
vt1    trim1 0     0
vt2    trim2 0     {vdd}
vt3    trim3 0     0
xbias  vdd 0 ibias eni enb vcm vbp vbpc vbnc igb  pocna_bias
xgate  vdd 0 igb vcm vpr enb fsi trim0 trim1 trim2 trim3  pocna_gatebias
.nodeset v(xgate.p)={vdd - 0.6}
"""

# The OTA and CMFB with the differential input vd about VCM
DRIVEN = """
emid   mid   0     vcm 0 1
epos   xp    mid   vd 0 0.5
eneg   xn    mid   vd 0 -0.5
xota   vdd 0 xp xn outp outn vbp vbpc vbnc vcmfb  pocna_ota
xcmfb  vdd 0 outp outn vcm vbp vcmfb  pocna_cmfb
"""


def ota_block(corner: Corner) -> dict:
    """gm, current limit, swing, gain, output and input capacitance, and noise."""
    # Outputs held at VCM, then free, against the differential input
    body = FRONT + DRIVEN + f"""
vd     vd    0     0
eop    outp  0     vcm 0 1
eon    outn  0     vcm 0 1
.control
set wr_singlescale
set wr_vecnames
dc vd -0.15 0.15 0.001
let iside = i(eop)
wrdata ota_dc.txt iside
.endc"""
    corner.run("block_ota_dc", body)
    data = read_wrdata(corner.folder / "ota_dc.txt", vectors=["iside"])
    vid, iside = data.scale, data.vector("iside")
    centre = np.abs(vid) <= 2e-3
    gm = 2 * float(np.polyfit(vid[centre], iside[centre], 1)[0])
    if not gm > 0:
        raise MeasurementError(f"the OTA's XP drives OUTN up, not down (gm {gm:.3g} S)")
    isat = float(np.mean([np.max(iside), -np.min(iside)]))

    # Open loop with DC feedback through 1 GH, loads of one and two 2 pF units
    body = FRONT + f"""
vd     vd    0     0 ac 1
emid   mid   0     vcm 0 1
eip    sp    mid   vd 0 0.5
ein    sn    mid   vd 0 -0.5
.subckt open_loop VDD XP XN OUTP OUTN VBP VBPC VBNC VCM SP SN
xota   VDD 0 XP XN OUTP OUTN VBP VBPC VBNC VCMFB  pocna_ota
xcmfb  VDD 0 OUTP OUTN VCM VBP VCMFB  pocna_cmfb
lfp    OUTN  XP  1e9
lfn    OUTP  XN  1e9
cip    SP    XP  1
cin    SN    XN  1
.ends
x1     vdd xp1 xn1 op1 on1 vbp vbpc vbnc vcm sp sn  open_loop
xl1p   op1 0 {LOAD}
xl1n   on1 0 {LOAD}
x2     vdd xp2 xn2 op2 on2 vbp vbpc vbnc vcm sp sn  open_loop
xl2p   op2 0 {LOAD}
xl2n   on2 0 {LOAD}
xl3p   op2 0 {LOAD}
xl3n   on2 0 {LOAD}
xmim   m   0 {LOAD}
vm     m   0 0 ac 1
.control
set wr_singlescale
set wr_vecnames
op
let vout = v(op1)
echo "ota_vout $&vout"
ac dec 20 0.1 1meg
let a1 = (v(op1) - v(on1)) / (v(xp1) - v(xn1))
let a2 = (v(op2) - v(on2)) / (v(xp2) - v(xn2))
let vx = v(xp1)
let ix = i(eip)
let cload = imag(-i(vm)) / (2 * pi * frequency)
wrdata ota_ac.txt a1 a2 vx ix cload
noise v(op1, on1) vd dec 10 0.1 100k
setplot noise1
wrdata ota_noise.txt inoise_spectrum
.endc"""
    corner.run("block_ota_ac", body)
    ac = read_wrdata(corner.folder / "ota_ac.txt", vectors=["a1", "a2", "vx", "ix", "cload"])
    frequency = ac.scale
    a1, a2 = ac.vector("a1"), ac.vector("a2")
    gain0 = float(np.abs(a1[int(np.argmin(np.abs(frequency - 1.0)))]))
    probe = int(np.argmin(np.abs(frequency - 1e5)))
    omega = 2 * math.pi * frequency[probe]
    load = float(np.real(ac.vector("cload")[probe]))
    # |A| = gm / (w (C + c_out)) above the dominant pole
    c_one = gm / (omega * abs(a1[probe]))
    c_two = gm / (omega * abs(a2[probe]))
    gm_ac = omega * load / (1 / abs(a2[probe]) - 1 / abs(a1[probe]))
    c_out = c_one - load
    index = int(np.argmin(np.abs(frequency - 1e4)))
    c_in = float(np.abs(np.imag(ac.vector("ix")[index] / ac.vector("vx")[index]))
                 / (2 * math.pi * frequency[index])) / 2
    noise = read_wrdata(corner.folder / "ota_noise.txt", vectors=["inoise_spectrum"])
    band = (noise.scale >= 1) & (noise.scale <= 1e4)
    fit = fit_noise(noise.scale[band], np.real(noise.vector("inoise_spectrum"))[band])

    # Swing: the outputs free, the input overdriven both ways
    body = FRONT + DRIVEN + """
vd     vd    0     0.15
.control
op
let high = v(outp)
echo "ota_swing_high $&high"
alter vd dc = -0.15
op
let low = v(outp)
echo "ota_swing_low $&low"
.endc"""
    log = corner.run("block_ota_swing", body)
    swing_high, swing_low = echoed(log, "ota_swing_high")[None], echoed(log, "ota_swing_low")[None]
    return {"gm": gm, "gm_ac": gm_ac, "isat": isat, "ro": gain0 / gm, "gain0": gain0,
            "c_ota_out": c_out, "c_two_check": c_two - 2 * load, "c_ota_in": c_in,
            "v_high": swing_high, "v_low": swing_low, "noise": fit,
            "load": load}


def supply_block(corner: Corner) -> dict:
    """Supply current of the bias, gate bias, OTA and CMFB, awake and in power-down."""
    body = FRONT.replace("veni   eni   0     {vdd}", "veni   eni   0     pwl(0 {vdd} 100u {vdd} 101u 0)") \
                .replace("venb   enb   0     0", "venb   enb   0     pwl(0 0 100u 0 101u {vdd})") \
                .replace("vfsi   fsi   0     0", "vfsi   fsi   0     pwl(0 0 100u 0 101u {vdd})") + """
xota   vdd 0 vcm vcm outp outn vbp vbpc vbnc vcmfb  pocna_ota
xcmfb  vdd 0 outp outn vcm vbp vcmfb  pocna_cmfb
eop    outp  0     vcm 0 1
eon    outn  0     vcm 0 1
.control
tran 1u 2m
meas tran idd_on avg i(vdd) from=80u to=99u
meas tran idd_off avg i(vdd) from=1.8m to=2m
echo "supply_on $&idd_on"
echo "supply_off $&idd_off"
.endc"""
    log = corner.run("block_supply", body)
    return {"idd_on": -echoed(log, "supply_on")[None], "idd_off": -echoed(log, "supply_off")[None]}


def mim_block(corner: Corner, sizes) -> dict:
    """Capacitance of each MIM size at the corner, one device each."""
    lines, prints = [], []
    for index, (width, length) in enumerate(sizes):
        lines.append(f"v{index} n{index} 0 dc 0 ac 1\n"
                     f"x{index} n{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}")
        prints.append(f"let c{index} = imag(-i(v{index})) / (2 * pi * 1k)\necho \"mim_c {index} $&c{index}\"")
    body = "\n".join(lines) + "\n.control\nac lin 1 1k 1k\n" + "\n".join(prints) + "\n.endc"
    values = echoed(corner.run("block_mim", body), "mim_c")
    return {size: values[index] for index, size in enumerate(sizes)}


# ---- All blocks ---------------------------------------------------------------------
def second_temperature(temp: float) -> float:
    return temp + 20 if temp < 35 else temp - 20


def extract(corner: Corner) -> tuple[dict, dict]:
    """Model parameters and the figures behind them, at the corner."""
    # Capacitance matrix from the core's netlist, MIM sizes simulated
    text = corner.netlist.read_text(errors="replace")
    sizes = set()
    core_capacitors(text, lambda width, length: sizes.add((width, length)) or 1.0)
    table = mim_block(corner, sorted(sizes))
    capacitance = capacitance_matrix(core_capacitors(text, lambda width, length: table[(width, length)]))

    bias = bias_block(corner, corner.temp)
    vcm = bias["vcm"][4]
    pair = pair_conductance(corner, corner.temp, vcm, bias["vpr"])
    line = fit_code_line(list(CODES), [pair["g0"][code] for code in CODES])

    # The law is taken at the code whose ideal fHP, G0 over the feedback
    # capacitance, is nearest 1 Hz. The bench finds the model's code again.
    c_t = capacitance["c_t_gnd"] + capacitance["c_x_t"] + capacitance["c_t_out_cross"]
    feedback = capacitance["c_x_t"] * capacitance["c_t_out_cross"] / c_t
    code = min(CODES, key=lambda each: abs(math.log10(pair["g0"][each] / (2 * math.pi * feedback))))
    law = fit_pair_law(*pair_sweep(corner, vcm, bias["vpr"][code]), pair["g0"][code])

    other = second_temperature(corner.temp)
    bias_other = bias_block(corner, other)
    pair_other = pair_conductance(corner, other, bias_other["vcm"][4], bias_other["vpr"])

    ota = ota_block(corner)
    supply = supply_block(corner)

    parameters = dict(capacitance)
    parameters.update({
        "gm": ota["gm"], "isat": ota["isat"], "ro": ota["ro"], "c_ota_in": ota["c_ota_in"],
        "c_ota_out": max(ota["c_ota_out"], 0.0), "g_cmfb": ota["gm"], "vcm": vcm,
        "v_low": ota["v_low"], "v_high": ota["v_high"],
        "sv_white": ota["noise"].white, "sv_flicker": ota["noise"].flicker,
        "sv_exponent": ota["noise"].exponent,
        "g_pr_zero": line.zero, "g_pr_step": line.step, "v_slope": law.slope, "v_pinch": law.pinch,
        "g_pr_texp": power_exponent(pair["g0"][code], pair_other["g0"][code], corner.temp, other),
        "g_junction": pair["junction"],
        "e_junction": activation_energy(pair["junction"], pair_other["junction"], corner.temp, other),
        "g_switch": pair["switch"], "t_ref": corner.temp,
        "idd_on": supply["idd_on"], "idd_off": supply["idd_off"],
    })
    figures = {
        "gm_dc_us": ota["gm"] * 1e6, "gm_ac_us": ota["gm_ac"] * 1e6, "ota_gain_db": 20 * math.log10(ota["gain0"]),
        "c_ota_out_ff": ota["c_ota_out"] * 1e15, "c_ota_out_two_loads_ff": ota["c_two_check"] * 1e15,
        "law_code": code, "code_line_error_pct": line.worst_error * 100, "pair_law_log_error": law.log_error,
        "ota_noise_corner_hz": ota["noise"].corner_hz(), "ota_noise_exponent": ota["noise"].exponent,
        "ota_noise_fit_log_error": ota["noise"].log_error,
    }
    return parameters, figures


def model_card(name: str, parameters: dict, **extra) -> str:
    values = {**parameters, **extra}
    body = "\n".join(f"+ {key} = {value:.9g}" for key, value in sorted(values.items()))
    return f".model {name} pocna_channel\n{body}\n"
