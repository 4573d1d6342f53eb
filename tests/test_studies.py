"""Tests of the figures that the design studies compute from measured runs."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import bank_study
import coupling
import density
import even_mode
import floorplan
import kvco_stretch
import lock_sensitivity
import mismatch_spread
import run_deck


def run(phase, amplitude_i=0.80, amplitude_q=0.78):
    return {"phase_deg": phase, "sequence": 1 if phase > 0 else -1, "freq_ghz": 2.0,
            "phase_error_deg": abs(abs(phase) - 90.0),
            "amplitude_i": amplitude_i, "amplitude_q": amplitude_q}


def cells(text):
    return [cell.strip() for cell in text.strip("|").split("|")]


# Lock sensitivity

@pytest.mark.parametrize("nominal, offset", [(90.2, 86.2), (-89.8, 86.2), (90.2, -93.8), (-89.8, -93.8)])
def test_sensitivity_in_either_sequence(nominal, offset):
    # the offset pulls the phase of I over Q down by 4 degrees, over 2 fF
    row = cells(lock_sensitivity.row("tt", 0.9, run(nominal), run(offset)))
    assert lock_sensitivity.OFFSET_FF == 2.0
    assert float(row[4]) == pytest.approx(2.0, abs=0.01)
    assert float(row[3]) == pytest.approx(0.2, abs=0.01)


def test_sensitivity_split_sign():
    row = cells(lock_sensitivity.row("tt", 0.9, run(90.0), run(88.0, 0.70, 0.75)))
    assert float(row[6]) == pytest.approx(-0.05, abs=1e-3)


def test_sensitivity_failed_run_is_listed():
    row = lock_sensitivity.row("tt", 0.9, run(90.0), "phase drifts")
    assert "fails: phase drifts" in row


# Mismatch spread

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 2.0, 1.0], [2.0, 1.0, 3.0]])
def test_spread_in_any_order(values):
    (count, mean, sigma, worst), failed = mismatch_spread.summary(values)
    assert (count, mean, worst) == (3, pytest.approx(2.0), 3.0)
    assert sigma == pytest.approx(1.0)
    assert failed == []


def test_spread_keeps_failed_runs():
    figures, failed = mismatch_spread.summary([1.5, "phase drifts", 0.5])
    assert figures[0] == 2 and figures[3] == 1.5
    assert failed == [(2, "phase drifts")]


def test_spread_with_no_measured_run():
    figures, failed = mismatch_spread.summary(["dead pair", "dead pair"])
    assert figures is None and len(failed) == 2


# Current density

@pytest.mark.parametrize("peak, average, expected", [
    (2000.0, 400.0, "pass"),
    (2100.0, 400.0, "over (peak)"),
    (2000.0, 420.0, "over (average)"),
    (2100.0, 420.0, "over (peak, average)"),
])
def test_density_verdict_per_width(peak, average, expected):
    # 4 um of res_high_po: 500 uA/um peak and 100 uA/um average are 2000 and 400 uA
    row = {"type": "sky130_fd_pr__res_high_po", "w": 4.0, "peak_ua": peak, "average_ua": average}
    assert density.verdict(row) == expected


def test_density_unknown_resistor_fails():
    with pytest.raises(KeyError):
        density.verdict({"type": "nokit_res", "w": 1.0, "peak_ua": 1.0, "average_ua": 1.0})


# Circuit copies for the studies on the drawn core

def drawn_cells(folder):
    core = folder / "nouqad_core.spice"
    for cell in ("nouqad_core", "nouqad_buffer", "seq_detect", "seq_input"):
        (folder / f"{cell}.spice").write_text(f"* drawn {cell}\n")
    return core


def test_copy_circuit_swaps_the_drawn_cells(tmp_path):
    core = drawn_cells(tmp_path)
    circuit = run_deck.copy_circuit(tmp_path / "run", core)
    assert circuit == tmp_path / "run" / "circuit"
    assert (circuit / "nouqad_core.spice").read_text() == "* drawn nouqad_core\n"
    assert (circuit / "nouqad_buffer.spice").read_text() == "* drawn nouqad_buffer\n"
    assert (circuit / "seq_detect.spice").read_text() == "* drawn seq_detect\n* drawn seq_input\n"
    kept = run_deck.ROOT / "circuit" / "nouqad.spice"
    assert (circuit / "nouqad.spice").read_text() == kept.read_text()


def test_copy_circuit_missing_drawn_cell_fails(tmp_path):
    core = drawn_cells(tmp_path)
    (tmp_path / "seq_input.spice").unlink()
    with pytest.raises(FileNotFoundError, match="seq_input"):
        run_deck.copy_circuit(tmp_path / "run", core)


def test_copy_circuit_without_core_keeps_the_schematic(tmp_path):
    circuit = run_deck.copy_circuit(tmp_path)
    schematic = run_deck.ROOT / "circuit" / "nouqad_core.spice"
    assert (circuit / "nouqad_core.spice").read_text() == schematic.read_text()


def test_copy_circuit_missing_core_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_deck.copy_circuit(tmp_path, tmp_path / "absent.spice")


def test_on_circuit_moves_every_circuit_include(tmp_path):
    text = ".include circuit/nouqad.spice\n.include benches/harness.spice\n.include circuit/tail.spice\n"
    moved = run_deck.on_circuit(text, tmp_path)
    assert moved.splitlines() == [f".include {tmp_path}/nouqad.spice", ".include benches/harness.spice",
                                  f".include {tmp_path}/tail.spice"]


def test_study_corner_header():
    # fast transistors on the lowest supply, cold, with res and cap low; the listed corners stay
    header = "\n".join(run_deck.header(run_deck.corners()["ff_cold_1v7"], {"vcont": 1.3}))
    for line in ("parameters_fet_ff.spice", "parameters_res_low.spice", "parameters_cap_low.spice",
                 "res_low__cap_low.spice", ".temp 0", ".param vdd=1.7", ".param vcont=1.3"):
        assert line in header
    assert run_deck.corners()["ff_cold"]["vdd"] == 1.9
    with pytest.raises(KeyError):
        run_deck.corners()["nokit_corner"]


# Coupling network

def resonance(frequency, centre=4.0e9, height=30.0, q=10.0):
    detune = q * (frequency / centre - centre / frequency)
    return height / np.sqrt(1 + detune ** 2)


def write_curve(path, frequency, impedance):
    lines = ["frequency impedance_ohm phase_deg"]
    lines += [f"{f:.8e} {z:.8e} 0.0" for f, z in zip(frequency, impedance)]
    path.write_text("\n".join(lines) + "\n")


def test_coupling_peak_and_value(tmp_path):
    frequency = np.linspace(2.5e9, 5e9, 251)
    write_curve(tmp_path / "coupling_odd", frequency, resonance(frequency))
    read = coupling.read_curve(tmp_path / "coupling_odd")
    where, height = coupling.peak(read[0], read[1])
    assert where == pytest.approx(4.0e9, abs=10e6)
    assert height == pytest.approx(30.0, abs=0.01)
    # half a bandwidth off the centre the impedance is 1/sqrt(2) of the peak
    assert coupling.at(read[0], read[1], 4.0e9 * (1 + 0.05)) == pytest.approx(30 / np.sqrt(2), rel=0.03)


def test_coupling_peak_on_sweep_end_refused():
    frequency = np.linspace(2.5e9, 5e9, 251)
    with pytest.raises(coupling.CurveError, match="end"):
        coupling.peak(frequency, resonance(frequency, centre=6e9))


def test_coupling_outside_sweep_refused():
    frequency = np.linspace(2.5e9, 5e9, 251)
    with pytest.raises(coupling.CurveError, match="outside"):
        coupling.at(frequency, resonance(frequency), 5.2e9)


def test_coupling_missing_curve(tmp_path):
    with pytest.raises(coupling.CurveError, match="missing"):
        coupling.read_curve(tmp_path / "coupling_even")


def test_coupling_garbled_curve(tmp_path):
    (tmp_path / "coupling_odd").write_text("frequency impedance_ohm phase_deg\n2.5e9 1x0 0\n2.6e9 11 0\n2.7e9 12 0\n")
    with pytest.raises(coupling.CurveError, match="unreadable"):
        coupling.read_curve(tmp_path / "coupling_odd")
    (tmp_path / "coupling_odd").write_text("frequency impedance\n2.5e9 10\n")
    with pytest.raises(coupling.CurveError, match="header"):
        coupling.read_curve(tmp_path / "coupling_odd")


# Even-mode study

def result(corner, scale, t_ns, control=1.2, start="kick"):
    return (("top", None, corner, control, start, 1, {"coupling_scale": scale}), t_ns, "" if t_ns else "stuck")


@pytest.mark.parametrize("order", [1, -1])
def test_even_mode_slowest_in_either_order(order):
    runs = [result("tt", 1.0, 80.0), result("tt", 1.0, 150.0, 1.05), result("tt", 1.0, 60.0)][::order]
    assert even_mode.worst(runs)[1] == 150.0
    failed = [result("tt", 1.0, 150.0), result("tt", 1.0, None, 0.9)][::order]
    assert even_mode.worst(failed)[0][3] == 0.9


def test_even_mode_window_stops_at_the_first_failure():
    edges = [result("tt", 0.85, 90.0), result("tt", 0.9, None), result("tt", 1.1, 120.0),
             result("tt", 1.15, 250.0), result("ss_hot", 0.9, 70.0)]
    assert even_mode.window("tt", "kick", edges) == (1.0, 1.1)
    assert even_mode.window("ss_hot", "kick", edges) == (0.9, 1.0)


def test_even_mode_window_one_failed_control_fails_the_scale():
    edges = [result("tt", 0.9, 70.0, 0.9), result("tt", 0.9, 210.0, 1.2), result("tt", 1.1, 70.0)]
    assert even_mode.window("tt", "kick", edges) == (1.0, 1.1)


def test_even_mode_window_keeps_the_starts_apart():
    edges = [result("tt", 0.9, 70.0), result("tt", 0.9, None, start="ramp"),
             result("tt", 1.1, 250.0), result("tt", 1.1, 90.0, start="ramp")]
    assert even_mode.window("tt", "kick", edges) == (0.9, 1.0)
    assert even_mode.window("tt", "ramp", edges) == (1.0, 1.1)


def test_even_mode_coupling_value(tmp_path):
    assert even_mode.coupling_nh() > 0.2
    path = tmp_path / "inductor.spice"
    path.write_text("xlc_x x z inductor l=0.3n f=4g\nxlc_y y z inductor l=0.31n f=4g\n")
    with pytest.raises(ValueError, match="two equal"):
        even_mode.coupling_nh(path)
    path.write_text("* nothing\n")
    with pytest.raises(ValueError):
        even_mode.coupling_nh(path)


# Weakest lock of a lock-sensitivity record

HEADER = ["| Corner | vcont (V) | Frequency (GHz) | Phase error, nominal (deg) | Sensitivity (deg/fF) "
          "| Amplitude I / Q with offset (V) | Split (V) |", "|---|---|---|---|---|---|---|"]


def record(tmp_path, rows):
    path = tmp_path / "lock.md"
    path.write_text("\n".join(["Generated for a test.", ""] + HEADER + rows) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_weakest_control_in_either_order(tmp_path, order):
    rows = ["| tt | 0.90 | 2.1 | 0.1 | 0.40 | 0.8 / 0.8 | +0.000 |",
            "| tt | 1.05 | 2.1 | 0.1 | 0.90 | 0.8 / 0.8 | +0.000 |",
            "| ff_cold | 0.00 | 2.3 | 0.1 | 1.20 | 0.8 / 0.8 | +0.000 |",
            "| ff_cold | 1.65 | 2.0 | 0.1 | 0.30 | 0.8 / 0.8 | +0.000 |"][::order]
    weakest = mismatch_spread.weakest_controls(record(tmp_path, rows))
    assert weakest == {"tt": (1.05, 0.90), "ff_cold": (0.0, 1.20)}
    assert mismatch_spread.weakest_of_all(weakest) == {"ff_cold": (0.0, 1.20)}


def test_weakest_control_failed_run(tmp_path):
    rows = ["| tt | 0.90 | fails: phase drifts | | | | |"]
    with pytest.raises(ValueError, match="failed run"):
        mismatch_spread.weakest_controls(record(tmp_path, rows))


def test_weakest_control_garbled_or_missing(tmp_path):
    with pytest.raises(ValueError, match="unreadable"):
        mismatch_spread.weakest_controls(record(tmp_path, ["| tt | 0.90 | 2.1 | 0.1 | n/a | 0.8 / 0.8 | +0.000 |"]))
    with pytest.raises(ValueError, match="no rows"):
        mismatch_spread.weakest_controls(record(tmp_path, []))
    with pytest.raises(ValueError, match="missing"):
        mismatch_spread.weakest_controls(tmp_path / "none.md")


# Kvco over the stretch row's window

WINDOW_CONTROLS = [round(0.3 + 0.1 * step, 1) for step in range(13)]


def bent(first, second, falling=False):
    """Frequency in GHz with slope first (MHz/V) up to 0.9 V and second above it."""
    ghz = [2.0 + (first * min(v, 0.9) + second * max(v - 0.9, 0.0)) / 1e3 for v in WINDOW_CONTROLS]
    return [4.0 - value for value in ghz] if falling else ghz


def test_kvco_of_a_straight_curve():
    slopes, ratio = kvco_stretch.kvco(WINDOW_CONTROLS, bent(100, 100))
    assert slopes.min() == pytest.approx(100) and slopes.max() == pytest.approx(100)
    assert ratio == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(100, 250), (250, 100)])
@pytest.mark.parametrize("falling", [False, True])
def test_kvco_ratio_in_either_order_and_sign(first, second, falling):
    slopes, ratio = kvco_stretch.kvco(WINDOW_CONTROLS, bent(first, second, falling))
    assert (slopes.min(), slopes.max()) == (pytest.approx(100), pytest.approx(250))
    assert ratio == pytest.approx(2.5)


def test_kvco_ignores_order_and_points_outside_the_window():
    controls = [0.0] + WINDOW_CONTROLS + [1.8]
    ghz = [1.0] + bent(100, 250) + [9.0]
    shuffle = np.random.default_rng(1).permutation(len(controls))
    _, ratio = kvco_stretch.kvco(np.array(controls)[shuffle], np.array(ghz)[shuffle])
    assert ratio == pytest.approx(2.5)


def test_kvco_needs_three_controls_in_the_window():
    with pytest.raises(ValueError):
        kvco_stretch.kvco([0.0, 0.3, 1.8], [2.0, 2.1, 2.2])


def test_model_curve_is_carried_on_its_last_slope():
    curve = np.array([[1.6, 1.7, 1.8], [2.0, 1.9, 1.7]])
    ghz = kvco_stretch.frequency_at(curve, np.array([1.65, 1.9]))
    assert ghz == pytest.approx([1.95, 1.5])


def test_garbled_model_record_fails():
    with pytest.raises(ValueError):
        kvco_stretch.model_curves(Path(__file__).parent / "cases" / "model_tuning_garbled.csv")
    with pytest.raises(ValueError):
        kvco_stretch.model_curves(Path(__file__).parent / "cases" / "missing.csv")


# Bank study

BANK_CONTROLS = [round(0.15 * step, 2) for step in range(13)]


def bank_curve(kvco, falling=True):
    """Frequency in GHz from 2.4 GHz at vcont 0 with the given Kvco (MHz/V) on each 0.15 V step."""
    ghz = [2.4]
    for slope in kvco:
        ghz.append(ghz[-1] + (-1 if falling else 1) * slope * 0.15 / 1e3)
    return ghz


# flat in depletion up to 0.9 V, then 200 and 400 MHz/V
BANK_KVCO = [1, 1, 1, 1, 1, 1, 200, 200, 400, 400, 400, 400]


def test_bank_kvco_known_answer():
    middles, slopes = bank_study.kvco_steps(BANK_CONTROLS, bank_curve(BANK_KVCO))
    assert middles[0] == pytest.approx(0.075)
    assert slopes == pytest.approx(BANK_KVCO, rel=1e-6)


@pytest.mark.parametrize("falling", [True, False])
def test_bank_working_range_and_ratio_in_either_sign(falling):
    ghz = bank_curve(BANK_KVCO, falling)
    # The span is 0.9 + 60 + 240 = 300.9 MHz, and a tenth of it lies 29.19 MHz into the first
    # 200 MHz/V step and 30.09 MHz short of the end of the last 400 MHz/V step.
    low, high = bank_study.working_range(BANK_CONTROLS, ghz)
    assert low == pytest.approx(0.9 + 29.19 / 30 * 0.15, abs=1e-4)
    assert high == pytest.approx(1.8 - 30.09 / 60 * 0.15, abs=1e-4)
    item = bank_study.summary(BANK_CONTROLS, ghz)
    assert (item["kvco_min"], item["peak_kvco"]) == (pytest.approx(200), pytest.approx(400))
    assert item["ratio"] == pytest.approx(2.0)
    assert item["tuning_pct"] == pytest.approx(300.9 / 2000 * 100, rel=1e-4)


def test_bank_controls_in_any_order():
    ghz = bank_curve(BANK_KVCO)
    shuffle = np.random.default_rng(2).permutation(len(ghz))
    item = bank_study.summary(np.array(BANK_CONTROLS)[shuffle], np.array(ghz)[shuffle])
    assert item["ratio"] == pytest.approx(2.0)
    assert item["working_v"][0] < item["working_v"][1]


@pytest.mark.parametrize("ratios", [(1.8, 3.1), (3.1, 1.8)])
def test_bank_worst_corner_in_either_order(ratios):
    values = {"tt": {"ratio": ratios[0]}, "ff_cold": {"ratio": ratios[1]}}
    corner, ratio = bank_study.worst(values, "ratio")
    assert ratio == 3.1
    assert corner == ("ff_cold" if ratios[1] > ratios[0] else "tt")


def test_bank_bad_inputs_fail():
    ghz = bank_curve(BANK_KVCO)
    with pytest.raises(ValueError):
        bank_study.kvco_steps(BANK_CONTROLS, ghz[:-1])
    with pytest.raises(ValueError):
        bank_study.kvco_steps(BANK_CONTROLS, ghz[:-1] + [float("nan")])
    with pytest.raises(ValueError, match="monotonic"):
        bank_study.working_range(BANK_CONTROLS, ghz[:6] + [3.0] + ghz[7:])
    with pytest.raises(ValueError, match="tune"):
        bank_study.working_range(BANK_CONTROLS, [2.0] * 13)
    with pytest.raises(ValueError):
        bank_study.worst({}, "ratio")
    with pytest.raises(bank_study.measure.MeasureError):
        bank_study.pushing_order("pushing_vx_s0.01")


def test_bank_pushing_runs_in_pairs_by_control():
    names = ["pushing_v1.5_s0.01", "pushing_v0_s-0.01", "pushing_v1.5_s-0.01", "pushing_v0_s0.01"]
    assert sorted(names, key=bank_study.pushing_order) == [
        "pushing_v0_s-0.01", "pushing_v0_s0.01", "pushing_v1.5_s-0.01", "pushing_v1.5_s0.01"]


def test_bank_resistor_lengths_from_the_kit_model():
    # the bank's own 2.9 kohm gate resistor is 2.2 um long, the ladder's 1.5 kohm 25.16 um
    assert bank_study.res_high_po(0.35, 2955) == pytest.approx(2.2, abs=0.01)
    assert bank_study.res_high_po(5.73, 1500) == pytest.approx(25.16, abs=0.01)
    with pytest.raises(ValueError):
        bank_study.res_high_po(5.73, 50)


def test_bank_side_keeps_the_proportions_as_built():
    text = bank_study.side_text([(0.44, 300), (0.64, 150)])
    built = (run_deck.ROOT / "circuit" / "lc_core.spice").read_text()
    first = [line for line in text.splitlines() if line.startswith("xv1 ")][0]
    assert first.split("pfet_01v8")[1] == [line for line in built.splitlines()
                                           if line.startswith("xvl ")][0].split("pfet_01v8")[1]
    assert text.count(" g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30") == 3
    assert text.count(" g2 sky130_fd_pr__cap_mim_m3_1") == 2
    assert "xr2 g2 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=5.26" in text
    with pytest.raises(ValueError):
        bank_study.side_text([(0.44, 152)])
    with pytest.raises(ValueError):
        bank_study.side_text([(0.44, 155)])


def test_bank_ratio_over_the_fixed_reach():
    # steps with middles 1.275, 1.425, 1.575 and 1.725 V are 200, 400, 400 and 400 MHz/V
    kvco = [1] * 7 + [100, 200, 400, 400, 400]
    assert bank_study.REACH == (1.2, 1.8)
    assert bank_study.summary(BANK_CONTROLS, bank_curve(kvco))["ratio_reach"] == pytest.approx(2.0)
    kvco[-1] = 100
    assert bank_study.summary(BANK_CONTROLS, bank_curve(kvco))["ratio_reach"] == pytest.approx(4.0)


def test_bank_failed_run_is_reported_not_measured():
    ghz = bank_curve(BANK_KVCO)
    points = {f"{control:g}": {"freq_ghz": value, "vdev_max_v": 1.7, "amplitude_i": 0.8, "amplitude_q": 0.8,
                               "phase_error_deg": 0.1, "power_mw": 17.0, "taps_v": [0.45, 0.65]}
              for control, value in zip(BANK_CONTROLS, ghz)}
    assert bank_study.figures(points)["ratio"] == pytest.approx(2.0)
    points["1.35"] = {"error": "tank amplitude under 0.25 V (dead pair)"}
    assert bank_study.figures(points) == {"error": "runs failed at vcont 1.35"}


def test_flatten_probes_only_on_a_flattened_core(tmp_path):
    deck = tmp_path / "bench.sp"
    text = "let gate = v(xcore.xcore_i.xbank_p.gl) - v(vdd)\n"
    (tmp_path / "nouqad_core.spice").write_text("X0 vcont_i xcore_i_xbank_p_gl vcont_i vdd pfet\n")
    deck.write_text(text)
    assert "v(xcore.xcore_i_xbank_p_gl)" in run_deck.flatten_probes(deck, tmp_path).read_text()
    (tmp_path / "nouqad_core.spice").write_text("xbank_p p vcont vb_low vb_high vdd vss varactor_side\n")
    deck.write_text(text)
    assert run_deck.flatten_probes(deck, tmp_path).read_text() == text


# Placement of the drawn cells for the lead estimates

def test_floorplan_transform_mirrors_each_axis():
    assert floorplan.at({"a": (1.0, 2.0)}, "a", floorplan.transform(10, 20)) == (11.0, 22.0)
    assert floorplan.at({"a": (1.0, 2.0)}, "a", floorplan.transform(10, 20, mirror_x=True)) == (9.0, 22.0)
    assert floorplan.at({"a": (1.0, 2.0)}, "a", floorplan.transform(10, 20, mirror_y=True)) == (11.0, 18.0)
    assert floorplan.at({"a": (1.0, 2.0)}, "a",
                        floorplan.transform(10, 20, mirror_x=True, mirror_y=True)) == (9.0, 18.0)


def test_floorplan_manhattan():
    assert floorplan.manhattan((0, 0), (3, -4)) == 7
    assert floorplan.manhattan((3, -4), (0, 0)) == 7


def test_floorplan_missing_layout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(floorplan, "LAYOUT", tmp_path)
    with pytest.raises(FileNotFoundError):
        floorplan.read_cell(floorplan.db.Layout(), "nouqad_buffer")


def test_floorplan_layout_without_its_cell_fails(tmp_path, monkeypatch):
    layout = floorplan.db.Layout()
    layout.create_cell("unrelated")
    layout.write(str(tmp_path / "nouqad_buffer.gds"))
    monkeypatch.setattr(floorplan, "LAYOUT", tmp_path)
    with pytest.raises(ValueError):
        floorplan.read_cell(floorplan.db.Layout(), "nouqad_buffer")
