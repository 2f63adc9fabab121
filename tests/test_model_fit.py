# ------------------------------------------------------------------------------
# test_model_fit.py: model parameter fits and the neural test signal
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pocna import MeasurementError
from pocna.model_fit import (activation_energy, capacitance_matrix, core_capacitors, ekv,
                             fit_code_line, fit_noise, fit_pair_law, pair_current, power_exponent,
                             spice_value, worst_density_error)
from pocna.neural import neural_signal


# ---- Pair law ----
def test_ekv_limits():
    assert ekv(-20.0) == pytest.approx(math.exp(-20.0), rel=1e-6)
    assert ekv(60.0) == pytest.approx(60.0 ** 2 / 4, rel=0.01)


def test_pair_current_slope_is_conductance():
    delta = 1e-5
    slope = (pair_current(delta, 130e-15, 0.03, 0.4) - pair_current(-delta, 130e-15, 0.03, 0.4)) / (2 * delta)
    assert slope == pytest.approx(130e-15, rel=1e-4)


def test_pair_current_saturates_below_and_grows_above():
    low = pair_current(-0.5, 130e-15, 0.03, 0.4)
    assert low == pytest.approx(-130e-15 * 0.03, rel=0.01)
    assert pair_current(0.3, 130e-15, 0.03, 0.4) > 1e3 * abs(low)


def test_fit_pair_law_recovers_known_law():
    voltage = np.linspace(-0.7, 0.9, 161)
    current = pair_current(voltage, 50e-15, 0.028, 0.35)
    law = fit_pair_law(voltage, current, 50e-15)
    assert law.slope == pytest.approx(0.028, rel=1e-3)
    assert law.pinch == pytest.approx(0.35, rel=1e-3)
    assert law.log_error < 1e-3


def test_fit_pair_law_slope_of_twice_the_size_is_seen():
    voltage = np.linspace(-0.7, 0.9, 161)
    law = fit_pair_law(voltage, pair_current(voltage, 50e-15, 0.056, 0.35), 50e-15)
    assert law.slope == pytest.approx(0.056, rel=1e-3)


@pytest.mark.parametrize("voltage, current", [
    (np.linspace(0.01, 0.9, 50), np.linspace(1e-15, 1e-12, 50)),
    (np.linspace(-0.7, 0.9, 161), -pair_current(np.linspace(-0.7, 0.9, 161), 50e-15, 0.03, 0.35)),
    (np.array([-0.5, -0.2, -0.1, np.nan, 0.2, 0.5]), np.array([-1, -1, -1, 0, 1, 2]) * 1e-15),
])
def test_fit_pair_law_refuses_garbled_sweeps(voltage, current):
    with pytest.raises(MeasurementError):
        fit_pair_law(voltage, current, 50e-15)


# ---- Trim code ----
def test_code_line_known_answer_in_either_order():
    codes = np.arange(16)
    conductance = 20e-15 + 18e-15 * codes
    for order in (codes, codes[::-1]):
        line = fit_code_line(order, 20e-15 + 18e-15 * order)
        assert line.zero == pytest.approx(20e-15)
        assert line.step == pytest.approx(18e-15)
        assert line.worst_error < 1e-9
    bent = conductance * (1 + 0.1 * (codes == 0))
    assert fit_code_line(codes, bent).worst_error > 0.02


def test_code_line_refuses_bad_input():
    with pytest.raises(MeasurementError):
        fit_code_line([3, 3], [1e-15, 2e-15])
    with pytest.raises(MeasurementError):
        fit_code_line([0, 1, 2], [1e-15, -2e-15, 3e-15])
    with pytest.raises(MeasurementError):
        fit_code_line([0, 1], [1e-15])


# ---- Noise ----
def test_noise_fit_known_answer():
    frequency = np.geomspace(1, 1e4, 41)
    density = np.sqrt(4e-16 + 3e-13 / frequency)
    fit = fit_noise(frequency, density)
    assert fit.white == pytest.approx(4e-16, rel=1e-4)
    assert fit.flicker == pytest.approx(3e-13, rel=1e-4)
    assert fit.exponent == pytest.approx(1.0, abs=1e-4)
    assert fit.corner_hz() == pytest.approx(750, rel=1e-3)


def test_noise_fit_finds_the_flicker_exponent():
    # A slope of 0.88, as the OTA shows, which a 1/f fit misses mid-band by 10 %
    frequency = np.geomspace(1, 1e4, 41)
    power = 1.7e-16 + 1.9e-13 / frequency ** 0.88
    fit = fit_noise(frequency[::-1], np.sqrt(power[::-1]))
    assert fit.exponent == pytest.approx(0.88, abs=1e-3)
    assert fit.white == pytest.approx(1.7e-16, rel=1e-3)
    assert fit.power(300.0) == pytest.approx(1.7e-16 + 1.9e-13 / 300 ** 0.88, rel=1e-4)
    assert fit.log_error < 1e-4


def test_noise_fit_refuses_bad_input():
    frequency = np.geomspace(1, 1e4, 11)
    with pytest.raises(MeasurementError):
        fit_noise(frequency, -np.ones(11))
    with pytest.raises(MeasurementError):
        fit_noise(frequency[:3], np.ones(3))
    with pytest.raises(MeasurementError):
        fit_noise(frequency, np.full(11, np.nan))


