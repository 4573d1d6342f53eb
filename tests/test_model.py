import math

import numpy as np
import pytest

from nouqad import model
from nouqad.model import ModelError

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
        return 1.7e-12 + k * amplitude ** 2 * math.sin(2 * psi) / (4 * OMEGA)

    assert model.coupling_strength(capacitance(100), capacitance(80), amplitude, FREQUENCY, 10) == \
        pytest.approx(k)
    assert model.coupling_strength(capacitance(80), capacitance(100), amplitude, FREQUENCY, 10) == \
        pytest.approx(-k)


def test_van_der_pol_recovers_a_and_b():
    a, b, k = 1.3e-3, 3.4e-3, 2.4e-3
    amplitudes = np.array([0.6, 0.7, 0.85, 0.9])
    conductances = -b + (0.75 * a + k / 4) * amplitudes ** 2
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
    parameters = {"l": 3e-9, "r_series": 3.77, "r_parallel": 5e3, "c_min": 1.7e-12, "c_slope": 0,
                  "c_low": 0.1e-12, "v_low": 1.2, "w_low": 0.1, "c_high": 0.6e-12, "v_high": 1.5,
                  "w_high": 0.1, "a": 1.3e-3, "b": 3.5e-3, "k": 2.4e-3}
    results = model.run_model(runner, osdi, parameters, (0.3, 1.5))
    for level, result in results.items():
        capacitance = model.capacitance_curve(level, [parameters[name] for name in (
            "c_min", "c_slope", "c_low", "v_low", "w_low", "c_high", "v_high", "w_high")])
        expected = model.resonance(3e-9, 3.77, capacitance) / 1e9
        assert result["freq_ghz"] == pytest.approx(expected, rel=3e-3)
        # the crossing level is the mean over a window of 20 ns, not of whole periods, which
        # leaves up to 0.1 degree on a symmetric model
        assert result["phase_error_deg"] < 0.2
    assert results[1.5]["freq_ghz"] < results[0.3]["freq_ghz"] * 0.9
