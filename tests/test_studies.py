"""Tests of the figures that the design studies compute from measured runs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import density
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

def test_copy_circuit_swaps_only_the_core(tmp_path):
    core = tmp_path / "drawn.spice"
    core.write_text("* drawn core\n")
    circuit = run_deck.copy_circuit(tmp_path / "run", core)
    assert circuit == tmp_path / "run" / "circuit"
    assert (circuit / "nouqad_core.spice").read_text() == "* drawn core\n"
    kept = run_deck.ROOT / "circuit" / "nouqad.spice"
    assert (circuit / "nouqad.spice").read_text() == kept.read_text()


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

