import math
from pathlib import Path

import numpy as np
import pytest

from nouqad import model
from nouqad.model import ModelError

CASES = Path(__file__).resolve().parent / "cases"

FREQUENCY = 2.2e9
OMEGA = 2 * math.pi * FREQUENCY


def sampled(periods=30, points=4000):
    return np.linspace(0, periods / FREQUENCY, points * periods // 10)


# fundamental and admittance

def test_fundamental_known_phasor():
    time = sampled()
    values = 0.3 * np.sin(OMEGA * time) - 0.1 * np.cos(OMEGA * time) + 0.05
    phasor = model.fundamental(time, values, FREQUENCY)
    assert phasor.real == pytest.approx(0.3, abs=1e-5)
    assert phasor.imag == pytest.approx(-0.1, abs=1e-5)


def test_fundamental_too_short_fails():
    time = np.linspace(0, 5 / FREQUENCY, 500)
    with pytest.raises(ModelError):
        model.fundamental(time, np.sin(OMEGA * time), FREQUENCY)


def test_admittance_of_a_capacitor_and_a_negative_conductance():
    time = sampled()
    drive = 0.7 * np.sin(OMEGA * time)
    conductance, capacitance = -2.5e-3, 1.7e-12
    current = conductance * drive + capacitance * 0.7 * OMEGA * np.cos(OMEGA * time)
    value = model.admittance(time, drive, current, FREQUENCY)
    assert value.real == pytest.approx(conductance, rel=1e-4)
    assert value.imag / OMEGA == pytest.approx(capacitance, rel=1e-4)


def test_admittance_of_an_inductor_is_negative():
    time = sampled()
    drive = np.sin(OMEGA * time)
    current = -np.cos(OMEGA * time) / (OMEGA * 3e-9)
    assert model.admittance(time, drive, current, FREQUENCY).imag < 0


def test_admittance_without_drive_fails():
    time = sampled()
    with pytest.raises(ModelError):
        model.admittance(time, np.zeros_like(time), np.sin(OMEGA * time), FREQUENCY)


# tank figures

def test_resonance_lossless_and_lossy():
    assert model.resonance(3e-9, 0, 1.7e-12) == pytest.approx(1 / (2 * math.pi * math.sqrt(3e-9 * 1.7e-12)))
    lossy = model.resonance(3e-9, 3.77, 1.7e-12)
    assert lossy < model.resonance(3e-9, 0, 1.7e-12)
    assert lossy == pytest.approx(math.sqrt(1 / (3e-9 * 1.7e-12) - (3.77 / 3e-9) ** 2) / (2 * math.pi))


def test_resonance_without_solution_fails():
    with pytest.raises(ModelError):
        model.resonance(3e-9, 1e3, 1.7e-12)


def test_inductor_conductance():
    # Q of 10 at the frequency: the parallel loss is r / (wL)^2 nearly
    inductance = 3e-9
    resistance = OMEGA * inductance / 10
    assert model.inductor_conductance(inductance, resistance, FREQUENCY) == pytest.approx(
        1 / (101 * resistance))


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_settled_amplitude_in_any_order(order):
    amplitudes = np.array([0.45, 0.7, 0.95])
    conductances = -3e-3 + 4e-3 * amplitudes ** 2
    amplitude, slope = model.settled_amplitude(amplitudes[order], conductances[order], 1e-3)
    assert amplitude == pytest.approx(math.sqrt(0.5), rel=1e-6)
    assert slope == pytest.approx(8e-3 * math.sqrt(0.5), rel=1e-6)


def test_settled_amplitude_without_crossing_fails():
    amplitudes = np.array([0.45, 0.7, 0.95])
    with pytest.raises(ModelError):
        model.settled_amplitude(amplitudes, -3e-3 + 0 * amplitudes, 1e-3)
    with pytest.raises(ModelError):
        model.settled_amplitude(amplitudes[:2], [-1e-3, 1e-3], 0)


def test_at_amplitude_interpolates():
    amplitudes = [0.45, 0.7, 0.95]
    values = [1.0 + 0.1 * a ** 2 for a in amplitudes]
    assert model.at_amplitude(amplitudes, values, 0.8) == pytest.approx(1.064)


def test_capacitance_fit_recovers_a_two_step_curve():
    truth = [1.68e-12, 1.5e-15, 0.09e-12, 1.24, 0.1, 0.68e-12, 1.57, 0.14]
    controls = np.round(np.arange(19) * 0.1, 2)
    curve = model.capacitance_curve(controls, truth)
    parameters, error = model.fit_capacitance(controls, curve)
    assert error < 1e-4
    assert model.capacitance_curve(1.5, parameters) == pytest.approx(model.capacitance_curve(1.5, truth),
                                                                     rel=1e-4)


def test_capacitance_grows_with_control():
    truth = [1.68e-12, 0, 0.09e-12, 1.24, 0.1, 0.68e-12, 1.57, 0.14]
    assert model.capacitance_curve(1.8, truth) > model.capacitance_curve(0.0, truth) + 0.6e-12


def test_coupling_strength_recovers_k_and_its_sign():
    k, amplitude = 2.4e-3, 0.7

    def capacitance(lag_deg):
        psi = math.radians(-lag_deg)
        return 1.7e-12 + k * amplitude ** 2 * math.sin(2 * psi) / (2 * OMEGA)

    assert model.coupling_strength(capacitance(100), capacitance(80), amplitude, FREQUENCY, 10) == \
        pytest.approx(k)
    assert model.coupling_strength(capacitance(80), capacitance(100), amplitude, FREQUENCY, 10) == \
        pytest.approx(-k)


def test_van_der_pol_recovers_a_and_b():
    a, b, k = 1.3e-3, 3.4e-3, 2.4e-3
    amplitudes = np.array([0.6, 0.7, 0.85, 0.9])
    conductances = -b + (0.75 * a - k / 2) * amplitudes ** 2
    assert model.van_der_pol(amplitudes, conductances, k) == pytest.approx((a, b))
    assert model.van_der_pol(amplitudes[::-1], conductances[::-1], k) == pytest.approx((a, b))


def test_van_der_pol_refuses_a_falling_conductance_or_one_amplitude():
    with pytest.raises(ModelError):
        model.van_der_pol([0.6, 0.9], [-1e-3, -2e-3], 2e-3)
    with pytest.raises(ModelError):
        model.van_der_pol([0.8, 0.8], [-1e-3, -1e-3], 2e-3)


def test_leeson_of_a_noiseless_core():
    temperature = 300.0
    conductance = 1 / 300
    density = 4 * model.BOLTZMANN * temperature * conductance
    value, factor = model.leeson(density, conductance, 1.0, 2e9, 10, 1e6, temperature)
    expected = 10 * math.log10(2 * model.BOLTZMANN * temperature / (conductance / 2) * (1 + 100 ** 2))
    assert factor == pytest.approx(1.0)
    assert value == pytest.approx(expected)
    assert value == pytest.approx(-133.0, abs=0.1)
    louder, _ = model.leeson(2 * density, conductance, 1.0, 2e9, 10, 1e6, temperature)
    larger, _ = model.leeson(density, conductance, 2.0, 2e9, 10, 1e6, temperature)
    assert louder - value == pytest.approx(3.01, abs=0.01)
    assert larger - value == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]])
