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


def model_line(slope_mhz_per_v, step=0.02, points=91):
    return {round(step * index, 2): {"freq_ghz": 2.2 + slope_mhz_per_v * 1e-3 * step * index}
            for index in range(points)}


@pytest.mark.parametrize("level", [0.0, 0.15, 0.3, 1.05, 1.8])
def test_kvco_at_controls_off_the_grid(level):
    assert model_records.kvco_at(model_line(-250.0), level) == pytest.approx(-250.0)


def test_kvco_at_takes_the_local_slope():
    tuning = model_line(-10.0)
    for point in tuning:
        if point >= 1.0:
            tuning[point] = {"freq_ghz": tuning[1.0]["freq_ghz"] - 0.6 * (point - 1.0)}
    assert model_records.kvco_at(tuning, 0.9) == pytest.approx(-10.0)
    assert model_records.kvco_at(tuning, 1.5) == pytest.approx(-600.0)


def test_kvco_at_fails_outside_or_across_a_gap():
    tuning = model_line(-100.0)
    with pytest.raises(ValueError):
        model_records.kvco_at(tuning, 2.0)
    del tuning[0.14], tuning[0.16]
    with pytest.raises(ValueError):
        model_records.kvco_at(tuning, 0.15)
    with pytest.raises(ValueError):
        model_records.kvco_at({}, 0.15)


def noise_csv(path, corners=plots.CORNERS, extra=""):
    lines = ["corner,vcont_v,kvco_mhz_per_v,leeson_dbc,fm_dbc,total_dbc,filter_dbc"]
    for corner in corners:
        lines += [f"{corner},0.15,-3.0,-119.2,-140.0,-119.16,-150.0",
                  f"{corner},0.00,-2.0,-119.0,-141.0,-118.97,-151.0"]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_read_columns_sorts_each_corner(tmp_path):
    points = plots.read_columns(noise_csv(tmp_path / "noise.csv"), ("vcont_v", "fm_dbc"))
    assert points["tt"].tolist() == [[0.0, -141.0], [0.15, -140.0]]


def test_read_columns_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SystemExit):
        plots.read_columns(tmp_path / "none.csv", ("vcont_v",))
    with pytest.raises(SystemExit):
        plots.read_columns(noise_csv(tmp_path / "a.csv"), ("vcont_v", "sum_dbc"))
    with pytest.raises(SystemExit):
        plots.read_columns(noise_csv(tmp_path / "b.csv", extra="tt,0.30,x,-119,-140,-119,-150\n"),
                           ("vcont_v", "kvco_mhz_per_v"))
    with pytest.raises(SystemExit):
        plots.read_columns(noise_csv(tmp_path / "c.csv", corners=("tt", "ss_hot", "ss_cold")),
                           ("vcont_v", "fm_dbc"))


def test_spec_limit_of_the_phase_noise_row():
    assert plots.spec_limit("phase_noise") == -110
    with pytest.raises(SystemExit):
        plots.spec_limit("no_such_row")


def test_role_shares_add_to_a_hundred():
    row = {"density": 10.0, "shares": {"feed": 6.0, "gate": 1.0, "ladder": 2.0}}
    shares = model_records.role_shares(row)
    assert shares == pytest.approx({"feed": 60.0, "gate": 10.0, "ladder": 20.0, "other": 0.0,
                                    "devices": 10.0})


def test_phase_bins_reach_past_the_largest_seed():
    bins = plots.phase_bins({"a": [0.4, 6.91], "b": [1.0]})
    assert bins[0] == 0 and bins[-1] > 6.91
    counts, _ = np.histogram([0.4, 6.91, 1.0], bins=bins)
    assert counts.sum() == 3
    assert plots.phase_bins({"a": [0.4]})[-1] > 5.0
