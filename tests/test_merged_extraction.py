"""The merged core extraction against Magic's extraction with every finger its own device."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

import run_deck  # noqa: E402
from nouqad import measure  # noqa: E402

PER_FINGER = ROOT / "build" / "extracted" / "nouqad_core.spice"
MERGED = ROOT / "build" / "merged" / "nouqad_core.spice"
STOP = 60e-9
CORNER = "ff_cold"
CONTROL = "0"
# A merge that set nf to the finger count read this amplitude 7 % low.
AMPLITUDE_TOLERANCE = 0.002
FREQUENCY_TOLERANCE = 2e-4


def core_run(folder, core):
    circuit = run_deck.copy_circuit(folder, core)
    text = (ROOT / "benches" / "core.sp").read_text()
    for old, new in (("vcontrol control_source 0 0.9", f"vcontrol control_source 0 {CONTROL}"),
                     ("tran 5p 200n 0 5p", f"tran 5p {STOP * 1e9:g}n 0 5p")):
        assert old in text, f"benches/core.sp no longer holds '{old}'"
        text = text.replace(old, new)
    deck = folder / "core.sp"
    deck.write_text(run_deck.on_circuit(text, circuit))
    run_deck.run(deck, CORNER, folder / "run", timeout=1500)
    return measure.bench_core(folder / "run", "core.dat", STOP)


def test_merged_core_matches_per_finger_extraction(tmp_path):
    missing = [str(path) for path in (PER_FINGER, MERGED) if not path.exists()]
    assert not missing, f"{', '.join(missing)} missing: run make extracted"
    with ThreadPoolExecutor(max_workers=2) as pool:
        per_finger = pool.submit(core_run, tmp_path / "per_finger", PER_FINGER)
        merged = pool.submit(core_run, tmp_path / "merged", MERGED)
        per_finger, merged = per_finger.result(), merged.result()
    for key in ("amplitude_i", "amplitude_q"):
        assert merged[key] == pytest.approx(per_finger[key], rel=AMPLITUDE_TOLERANCE), key
    assert merged["freq_ghz"] == pytest.approx(per_finger["freq_ghz"], rel=FREQUENCY_TOLERANCE)