def test_density_error_signed_worst_in_both_orders():
    frequency = np.geomspace(1, 1e5, 51)
    reference = np.sqrt(1e-16 + 1e-13 / frequency)
    model = reference * np.where((frequency > 200) & (frequency < 400), 0.9, 1.0)
    model = model * np.where(frequency > 5e4, 2.0, 1.0)
    # the factor of 2 lies outside the band, the 10 % dip inside it
    assert worst_density_error(frequency, model, frequency, reference, 10, 1e4) == pytest.approx(-0.1)
    assert worst_density_error(frequency[::-1], model[::-1], frequency, reference,
                               10, 1e4) == pytest.approx(-0.1)
    assert worst_density_error(frequency, reference, frequency, model, 10, 1e4) == pytest.approx(1 / 0.9 - 1)


def test_density_error_refuses_bad_input():
    frequency = np.geomspace(1, 1e4, 21)
    density = np.ones(21)
    with pytest.raises(MeasurementError):
        worst_density_error(frequency[8:], density[8:], frequency, density, 10, 1e4)
    with pytest.raises(MeasurementError):
        worst_density_error(frequency, -density, frequency, density, 10, 1e4)
    with pytest.raises(MeasurementError):
        worst_density_error(frequency, density, frequency, np.full(21, np.nan), 10, 1e4)
    with pytest.raises(MeasurementError):
        worst_density_error(frequency, density, frequency, density, 2e4, 3e4)


# ---- Temperature laws ----
def test_power_exponent_known_answer_both_orders():
    value_cold = 2.0
    value_hot = value_cold * ((70 + 273.15) / (27 + 273.15)) ** 1.5
    assert power_exponent(value_cold, value_hot, 27, 70) == pytest.approx(1.5)
    assert power_exponent(value_hot, value_cold, 70, 27) == pytest.approx(1.5)


def test_activation_energy_known_answer_both_orders():
    boltzmann_ev = 8.617333262e-5
    energy = 0.9
    law = lambda celsius: math.exp(-energy / (boltzmann_ev * (celsius + 273.15)))  # noqa: E731
    assert activation_energy(law(27), law(70), 27, 70) == pytest.approx(energy, rel=1e-6)
    assert activation_energy(law(70), law(27), 70, 27) == pytest.approx(energy, rel=1e-6)


def test_temperature_laws_refuse_bad_input():
    with pytest.raises(MeasurementError):
        power_exponent(1.0, 2.0, 27, 27)
    with pytest.raises(MeasurementError):
        activation_energy(0.0, 2.0, 27, 70)


# ---- Capacitance ----
NETLIST = """
.subckt pocna_core VDD VSS INP INN OUTP OUTN VCM VBP VBPC VBNC VPR FSB
X1 xp INP sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X2 xn INN sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X3 xp tp sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X4 xn tn sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X5 tp OUTN sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X6 tn OUTP sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X7 tp VCM sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X8 tn VCM sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X9 OUTP xcmfb_vcmfb sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C1 xp OUTN 0.2f
C2 xn OUTP 0.4f
C3 xp xn 1.5f
C4 OUTP VSS 3f
C5 OUTN VSS 1f
.ends
"""


def unit(width, length):
    return 2e-15 * width * length


def test_capacitance_matrix_known_answer():
    matrix = capacitance_matrix(core_capacitors(NETLIST, unit))
    assert matrix["c_in_x"] == pytest.approx(unit(6.92, 6.92))
    assert matrix["c_t_out_cross"] == pytest.approx(unit(6.92, 6.92))
    assert matrix["c_x_out_cross"] == pytest.approx(0.3e-15)
    assert matrix["c_x_x"] == pytest.approx(1.5e-15)
    assert matrix["c_out_gnd"] == pytest.approx(2e-15)
    assert "c_x_out" not in matrix


def test_capacitance_matrix_refuses_missing_or_garbled():
    with pytest.raises(MeasurementError):
        capacitance_matrix(core_capacitors(NETLIST.replace("X1 xp INP", "X1 xp VSS")
                                           .replace("X2 xn INN", "X2 xn VSS"), unit))
    with pytest.raises(MeasurementError):
        core_capacitors(NETLIST.replace("0.2f", "0.2q!"), unit)
    with pytest.raises(MeasurementError):
        core_capacitors(".subckt other A B\nC1 A B 1f\n.ends\n", unit)


def test_spice_value():
    assert spice_value("2.5f") == pytest.approx(2.5e-15)
    assert spice_value("1meg") == pytest.approx(1e6)
    assert spice_value("6.92") == pytest.approx(6.92)


# ---- Neural signal ----
def test_neural_signal_is_seeded_and_sized():
    time, signal, spikes = neural_signal(2.0, 20e3, seed=3)
    again = neural_signal(2.0, 20e3, seed=3)
    assert np.array_equal(signal, again[1])
    assert time.size == 40001
    assert np.max(np.abs(signal)) <= (100 + 3 * 80) * 1e-6
    assert 10 <= spikes.size <= 50
    other = neural_signal(2.0, 20e3, seed=4)[1]
    assert not np.array_equal(signal, other)


def test_neural_signal_spikes_only_have_the_set_peak():
    _, signal, spikes = neural_signal(1.0, 20e3, seed=5, lfp_uv=0.0, spike_uv=80.0, spike_rate=3.0)
    assert spikes.size > 0
    # Sampled every 50 us, a trough 0.12 ms wide is caught within 5 %
    assert np.min(signal) == pytest.approx(-80e-6, rel=0.05)
    assert np.min(signal) >= -80e-6 * (1 + 1e-9)


@pytest.mark.parametrize("arguments", [(-1.0, 20e3), (1.0, 1e3), (float("nan"), 20e3)])
def test_neural_signal_refuses_bad_input(arguments):
    with pytest.raises(MeasurementError):
        neural_signal(*arguments, seed=1)
