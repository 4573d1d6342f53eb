import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model_records
import plots


def test_read_seeds_counts_failed_runs(tmp_path):
    path = tmp_path / "seeds.md"
    path.write_text("| Seed | tt, 1.80 V | ff_cold, 1.80 V |\n|---|---|---|\n"
                    "| 1 | 0.42 | 0.06 |\n| 2 | 1.57 | phase drifts |\n\nFailed runs:\n")
    seeds, failed = plots.read_seeds(path)
    assert seeds == {"tt, 1.80 V": [0.42, 1.57], "ff_cold, 1.80 V": [0.06]}
    assert failed == {"tt, 1.80 V": 0, "ff_cold, 1.80 V": 1}


def test_read_seeds_without_table_fails(tmp_path):
    path = tmp_path / "seeds.md"
    path.write_text("no table\n")
    with pytest.raises(SystemExit):
        plots.read_seeds(path)


def test_read_phase_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("f_min,tt,1.88,GHz,schematic\n"
                    "phase_error,ff_cold vcont=0.9 sample 2,0.34,deg,schematic\n"
                    "phase_error,tt vcont=1.8 sample 1,3.1,deg,schematic\n")
    assert plots.read_phase_row(path) == {"ff_cold": [(0.9, 0.34)], "tt": [(1.8, 3.1)]}


def test_read_phase_row_garbled_or_empty_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("phase_error,tt at 1.8,3.1,deg,schematic\n")
    with pytest.raises(SystemExit):
        plots.read_phase_row(path)
    path.write_text("f_min,tt,1.88,GHz,schematic\n")
    with pytest.raises(SystemExit):
        plots.read_phase_row(path)


def test_kvco_sign_and_scale():
    middle, slopes = model_records.kvco([0.0, 0.5, 1.0], [2.2, 2.15, 2.0])
    assert middle == pytest.approx([0.25, 0.75])
    assert slopes == pytest.approx([-100.0, -300.0])
