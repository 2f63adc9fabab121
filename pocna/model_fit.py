# ------------------------------------------------------------------------------
# model_fit.py: parameter fits for the channel's Verilog-A model
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from ._arrays import finite_array, paired_arrays
from .errors import MeasurementError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CELSIUS = 273.15


# ---- Pseudo-resistor law -------------------------------------------------------
def _soft(x):
    x = np.asarray(x, dtype=float)
    return np.where(x > 0, x / 2 + np.log1p(np.exp(-np.abs(x) / 2)), np.log1p(np.exp(np.minimum(x, 0) / 2)))


def ekv(x):
    """ln^2(1 + e^(x/2)): e^x below pinch-off, x^2/4 above."""
    return _soft(x) ** 2


def ekv_slope(x):
    x = np.asarray(x, dtype=float)
    return _soft(x) / (1 + np.exp(-np.clip(x, -700, 700) / 2))


def pair_current(voltage, conductance: float, slope: float, pinch: float):
    """Current from the swept terminal into the one held at the well's potential.

    Written exactly as the model's pair_current with va = 0, so that a fit
    here is the model's own law.
    """
    u0 = -pinch / slope
    current0 = conductance * slope * ekv(u0) / ekv_slope(u0)
    return current0 * (ekv((np.asarray(voltage, dtype=float) - pinch) / slope) - ekv(u0)) / ekv(u0)


@dataclass(frozen=True)
class PairLaw:
    conductance: float
    slope: float
    pinch: float
    log_error: float


def fit_pair_law(voltage, current, conductance: float) -> PairLaw:
    """Slope and pinch-off of the pair's law from a DC sweep, G0 held.

    voltage is the swept terminal against the well (V), current the pair's
    current into the other terminal (A). Points within 5 mV of zero carry no
    information on the law and are left out.
    """
    voltage, current = paired_arrays("voltage", voltage, "current", current)
    conductance = float(conductance)
    if not conductance > 0:
        raise MeasurementError(f"pair conductance must be positive, not {conductance!r}")
    used = np.abs(voltage) > 5e-3
    if np.count_nonzero(used & (voltage < 0)) < 3 or np.count_nonzero(used & (voltage > 0)) < 3:
        raise MeasurementError("the sweep must reach both sides of zero with three points each")
    if np.any(np.sign(current[used]) != np.sign(voltage[used])):
        raise MeasurementError("the pair's current must follow the sign of its voltage")
    saturation = -float(np.min(current))
    start_slope = saturation / conductance

    def residual(parameters):
        slope, pinch = parameters
        model = pair_current(voltage[used], conductance, slope, pinch)
        return np.log(np.abs(model) + 1e-300) - np.log(np.abs(current[used]))

    fit = least_squares(residual, x0=[start_slope, 0.5], bounds=([1e-3, 0.0], [0.5, 5.0]))
    if not fit.success:
        raise MeasurementError(f"the pair law did not converge: {fit.message}")
    slope, pinch = (float(value) for value in fit.x)
    error = float(np.sqrt(np.mean(residual(fit.x) ** 2)))
    return PairLaw(conductance, slope, pinch, error)


# ---- Trim code ---------------------------------------------------------------------
@dataclass(frozen=True)
class CodeLine:
    zero: float
    step: float
    worst_error: float


def fit_code_line(codes, conductance) -> CodeLine:
    """G0 = zero + step * code by least squares; worst_error is relative."""
    codes, conductance = paired_arrays("codes", codes, "conductance", conductance)
    if codes.size < 2 or np.unique(codes).size < 2:
        raise MeasurementError("at least two distinct codes are needed")
    if np.any(conductance <= 0):
        raise MeasurementError("every conductance must be positive")
    step, zero = np.polyfit(codes, conductance, 1)
    if not zero > 0:
        raise MeasurementError(f"the fitted conductance at code 0 is {zero:.3g}, not positive")
    error = float(np.max(np.abs(zero + step * codes - conductance) / conductance))
    return CodeLine(float(zero), float(step), error)