def test_kvco_ratio_in_any_order(order):
    controls = np.array([0.3, 0.35, 0.4, 0.45])
    frequencies = np.array([2.230, 2.229, 2.226, 2.220])
    ratio, _ = model.kvco_ratio(controls[order], frequencies[order])
    assert ratio == pytest.approx(6.0)


def test_kvco_ratio_needs_slopes():
    with pytest.raises(ModelError):
        model.kvco_ratio([0.3, 0.35], [2.23, 2.22])
    with pytest.raises(ModelError):
        model.kvco_ratio([0.3, 0.35, 0.4], [2.23, 2.23, 2.22])


def test_worst_error_in_both_orders():
    circuit = {0.3: 2.0, 0.9: 2.0}
    assert model.worst_error_pct({0.3: 2.01, 0.9: 1.98}, circuit) == pytest.approx(1.0)
    assert model.worst_error_pct({0.3: 1.98, 0.9: 2.01}, circuit) == pytest.approx(1.0)


def test_worst_error_needs_the_same_controls():
    with pytest.raises(ModelError):
        model.worst_error_pct({0.3: 2.0}, {0.3: 2.0, 0.9: 2.0})
    with pytest.raises(ModelError):
        model.worst_error_pct({}, {})


# input files

def test_printed_reads_named_values(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("real(current) = 1.835923e-04\nimag(current) = 2.170668e-02\n")
    assert model.printed(path, ("imag(current)", "real(current)")) == [2.170668e-02, 1.835923e-04]


def test_printed_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(ModelError):
        model.printed(tmp_path / "none.txt", ("a",))
    path = tmp_path / "ac.txt"
    path.write_text("real(current) = 1.8e-04\n")
    with pytest.raises(ModelError):
        model.printed(path, ("real(current)", "imag(current)"))
    path.write_text("real(current) = 1.8e-0x4\n")
    with pytest.raises(ModelError):
        model.printed(path, ("real(current)",))
    path.write_text("real(current) = nan\n")
    with pytest.raises(ModelError):
        model.printed(path, ("real(current)",))


def test_inductor_instance_is_the_tank_inductor():
    assert model.inductor_instance() == "inductor l=1.5n f=2g"


def test_runner_needs_its_files_and_every_field(tmp_path):
    with pytest.raises(ModelError):
        model.Runner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    runner = model.Runner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    with pytest.raises(ModelError):
        runner.deck("model_drive.sp")


# the Verilog-A model itself

def test_model_runs_at_its_tank_resonance_in_quadrature(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    runner = model.Runner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    osdi = model.compile_model(tmp_path)
    curve = [1.7e-12, 0, 0.1e-12, 1.2, 0.1, 0.6e-12, 1.5, 0.1]
    parameters = {"l": 3e-9, "r_series": 3.77, "r_parallel": 5e3,
                  **model.model_curve(curve, model.model_steps()), "a": 2.9e-3, "b": 3.5e-3, "k": 1.2e-3}
    results = model.run_model(runner, osdi, parameters, (0.3, 1.5))
    for level, result in results.items():
        capacitance = model.capacitance_curve(level, model.curve_of(parameters))
        expected = model.resonance(3e-9, 3.77, capacitance) / 1e9
        assert result["freq_ghz"] == pytest.approx(expected, rel=3e-3)
        # the crossing level is the mean over a window of 20 ns, not of whole periods, which
        # leaves up to 0.1 degree on a symmetric model
        assert result["phase_error_deg"] < 0.2
    assert results[1.5]["freq_ghz"] < results[0.3]["freq_ghz"] * 0.9


def test_model_runs_with_a_third_step(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    runner = model.Runner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", jobs=2)
    osdi = model.compile_model(tmp_path)
    curve = [1.7e-12, 0, 0.1e-12, 1.2, 0.1, 0.3e-12, 1.4, 0.1, 0.3e-12, 1.6, 0.1]
    parameters = {"l": 3e-9, "r_series": 3.77, "r_parallel": 5e3,
                  **model.model_curve(curve, model.model_steps()), "a": 2.9e-3, "b": 3.5e-3, "k": 1.2e-3}
    try:
        results = model.run_model(runner, osdi, parameters, (0.3, 1.8))
    finally:
        runner.close()
    for level, result in results.items():
        expected = model.resonance(3e-9, 3.77, model.capacitance_curve(level, curve)) / 1e9
        assert result["freq_ghz"] == pytest.approx(expected, rel=3e-3)


def test_model_keeps_both_tanks_with_strong_coupling(tmp_path):
    # a lock as strong as the core's at ff_cold against little amplitude saturation: the fit
    # puts the saturation in a, and both tanks run in quadrature at equal amplitudes
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    runner = model.Runner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    osdi = model.compile_model(tmp_path)
    k = 1.55e-3
    amplitudes = np.array([0.6, 0.75, 0.9])
    a, b = model.van_der_pol(amplitudes, -3.1e-3 + 1.225e-3 * amplitudes ** 2, k)
    curve = [1.7e-12, 0, 0.1e-12, 1.2, 0.1, 0.6e-12, 1.5, 0.1]
    parameters = {"l": 3e-9, "r_series": 3.77, "r_parallel": 5e3,
                  **model.model_curve(curve, model.model_steps()), "a": a, "b": b, "k": k}
    results = model.run_model(runner, osdi, parameters, (0.0,))
    assert results[0.0]["amplitude_q"] == pytest.approx(results[0.0]["amplitude_i"], rel=1e-3)
    assert results[0.0]["phase_error_deg"] < 0.2


# C(vcont) with any number of steps

def test_capacitance_fit_recovers_a_three_step_curve():
    truth = [1.6e-12, 2e-15, 0.3e-12, 1.3, 0.08, 0.25e-12, 1.5, 0.08, 0.3e-12, 1.7, 0.1]
    controls = np.round(np.arange(19) * 0.1, 2)
    curve = model.capacitance_curve(controls, truth)
    parameters, error = model.fit_capacitance(controls[::-1], curve[::-1], 3)
    assert error < 1e-3
    edges = parameters[3::3]
    assert list(edges) == sorted(edges)
    fine = np.linspace(0, 1.8, 181)
    assert np.allclose(model.capacitance_curve(fine, parameters), model.capacitance_curve(fine, truth),
                       rtol=2e-3)


def test_capacitance_fit_needs_enough_points():
    with pytest.raises(ModelError):
        model.fit_capacitance([0.0, 0.5, 1.0, 1.5], [1e-12, 1.1e-12, 1.5e-12, 2e-12], 2)


def test_capacitance_curve_refuses_a_partial_step():
    with pytest.raises(ModelError):
        model.capacitance_curve(0.9, [1.6e-12, 0, 0.3e-12, 1.3])


def test_capacitance_slope_is_the_derivative():
    curve = [1.6e-12, 2e-15, 0.3e-12, 1.3, 0.08, 0.6e-12, 1.6, 0.12]
    for control in (0.3, 1.25, 1.5, 1.7):
        numeric = (model.capacitance_curve(control + 1e-6, curve)
                   - model.capacitance_curve(control - 1e-6, curve)) / 2e-6
        assert model.capacitance_slope(control, curve) == pytest.approx(numeric, rel=1e-6)
    # at an edge the step gives c / (4 w) on top of the slope
    assert model.capacitance_slope(1.3, [1.6e-12, 2e-15, 0.4e-12, 1.3, 0.1]) == pytest.approx(
        2e-15 + 1e-12)


def test_model_curve_pads_the_unused_steps_and_refuses_too_many():
    curve = [1.6e-12, 0, 0.3e-12, 1.3, 0.08, 0.6e-12, 1.6, 0.12]
    parameters = model.model_curve(curve, 3)
    assert parameters["c_3"] == 0
    assert model.curve_of(parameters)[:8] == curve
    assert model.capacitance_curve(1.8, model.curve_of(parameters)) == pytest.approx(
        model.capacitance_curve(1.8, curve))
    with pytest.raises(ModelError):
        model.model_curve(curve + [0.2e-12, 1.7, 0.1, 0.2e-12, 1.75, 0.1], 3)
    with pytest.raises(ModelError):
        model.curve_of({"c_min": 1e-12, "c_slope": 0, "c_1": 1e-13, "v_1": 1.2})


def test_model_steps_of_the_verilog_a(tmp_path):
    assert model.model_steps() == 4
    path = tmp_path / "gapped.va"
    path.write_text("parameter real c_1 = 0;\nparameter real c_3 = 0;\n")
    with pytest.raises(ModelError):
        model.model_steps(path)
    path.write_text("parameter real c_min = 0;\n")
    with pytest.raises(ModelError):
        model.model_steps(path)


# frequency noise

def test_resonance_slope_is_the_derivative():
    numeric = (model.resonance(3e-9, 3.77, 1.7e-12 + 1e-18) - model.resonance(3e-9, 3.77, 1.7e-12 - 1e-18)) / 2e-18
    assert model.resonance_slope(3e-9, 3.77, 1.7e-12) == pytest.approx(numeric, rel=1e-5)
    # lossless: df/dC = -f / (2 C)
    assert model.resonance_slope(3e-9, 0, 1.7e-12) == pytest.approx(
        -model.resonance(3e-9, 0, 1.7e-12) / (2 * 1.7e-12))


def test_fm_term_of_one_resistor_by_hand():
    # 2.9 kohm at 300 K behind 284 MHz/V: 6.93 nV/sqrt(Hz), 3.875 Hz^2/Hz, -117.13 dBc/Hz at 1 MHz
    density = 4 * model.BOLTZMANN * 300 * 2900
    frequency_density = model.fm_density([284e6], [density])
    assert frequency_density == pytest.approx(3.8752, rel=1e-4)
    assert model.fm_noise_dbc(frequency_density, 1e6) == pytest.approx(-117.127, abs=0.005)
    # twice the sensitivity is four times the density, a tenth of the offset 20 dB more
    assert model.fm_noise_dbc(model.fm_density([-568e6], [density]), 1e6) == pytest.approx(
        -117.127 + 6.021, abs=0.005)
    assert model.fm_noise_dbc(frequency_density, 1e5) == pytest.approx(-97.127, abs=0.005)


def test_fm_term_of_a_round_case():
    # 100 MHz/V on 10 nV/sqrt(Hz) is 1 Hz/sqrt(Hz) of frequency noise: 1 / (2 fm^2) at 1 MHz
    frequency_density = model.fm_density([100e6], [(10e-9) ** 2])
    assert frequency_density == pytest.approx(1.0)
    assert model.fm_noise_dbc(frequency_density, 1e6) == pytest.approx(-123.010, abs=0.001)
    assert model.fm_noise_dbc(model.fm_density([-100e6], [(20e-9) ** 2]), 1e6) == pytest.approx(
        -123.010 + 6.021, abs=0.001)


def test_fm_terms_of_two_nodes_add_in_power():
    assert model.fm_density([1e8, -2e8], [1e-16, 1e-16]) == pytest.approx(5.0)
    with pytest.raises(ModelError):
        model.fm_density([1e8], [1e-16, 1e-16])
    with pytest.raises(ModelError):
        model.fm_density([1e8], [-1e-16])
    with pytest.raises(ModelError):
        model.fm_noise_dbc(0.0, 1e6)


def test_power_sum_of_terms():
    assert model.power_sum_dbc(-110.0, -110.0) == pytest.approx(-106.99, abs=0.01)
    assert model.power_sum_dbc(-119.2, -112.2) == pytest.approx(-111.41, abs=0.01)
    with pytest.raises(ModelError):
        model.power_sum_dbc()


@pytest.mark.parametrize("values, control", [
    ({0.0: -118.0, 0.9: -116.5, 1.5: -111.2}, 1.5),
    ({0.0: -111.2, 0.9: -116.5, 1.5: -118.0}, 0.0),
    ({1.5: -118.0, 0.9: -110.9, 0.0: -111.2}, 0.9),
])
def test_worst_control_in_any_order(values, control):
    assert model.worst_control(values) == (control, values[control])


def test_worst_control_needs_finite_points():
    with pytest.raises(ModelError):
        model.worst_control({})
    with pytest.raises(ModelError):
        model.worst_control({0.0: -111.0, 0.15: float("nan")})


def test_gate_sensitivity_sign_and_share():
    # four gates up by 30 mV take 2 fF off the tank: f rises, each gate a quarter of it
    slope = -6.5e20
    value = model.gate_sensitivity(1.699e-12, 1.701e-12, 0.465, 0.435, slope, 4)
    assert value == pytest.approx(6.5e20 * 2e-15 / 0.03 / 4)
    assert value > 0
    assert model.gate_sensitivity(1.701e-12, 1.699e-12, 0.435, 0.465, slope, 4) == pytest.approx(value)
    with pytest.raises(ModelError):
        model.gate_sensitivity(1.699e-12, 1.701e-12, 0.45, 0.45, slope, 4)
    with pytest.raises(ModelError):
        model.gate_sensitivity(1.699e-12, 1.701e-12, 0.465, 0.435, slope, 0)


def test_sensitivities_split_kvco_over_the_channels():
    bank = model.Bank(channels=["vcont_i", "vcont_q"], groups={"vb_low": ["a", "b", "c", "d"]})
    parameters = {"l": 3e-9, "r_series": 0.0, **model.model_curve([1.7e-12, 0.2e-12, 0, 0.9, 0.1], 3)}
    runs = {(1.5, "vb_low"): (1.699e-12, 1.701e-12, 0.465, 0.435)}
    weights, kvco = model.sensitivities(parameters, bank, runs, 1.5)
    capacitance = 1.7e-12 + 0.3e-12
    slope = -model.resonance(3e-9, 0, capacitance) / (2 * capacitance)
    assert kvco == pytest.approx(slope * 0.2e-12)
    assert kvco < 0
    assert weights["vcont_i"] == pytest.approx(kvco / 2)
    assert weights["vcont_q"] == pytest.approx(kvco / 2)
    assert weights["c"] == pytest.approx(slope * -2e-15 / 0.03 / 4)


def test_read_fm_noise_scales_and_shares(tmp_path):
    bank = model.Bank(channels=[], groups={}, resistors={"x698": "feed", "x49": "gate", "x19": "ladder"})
    result = model.read_fm_noise(CASES / "fm_noise.txt", bank, 300.0)
    # the output is in MHz, so 1.5e-6 is 1.5 Hz/sqrt(Hz)
    assert result["density"] == pytest.approx(2.25)
    # 1.5e-6 / 5e-9 = 300 MHz/V from the control source, on 4 kT R of 1 kohm
    assert result["filter"] == pytest.approx(9e16 * 4 * model.BOLTZMANN * 300 * 1e3)
    assert result["filter"] == pytest.approx(1.4911, rel=1e-4)
    # a resistor's total once, not again with its thermal part
    assert result["shares"] == pytest.approx({"feed": 0.64, "gate": 0.09, "ladder": 0.16})


def test_read_fm_noise_missing_or_garbled_fails(tmp_path):
    bank = model.Bank(channels=[], groups={})
    with pytest.raises(ModelError):
        model.read_fm_noise(tmp_path / "none.txt", bank, 300.0)
    path = tmp_path / "noise.txt"
    path.write_text("onoise_spectrum = 1.5e-06\n")
    with pytest.raises(ModelError):
        model.read_fm_noise(path, bank, 300.0)
    path.write_text("onoise_spectrum = 1.5e-06\ninoise_spectrum = 0\n")
    with pytest.raises(ModelError):
        model.read_fm_noise(path, bank, 300.0)
    path.write_text("onoise_spectrum = 1.5e-06\ninoise_spectrum = 5e-09x\n")
    with pytest.raises(ModelError):
        model.read_fm_noise(path, bank, 300.0)


# the bank in the netlist

def test_bank_of_three_groups():
    bank = model.varactor_bank(CASES / "bank_three_groups.spice")
    assert bank.channels == ["vcont_i", "vcont_q"]
    assert list(bank.groups) == ["t1", "t2", "t3"]
    assert bank.groups["t2"] == ["xside_in.g2", "xside_ip.g2", "xside_qn.g2", "xside_qp.g2"]
    roles = bank.resistors
    assert roles["rfeed_i"] == roles["xrfeed_q"] == "feed"
    assert [roles[f"xl{index}"] for index in range(5)] == ["ladder"] * 5
    assert roles["xside_qp.xr3"] == "gate"
    assert "xrbias" not in roles


def test_bank_of_the_schematic_and_the_extraction():
    bank = model.varactor_bank(model.ROOT / "circuit" / "nouqad_core.spice")
    assert bank.channels == ["vcont_i", "vcont_q"]
    assert list(bank.groups) == ["vb_high", "vb_low"]
    assert bank.groups["vb_low"][0] == "xcore_i.xbank_n.gl"
    assert sum(role == "feed" for role in bank.resistors.values()) == 2


def test_simulated_bank_must_match_the_schematic():
    assert len(model.simulated_bank(model.SCHEMATIC).groups) == 2
    with pytest.raises(ModelError):
        model.simulated_bank(CASES / "bank_three_groups.spice")
    assert list(model.simulated_bank(CASES / "bank_three_groups.spice",
                                     CASES / "bank_three_groups.spice").groups) == ["t1", "t2", "t3"]


def test_bank_missing_or_garbled_fails(tmp_path):
    text = (CASES / "bank_three_groups.spice").read_text()
    with pytest.raises(ModelError):
        model.varactor_bank(tmp_path / "none.spice")
    cases = {
        "no_gate_resistor": text.replace("xr2 g2 t2 vss", "xr2 g9 t2 vss"),
        "two_gate_resistors": text.replace("xr2 g2 t2 vss", "xr2 g2 t2 vss sky130_fd_pr__res_high_po w=1 l=1\nxr9 g2 t3 vss"),
        "no_varactor": text.replace("xv1 vcont g1 vcont", "xv1 vcont g1 tank").replace(
            "xv2 vcont g2 vcont", "xv2 vcont g2 tank").replace("xv3 vcont g3 vcont", "xv3 vcont g3 tank"),
        "no_core": text.replace("nouqad_core", "other_core"),
        "no_ends": text.replace(".ends side", ""),
        "wrong_ports": text.replace("xside_qn q_n vcont_q t1 t2 t3 vdd vss side", "xside_qn q_n vcont_q t1 t2 vdd vss side"),
    }
    for name, garbled in cases.items():
        path = tmp_path / f"{name}.spice"
        path.write_text(garbled)
        with pytest.raises(ModelError):
            model.varactor_bank(path)
            pytest.fail(name)


# parallel runs

def test_chunks_keep_order_and_cover_everything():
    assert model.chunks(range(5), 3) == [[0, 1, 2], [3, 4]]
    assert model.chunks(range(7), 3) == [[0, 1, 2], [3, 4], [5, 6]]
    assert model.chunks(range(2), 4) == [[0, 1]]
    assert model.chunks(range(3), 1) == [[0], [1], [2]]
    with pytest.raises(ModelError):
        model.chunks(range(3), 0)


def test_default_jobs(monkeypatch):
    monkeypatch.setenv(model.JOBS_VARIABLE, "3")
    assert model.default_jobs() == 3
    monkeypatch.delenv(model.JOBS_VARIABLE)
    assert model.default_jobs() >= 1
    for value in ("two", "0", "1.5"):
        monkeypatch.setenv(model.JOBS_VARIABLE, value)
        with pytest.raises(ModelError):
            model.default_jobs()


def test_runner_returns_runs_in_order_and_stops_at_a_failure(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    runner = model.Runner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", jobs=2)
    good = "good\nv1 a 0 {value}\nr1 a 0 1k\n.control\nop\nprint v(a) > a.txt\n.endc\n.end\n"
    try:
        folders = runner.run_all([(f"good_{value}", good.format(value=value)) for value in (1, 2, 3)])
        assert [model.printed(folder / "a.txt", ("v(a)",))[0] for folder in folders] == [1, 2, 3]
        bad = "bad\n.include missing.spice\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
        with pytest.raises(ModelError):
            runner.run_all([("bad", bad), ("after", good.format(value=4))])
        with pytest.raises(ModelError):
            runner.run("later", good.format(value=5))
    finally:
        runner.close()


def test_window_mean_of_a_sine_on_an_offset():
    time = sampled()
    assert model.window_mean(time, 0.45 + 0.3 * np.sin(OMEGA * time), FREQUENCY) == pytest.approx(
        0.45, abs=1e-6)
