"""A bench with a broken bias must stop with an error, never give figures."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import run_deck  # noqa: E402
from nouqad import measure  # noqa: E402


def test_phase_bench_without_reference_current_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "phase.sp", tmp_path / "benches" / "phase.sp")
    patch = ROOT / "tests" / "cases" / "broken_bias.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    deck = tmp_path / "benches" / "phase.sp"
    assert "xreference" not in deck.read_text()

    # The simulation itself must run, so that the failure is the measurement's and not a setup fault.
    run = tmp_path / "run"
    run_deck.run(deck, "tt", run, {"vcont": 0.9})
    with pytest.raises(measure.MeasureError, match="dead pair"):
        measure.bench_phase(run, "phase.dat", 200e-9)