# ---- Noise --------------------------------------------------------------------------
@dataclass(frozen=True)
class NoiseFit:
    white: float
    flicker: float
    exponent: float
    log_error: float

    def corner_hz(self) -> float:
        return (self.flicker / self.white) ** (1 / self.exponent)

    def power(self, frequency):
        return self.white + self.flicker / np.asarray(frequency, dtype=float) ** self.exponent


def fit_noise(frequency, density) -> NoiseFit:
    """S(f) = white + flicker / f^exponent, fitted to a voltage density in V/sqrt(Hz)."""
    frequency, density = paired_arrays("frequency", frequency, "density", density)
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise MeasurementError("frequency and density must be positive")
    if frequency.size < 4:
        raise MeasurementError("at least four points are needed")
    power = density ** 2

    # Start from the 1/f fit, weighted so that every point counts by its
    # relative error, then free the exponent on the log of the power.
    design = np.column_stack([np.ones_like(frequency), 1 / frequency]) / power[:, None]
    solution, *_ = np.linalg.lstsq(design, np.ones_like(frequency), rcond=None)
    floor = 1e-6 * float(np.min(power))
    white = max(float(solution[0]), floor)
    flicker = max(float(solution[1]), floor * float(np.min(frequency)))

    def residual(log_terms):
        log_white, log_flicker, exponent = log_terms
        model = np.exp(log_white) + np.exp(log_flicker) / frequency ** exponent
        return np.log(model / power)

    result = least_squares(residual, [math.log(white), math.log(flicker), 1.0],
                           bounds=([-np.inf, -np.inf, 0.2], [np.inf, np.inf, 2.0]))
    if not result.success:
        raise MeasurementError(f"the noise fit did not converge: {result.message}")
    log_white, log_flicker, exponent = result.x
    error = float(np.sqrt(np.mean(result.fun ** 2)))
    return NoiseFit(math.exp(log_white), math.exp(log_flicker), float(exponent), error)


def worst_density_error(frequency, density, reference_frequency, reference_density,
                        low: float, high: float) -> float:
    """Largest relative error of a noise density against a reference within [low, high]."""
    frequency, density = paired_arrays("frequency", frequency, "density", density)
    reference_frequency, reference_density = paired_arrays(
        "reference frequency", reference_frequency, "reference density", reference_density)
    if np.any(density <= 0) or np.any(reference_density <= 0):
        raise MeasurementError("noise densities must be positive")
    band = (reference_frequency >= low) & (reference_frequency <= high)
    if np.count_nonzero(band) < 2:
        raise MeasurementError(f"the reference has fewer than two points from {low:g} to {high:g} Hz")
    if frequency.min() > low or frequency.max() < high:
        raise MeasurementError(f"the density does not span {low:g} to {high:g} Hz")
    order = np.argsort(frequency)
    log_density = np.interp(np.log(reference_frequency[band]), np.log(frequency[order]),
                            np.log(density[order]))
    errors = np.exp(log_density) / reference_density[band] - 1
    return float(errors[np.argmax(np.abs(errors))])


# ---- Temperature laws ---------------------------------------------------------------
def power_exponent(value_a: float, value_b: float, celsius_a: float, celsius_b: float) -> float:
    """k of value ~ T^k between two temperatures."""
    if value_a <= 0 or value_b <= 0:
        raise MeasurementError("both values must be positive")
    if celsius_a == celsius_b:
        raise MeasurementError("the two temperatures must differ")
    return math.log(value_b / value_a) / math.log((celsius_b + CELSIUS) / (celsius_a + CELSIUS))


def activation_energy(value_a: float, value_b: float, celsius_a: float, celsius_b: float) -> float:
    """E (eV) of value ~ exp(-E/kT) between two temperatures."""
    if value_a <= 0 or value_b <= 0:
        raise MeasurementError("both values must be positive")
    if celsius_a == celsius_b:
        raise MeasurementError("the two temperatures must differ")
    inverse = 1 / (celsius_a + CELSIUS) - 1 / (celsius_b + CELSIUS)
    return BOLTZMANN / CHARGE * math.log(value_b / value_a) / inverse


# ---- Capacitance of the core's signal nets ------------------------------------------
SIGNAL_NETS = {"inp": ("in", "p"), "inn": ("in", "n"), "xp": ("x", "p"), "xn": ("x", "n"),
               "tp": ("t", "p"), "tn": ("t", "n"), "outp": ("out", "p"), "outn": ("out", "n")}
KINDS = ("in", "x", "t", "out")
_SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_value(text: str) -> float:
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnum]?)[a-z]*", text.strip().lower())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    number, scale = match.groups()
    return float(number) * (1e6 if scale == "meg" else _SPICE_SCALE[scale])


def core_capacitors(netlist_text: str, mim_value) -> list[tuple[str, str, float]]:
    """Capacitors between the core's nets: its C elements, and each MIM device.

    mim_value(width, length) gives a MIM device's capacitance at the corner.
    Only the subcircuit pocna_core and the capacitor array's subcircuit are
    read, whose port names are the core's net names. A MIM device counts only
    between signal nets and VCM, because the CMFB's capacitors on the outputs
    are in the OTA block's own load.
    """
    capacitors = []
    inside = False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside = lower.split()[1] in ("pocna_core", "pocna_caparray")
            continue
        if lower.startswith(".ends"):
            inside = False
            continue
        if not inside or not line or line.startswith("*"):
            continue
        words = lower.split()
        if words[0].startswith("c") and len(words) >= 4:
            capacitors.append((words[1], words[2], spice_value(words[3])))
        elif "sky130_fd_pr__cap_mim_m3_1" in words:
            # The CMFB's own capacitors belong to the OTA block's figures
            if not all(node in SIGNAL_NETS or node == "vcm" for node in words[1:3]):
                continue
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                width, length = spice_value(parameters["w"]), spice_value(parameters["l"])
            except KeyError:
                raise MeasurementError(f"MIM device without w and l: {line!r}") from None
            multiplier = spice_value(parameters.get("mf", "1")) * spice_value(parameters.get("m", "1"))
            capacitors.append((words[1], words[2], multiplier * mim_value(width, length)))
    if not capacitors:
        raise MeasurementError("no capacitor found in pocna_core or pocna_caparray")
    return capacitors


def capacitance_matrix(capacitors) -> dict[str, float]:
    """The model's capacitance parameters, the two sides averaged.

    Net kinds are in, x, t and out; a pair on one side is "a_b", across the
    sides "a_b_cross" (or "a_a" for a net and its twin), and a net to any other
    net "a_gnd".
    """
    totals: dict[str, float] = {}
    sides: dict[str, int] = {}
    for first, second, value in capacitors:
        a = SIGNAL_NETS.get(first.lower())
        b = SIGNAL_NETS.get(second.lower())
        if a is None and b is None:
            continue
        if a is None or b is None:
            kind = (a or b)[0]
            name = f"c_{kind}_gnd"
        else:
            if KINDS.index(a[0]) > KINDS.index(b[0]):
                a, b = b, a
            if a[0] == b[0]:
                if a[1] == b[1]:
                    continue
                name = f"c_{a[0]}_{b[0]}"
            elif a[1] == b[1]:
                name = f"c_{a[0]}_{b[0]}"
            else:
                name = f"c_{a[0]}_{b[0]}_cross"
        totals[name] = totals.get(name, 0.0) + value
    # Every pair but a net and its twin is counted once on each side
    matrix = {}
    for name, value in totals.items():
        twin = name.count("_") == 2 and name.split("_")[1] == name.split("_")[2]
        matrix[name] = value if twin else value / 2
    for name in ("c_in_x", "c_x_t", "c_t_out_cross", "c_t_gnd"):
        if matrix.get(name, 0.0) <= 0:
            raise MeasurementError(f"the core has no capacitance {name}")
    return matrix
