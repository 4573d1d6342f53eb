"""Tests of the waveform measurements on synthetic ngspice wrdata files."""

import itertools
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nouqad import measure
from nouqad.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
STOP = 200e-9
STARTUP_STOP = 300e-9
RAMP_START = 5e-9
KICK = 50e-9

CLEAN_LOG = """\
Circuit: nouqad testbench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Initial Transient Solution
No. of Data Rows : 57000
"""


# Synthetic runs

def as_function(value):
    if callable(value):
        return value
    return lambda time: np.full_like(time, float(value))


def make_run(stop=STOP, freq=2.0e9, phase=90.0, amplitude=0.8, amplitude_q=None,
             offset_q=0.0, begin=150e-9, power_mw=12.0, devices=None, seed=1, control=0.9,
             control_na=40.0, iref_pin=1.3, supply=1.8, chirp=0.0, op_na=None):
    """Columns of one run, with I leading Q by phase (deg, number or function of time).

    The frequency rises by chirp (Hz/s) from begin. The control current carries 20 uA of ripple
    at twice the carrier, as the bank's second harmonic puts on the control pin. With op_na the
    run starts with an operating-point row at time zero carrying that control current (nA)."""
    rng = np.random.default_rng(seed)

    # Jittered steps as from the adaptive solver
    steps = rng.uniform(2e-12, 8e-12, int((stop - begin) / 5e-12) + 100)
    time = begin + np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop - 1e-12], stop)

    phase = as_function(phase)
    amplitude = as_function(amplitude)
    amplitude_q = amplitude if amplitude_q is None else as_function(amplitude_q)
    theta_i = 2 * np.pi * (freq * time + chirp * (time - begin) ** 2 / 2)
    theta_q = theta_i + 2 * np.pi * offset_q * time - np.radians(phase(time))

    columns = {"time": time}
    for core, theta, swing in (("i", theta_i, amplitude(time)), ("q", theta_q, amplitude_q(time))):
        tank = swing * np.sin(theta)
        common = 1.8 + 0.03 * swing * np.cos(2 * theta)
        columns[f"{core}_p"] = common + tank / 2 + rng.normal(0, 3e-4, len(time))
        columns[f"{core}_n"] = common - tank / 2 + rng.normal(0, 3e-4, len(time))
        buffered = 0.2 * np.tanh(5 * swing * np.sin(theta - 0.6))
        columns[f"out_{core}p"] = 1.5 + buffered + rng.normal(0, 3e-4, len(time))
        columns[f"out_{core}n"] = 1.5 - buffered + rng.normal(0, 3e-4, len(time))
    columns["psupply"] = 1e-3 * power_mw * (1 + 0.2 * np.sin(2 * theta_i))
    columns["control"] = control + 2e-3 * np.sin(2 * theta_i)
    columns["control_current"] = 1e-9 * control_na + 20e-6 * np.sin(2 * theta_i + 0.4)
    columns["iref_pin"] = iref_pin + 5e-3 * np.sin(2 * theta_i)
    columns["supply"] = supply + 1e-3 * np.sin(2 * theta_i)
    for index, (name, peak) in enumerate((devices or {}).items()):
        columns[name] = peak * np.sin(theta_i + index)
    if op_na is not None:
        columns = {name: np.concatenate(([values[0]], values)) for name, values in columns.items()}
        columns["time"][0] = 0.0
        columns["control_current"][0] = 1e-9 * op_na
    return columns


SWAP = {"out_ip": "out_qp", "out_in": "out_qn", "i_p": "q_p", "i_n": "q_n"}
SWAP.update({value: key for key, value in SWAP.items()})


def write_run(folder, name, columns, swap=False, cut=None, log=CLEAN_LOG):
    folder.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    data = np.column_stack([columns[SWAP.get(column, column) if swap else column]
                            for column in names])
    if cut is not None:
        data = data[data[:, 0] <= cut]
    np.savetxt(folder / name, data, fmt="%.8e", delimiter="  ",
               header=" " + "  ".join(names), comments="")
    if log is not None:
        (folder / "run.log").write_text(log)
    return name


def degrees_function(points_ns, values, start):
    return lambda time: np.interp((time - start) * 1e9, points_ns, values)


# Steady-state pool shared by the tune tests

TUNE_RUNS = {
    "f18": dict(freq=1.8e9, phase=90.5, power_mw=12.0, devices={"vdev_m1": 1.2, "vdev_m2": 0.6}),
    "f20": dict(freq=2.0e9, phase=93.0, power_mw=10.0, devices={"vdev_m1": 1.7, "vdev_m2": 0.6}),
    "f22": dict(freq=2.2e9, phase=-89.0, power_mw=14.0, devices={"vdev_m1": 1.3, "vdev_m2": 0.6}),
    "a080": dict(amplitude=0.80),
    "a085": dict(amplitude=0.85),
    "a115": dict(amplitude=1.15),
    "a045": dict(amplitude=0.45),
    "a062": dict(amplitude=0.62),
    "mixed": dict(amplitude=0.85, amplitude_q=1.15),
    "mixed_swap": dict(amplitude=1.15, amplitude_q=0.85),
}


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pool")
    for seed, (name, options) in enumerate(TUNE_RUNS.items()):
        write_run(folder, name, make_run(seed=seed, op_na=1.0, **options))
    return folder


# Phase and frequency

@pytest.mark.parametrize("skew, error, sequence", [(93.0, 3.0, 1), (-86.0, 4.0, -1)])
def test_known_skew(tmp_path, skew, error, sequence):
    write_run(tmp_path, "phase.txt", make_run(phase=skew))
    figures = measure.bench_phase(tmp_path, "phase.txt", STOP)
    assert figures["phase_error_deg"] == pytest.approx(error, abs=0.05)
    assert figures["phase_deg"] == pytest.approx(skew, abs=0.05)
    assert figures["sequence"] == sequence


@pytest.mark.parametrize("skew, error, sequence", [(96.0, 6.0, 1), (-88.0, 2.0, -1)])
def test_core_reads_the_tanks(tmp_path, skew, error, sequence):
    columns = make_run(phase=skew)
    tanks = {name: columns[name] for name in ("time", "i_p", "i_n", "q_p", "q_n")}
    write_run(tmp_path, "core.txt", tanks)
    figures = measure.bench_core(tmp_path, "core.txt", STOP)
    assert figures["phase_error_deg"] == pytest.approx(error, abs=0.05)
    assert figures["sequence"] == sequence
    assert figures["amplitude_i"] == pytest.approx(0.8, abs=0.005)


def test_core_ignores_buffer_outputs(tmp_path):
    columns = make_run(phase=93.0)
    columns["out_qp"], columns["out_qn"] = columns["out_qn"], columns["out_qp"]
    write_run(tmp_path, "core.txt", columns)
    assert measure.bench_core(tmp_path, "core.txt", STOP)["phase_deg"] == pytest.approx(93.0, abs=0.05)
    assert measure.bench_phase(tmp_path, "core.txt", STOP)["phase_deg"] == pytest.approx(-87.0, abs=0.05)


def test_core_needs_every_tank(tmp_path):
    columns = make_run()
    del columns["q_n"]
    write_run(tmp_path, "core.txt", columns)
    with pytest.raises(MeasureError, match="q_n"):
        measure.bench_core(tmp_path, "core.txt", STOP)


def test_swapped_cores_flip_sequence(tmp_path):
    columns = make_run(phase=93.0)
    write_run(tmp_path, "straight.txt", columns)
    write_run(tmp_path, "swapped.txt", columns, swap=True)
    straight = measure.bench_phase(tmp_path, "straight.txt", STOP)
    swapped = measure.bench_phase(tmp_path, "swapped.txt", STOP)
    assert straight["sequence"] == 1 and swapped["sequence"] == -1
    assert swapped["phase_deg"] == pytest.approx(-93.0, abs=0.05)
    assert swapped["phase_error_deg"] == pytest.approx(3.0, abs=0.05)


def test_frequency_and_amplitude_scale(tmp_path):
    write_run(tmp_path, "phase.txt", make_run(freq=2.1e9, amplitude=0.8))
    assert measure.bench_phase(tmp_path, "phase.txt", STOP)["freq_ghz"] == pytest.approx(2.1, rel=1e-5)
    result = measure.analyze(measure.read_waves(tmp_path / "phase.txt"), STOP, "phase")
    assert result["amplitude_i"] == pytest.approx(0.8, abs=0.005)
    assert result["amplitude_q"] == pytest.approx(0.8, abs=0.005)


def test_crossings_on_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0, 5.0, 5.2, 8.0])
    signal = np.array([-1.0, 1.0, 2.0, -2.0, -1.0, 1.0, 1.0])
    assert measure.rising_crossings(time, signal, 0.0) == pytest.approx([0.5, 5.1])


def test_wrap_range():
    assert measure.wrap_degrees(np.array([180.0, -180.0, 190.0, -270.0, 450.0])) == \
        pytest.approx([180.0, 180.0, -170.0, 90.0, 90.0])


# Tune bench

@pytest.mark.parametrize("order", list(itertools.permutations(["f18", "f20", "f22"])))
def test_tune_picks_in_every_order(pool, order):
    figures = measure.bench_tune(pool, order, STOP)
    assert figures["f_min_ghz"] == pytest.approx(1.8, rel=1e-5)
    assert figures["f_max_ghz"] == pytest.approx(2.2, rel=1e-5)
    assert figures["tuning_pct"] == pytest.approx(20.0, abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(14.0, abs=0.05)
    assert figures["vdev_max_v"] == pytest.approx(1.7, abs=0.01)
    assert figures["amplitude_v"] == pytest.approx(0.8, abs=0.005)

    expected = {"f18": (1.8, 90.5, 1), "f20": (2.0, 93.0, 1), "f22": (2.2, -89.0, -1)}
    for index, name in enumerate(order):
        freq, phase, sequence = expected[name]
        assert figures[f"freq_ghz_{index}"] == pytest.approx(freq, rel=1e-5)
        assert figures[f"phase_deg_{index}"] == pytest.approx(phase, abs=0.05)
        assert figures[f"sequence_{index}"] == sequence


@pytest.mark.parametrize("runs, expected", [
    (("a085", "a115", "a080"), 1.15),
    (("a115", "a085", "a080"), 1.15),
    (("a045", "a062", "a080"), 0.45),
    (("a062", "a045", "a080"), 0.45),
    (("a062", "a115", "a080"), 1.15),
    (("a115", "a062", "a080"), 1.15),
    (("a045", "a085", "a080"), 0.45),
    (("a085", "a045", "a080"), 0.45),
    (("mixed", "a080", "a080"), 1.15),
    (("mixed_swap", "a080", "a080"), 1.15),
])
def test_amplitude_farthest_from_center(pool, runs, expected):
    figures = measure.bench_tune(pool, runs, STOP)
    assert figures["amplitude_v"] == pytest.approx(expected, abs=0.005)
    assert "vdev_max_v" not in figures


def test_tune_five_controls_pick_the_ends(pool):
    figures = measure.bench_tune(pool, ["f20", "f22", "f20", "f18", "f20"], STOP)
    assert figures["f_min_ghz"] == pytest.approx(1.8, rel=1e-5)
    assert figures["f_max_ghz"] == pytest.approx(2.2, rel=1e-5)
    assert figures["freq_ghz_4"] == pytest.approx(2.0, rel=1e-5)


def test_tune_needs_two_controls(pool):
    with pytest.raises(MeasureError, match="two controls"):
        measure.bench_tune(pool, ["f20"], STOP)


def test_tune_needs_supply_power(tmp_path):
    columns = make_run(op_na=1.0)
    del columns["psupply"]
    write_run(tmp_path, "run.txt", columns)
    with pytest.raises(MeasureError, match="psupply"):
        measure.bench_tune(tmp_path, ["run.txt"] * 3, STOP)


PIN_RUNS = {
    "top": dict(control=1.8, control_na=82.0, op_na=13.0, iref_pin=1.31),
    "middle": dict(control=0.9, control_na=-3.0, op_na=-60.0, iref_pin=1.42),
    "bottom": dict(control=0.0, control_na=-150.0, op_na=-1.3, iref_pin=1.30),
}


@pytest.mark.parametrize("order", list(itertools.permutations(PIN_RUNS)))
def test_tune_pins_in_every_order(tmp_path, order):
    for seed, name in enumerate(PIN_RUNS):
        write_run(tmp_path, name, make_run(seed=seed, **PIN_RUNS[name]))
    figures = measure.bench_tune(tmp_path, order, STOP)
    # the current at the top control, not the largest one, and the highest iref level
    assert figures["vcont_current_na"] == pytest.approx(13.0, abs=0.01)
    assert figures["vcont_current_window_na"] == pytest.approx(82.0, abs=2.0)
    assert figures["vcont_top_v"] == pytest.approx(1.8, abs=1e-3)
    assert figures["iref_pin_v"] == pytest.approx(1.42, abs=1e-3)
    for index, name in enumerate(order):
        assert figures[f"vcont_current_na_{index}"] == pytest.approx(PIN_RUNS[name]["op_na"], abs=0.01)


def test_tune_control_current_sign(tmp_path):
    write_run(tmp_path, "top", make_run(control=1.8, control_na=-82.0, op_na=-13.0))
    write_run(tmp_path, "bottom", make_run(control=0.0, control_na=82.0, op_na=13.0, seed=2))
    figures = measure.bench_tune(tmp_path, ["top", "bottom"], STOP)
    assert figures["vcont_current_na"] == pytest.approx(-13.0, abs=0.01)
    assert figures["vcont_current_window_na"] == pytest.approx(-82.0, abs=2.0)


def test_tune_needs_the_operating_point(tmp_path):
    write_run(tmp_path, "run.txt", make_run())
    with pytest.raises(MeasureError, match="not from the operating point"):
        measure.bench_tune(tmp_path, ["run.txt"] * 2, STOP)


@pytest.mark.parametrize("column", ["control", "control_current", "iref_pin"])
def test_tune_needs_pin_columns(tmp_path, column):
    columns = make_run(op_na=1.0)
    del columns[column]
    write_run(tmp_path, "run.txt", columns)
    with pytest.raises(MeasureError, match=f"missing column.*{column}"):
        measure.bench_tune(tmp_path, ["run.txt"] * 2, STOP)


def test_cycle_mean_cancels_the_ripple():
    time = np.sort(np.random.default_rng(4).uniform(0, 20e-9, 8000))
    carrier = np.sin(2 * np.pi * 2.13e9 * time)
    ripple = 80e-9 + 20e-6 * np.sin(2 * np.pi * 4.26e9 * time + 0.4)
    crossings = measure.rising_crossings(time, carrier, 0.0)
    assert abs(measure.time_mean(time, ripple) - 80e-9) > 20e-9
    assert measure.cycle_mean(time, ripple, crossings) == pytest.approx(80e-9, abs=2e-9)


def test_tune_device_columns_in_some_runs_only(pool):
    with pytest.raises(MeasureError, match="vdev_"):
        measure.bench_tune(pool, ["f18", "a080", "f22"], STOP)


# Pushing bench

PUSH_STOP = 120e-9
PUSH_BEGIN = 60e-9
PERIODS = 40


def pushing_run(freq, supply, control=0.9, chirp=0.0, seed=1, **options):
    return make_run(stop=PUSH_STOP, begin=PUSH_BEGIN, freq=freq, supply=supply, control=control,
                    chirp=chirp, seed=seed, **options)


PUSHING_RUNS = {
    # 100 MHz/V: 2 MHz over 20 mV
    "a_low": dict(freq=2.000e9, supply=1.79),
    "a_high": dict(freq=2.002e9, supply=1.81),
    # -250 MHz/V at another control, over 40 mV
    "b_low": dict(freq=1.900e9, supply=1.78, control=1.5),
    "b_high": dict(freq=1.890e9, supply=1.82, control=1.5),
    # both runs drift by the same 50 ppm per 20 ns, which drops out
    "c_low": dict(freq=2.1e9, supply=1.79, control=1.8, chirp=5e12),
    "c_high": dict(freq=2.1008e9, supply=1.81, control=1.8, chirp=5e12),
    # the high run alone drifts by 300 ppm per 20 ns
    "d_high": dict(freq=2.002e9, supply=1.81, chirp=3e13),
    "narrow_high": dict(freq=2.0001e9, supply=1.795),
    "wide_high": dict(freq=2.01e9, supply=1.89),
    "other_control": dict(freq=2.002e9, supply=1.81, control=1.2),
    "dead_high": dict(freq=2.002e9, supply=1.81, amplitude=0.1),
    "unlocked_high": dict(freq=2.002e9, supply=1.81, offset_q=5e6),
}


@pytest.fixture(scope="module")
def pushing_pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pushing")
    for seed, (name, options) in enumerate(PUSHING_RUNS.items()):
        write_run(folder, name, pushing_run(seed=seed, **options))
    return folder


def test_pushing_known_slope(pushing_pool):
    figures = measure.bench_pushing(pushing_pool, ["a_low", "a_high"], PUSH_STOP, PERIODS)
    assert figures["pushing_mhz_per_v_0"] == pytest.approx(100.0, abs=2.0)
    assert figures["pushing_mhz_per_v"] == pytest.approx(100.0, abs=2.0)
    assert figures["control_v_0"] == pytest.approx(0.9, abs=1e-3)
    assert figures["freq_ghz_0"] == pytest.approx(2.0, rel=1e-5)


def test_pushing_pair_in_either_order(pushing_pool):
    swapped = measure.bench_pushing(pushing_pool, ["a_high", "a_low"], PUSH_STOP, PERIODS)
    assert swapped["pushing_mhz_per_v_0"] == pytest.approx(100.0, abs=2.0)


@pytest.mark.parametrize("pairs", [("a", "b"), ("b", "a")])
def test_pushing_worst_of_controls(pushing_pool, pairs):
    names = [f"{pair}_{side}" for pair in pairs for side in ("low", "high")]
    figures = measure.bench_pushing(pushing_pool, names, PUSH_STOP, PERIODS)
    assert figures["pushing_mhz_per_v"] == pytest.approx(250.0, abs=3.0)
    index = pairs.index("b")
    assert figures[f"pushing_mhz_per_v_{index}"] == pytest.approx(-250.0, abs=3.0)
    assert figures[f"pushing_mhz_per_v_{1 - index}"] == pytest.approx(100.0, abs=2.0)
    assert figures[f"control_v_{index}"] == pytest.approx(1.5, abs=1e-3)


def test_pushing_common_drift_drops_out(pushing_pool):
    figures = measure.bench_pushing(pushing_pool, ["c_low", "c_high"], PUSH_STOP, PERIODS)
    assert figures["pushing_mhz_per_v"] == pytest.approx(40.0, abs=2.0)


@pytest.mark.parametrize("names, message", [
    (["a_low", "d_high"], "not settled"),
    (["a_low", "narrow_high"], "5.0 mV apart"),
    (["a_low", "wide_high"], "100.0 mV apart"),
    (["a_low", "other_control"], "controls"),
    (["a_low", "dead_high"], "dead pair"),
    (["a_low", "unlocked_high"], "differ by"),
    (["a_low", "a_high", "b_low"], "in pairs"),
    (["a_low", "absent"], "file is missing"),
])
def test_pushing_rejects(pushing_pool, names, message):
    with pytest.raises(MeasureError, match=message):
        measure.bench_pushing(pushing_pool, names, PUSH_STOP, PERIODS)


def test_pushing_needs_enough_periods(pushing_pool):
    with pytest.raises(MeasureError, match="160 needed"):
        measure.bench_pushing(pushing_pool, ["a_low", "a_high"], PUSH_STOP, 80)


def test_pushing_needs_supply_column(tmp_path):
    columns = pushing_run(2.0e9, 1.79)
    del columns["supply"]
    write_run(tmp_path, "low", columns)
    write_run(tmp_path, "high", pushing_run(2.002e9, 1.81))
    with pytest.raises(MeasureError, match="missing column.*supply"):
        measure.bench_pushing(tmp_path, ["low", "high"], PUSH_STOP, PERIODS)


def test_pushing_cli(pushing_pool):
    result = run_cli("pushing", "--stop", "120e-9", "--periods", "40", "--dir", str(pushing_pool),
                     "a_low", "a_high", "b_low", "b_high")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["pushing_mhz_per_v"]) == pytest.approx(250.0, abs=3.0)
    assert float(figures["pushing_mhz_per_v_1"]) == pytest.approx(-250.0, abs=3.0)


# Failing runs

def test_run_cut_short(tmp_path):
    write_run(tmp_path, "cut.txt", make_run(begin=0.0), cut=120e-9)
    with pytest.raises(MeasureError, match="not at the stop time"):
        measure.bench_phase(tmp_path, "cut.txt", STOP)


def test_dead_pair(tmp_path):
    write_run(tmp_path, "dead.txt", make_run(amplitude_q=0.0))
    with pytest.raises(MeasureError, match="dead pair"):
        measure.bench_phase(tmp_path, "dead.txt", STOP)


def test_frequency_offset(tmp_path):
    write_run(tmp_path, "offset.txt", make_run(freq=1.9e9, offset_q=1e6))
    with pytest.raises(MeasureError, match="differ by"):
        measure.bench_phase(tmp_path, "offset.txt", STOP)

    # At 2 GHz the same offset sits on the limit, and the phase walk catches it
    write_run(tmp_path, "offset_2ghz.txt", make_run(freq=2.0e9, offset_q=1e6))
    with pytest.raises(MeasureError, match="drifts"):
        measure.bench_phase(tmp_path, "offset_2ghz.txt", STOP)


def test_sequence_flip_in_window(tmp_path):
    flip = lambda time: np.where(time < 190e-9, 90.0, -90.0)
    write_run(tmp_path, "flip.txt", make_run(phase=flip))
    with pytest.raises(MeasureError, match="sequence changes"):
        measure.bench_phase(tmp_path, "flip.txt", STOP)


def test_phase_drift(tmp_path):
    write_run(tmp_path, "slow.txt", make_run(phase=lambda time: 90.0 + 0.01e9 * (time - 180e-9)))
    assert measure.bench_phase(tmp_path, "slow.txt", STOP)["phase_deg"] == pytest.approx(90.1, abs=0.05)

    write_run(tmp_path, "drift.txt", make_run(phase=lambda time: 90.0 + 0.03e9 * (time - 180e-9)))
    with pytest.raises(MeasureError, match="drifts by") as failure:
        measure.bench_phase(tmp_path, "drift.txt", STOP)
    drift = float(str(failure.value).split("drifts by ")[1].split()[0])
    assert drift == pytest.approx(0.3, abs=0.03)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-21",
    "run simulation(s) aborted",
    "ERROR: no such model",
    "Warning: singular matrix:  check node i_p",
    "Transient solution failed: no convergence",
    "Fatal error in device setup",
])
def test_log_error(tmp_path, line):
    write_run(tmp_path, "phase.txt", make_run(), log=CLEAN_LOG + line + "\n")
    with pytest.raises(MeasureError, match="simulator reported"):
        measure.bench_phase(tmp_path, "phase.txt", STOP)


def test_log_missing(tmp_path):
    write_run(tmp_path, "phase.txt", make_run(), log=None)
    with pytest.raises(MeasureError, match="log is missing"):
        measure.bench_phase(tmp_path, "phase.txt", STOP)


# Unreadable input

def test_missing_file(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    with pytest.raises(MeasureError, match="missing"):
        measure.bench_phase(tmp_path, "absent.txt", STOP)


def test_empty_file(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "header.txt").write_text(" time out_ip out_in out_qp out_qn i_p i_n q_p q_n\n")
    with pytest.raises(MeasureError, match="empty"):
        measure.read_waves(tmp_path / "empty.txt")
    with pytest.raises(MeasureError, match="fewer than two"):
        measure.read_waves(tmp_path / "header.txt")


def garble(path, row, text):
    lines = path.read_text().splitlines()
    lines[row] = text(lines[row])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("text, message", [
    (lambda line: line.replace(line.split()[3], "1.2.3e-01"), "line 5001 holds a non-numeric"),
    (lambda line: " ".join(line.split()[:-1]), "line 5001 has 13 fields, expected 14"),
    (lambda line: line.replace(line.split()[2], "nan"), "non-finite"),
])
def test_garbled_file(tmp_path, text, message):
    write_run(tmp_path, "phase.txt", make_run())
    garble(tmp_path / "phase.txt", 5000, text)
    with pytest.raises(MeasureError, match=message):
        measure.bench_phase(tmp_path, "phase.txt", STOP)


def test_missing_column(tmp_path):
    columns = make_run()
    del columns["q_n"]
    write_run(tmp_path, "phase.txt", columns)
    with pytest.raises(MeasureError, match="missing column.*q_n"):
        measure.bench_phase(tmp_path, "phase.txt", STOP)


def test_window_not_covered(tmp_path):
    write_run(tmp_path, "phase.txt", make_run(begin=185e-9))
    with pytest.raises(MeasureError, match="does not cover"):
        measure.bench_phase(tmp_path, "phase.txt", STOP)


# Start-up bench

def ramp_run(phase, growth=6e-9, seed=1, stop=STARTUP_STOP):
    envelope = lambda time: 0.8 * (time > RAMP_START) / (1 + np.exp(-(time - RAMP_START - growth) / 1e-9))
    return make_run(stop=stop, phase=phase, amplitude=envelope, begin=0.0, seed=seed)


def settling(initial, tau, start, final=90.0):
    return lambda time: np.where(time < start, initial,
                                 final - (final - initial) * np.exp(-(time - start) / tau))


def kick_run(tau=8e-9, before=0.0, seed=2):
    return make_run(stop=STARTUP_STOP, phase=settling(before, tau, KICK), begin=0.0, seed=seed)


def kick_run_shifted(shift=0.05):
    # Q outputs move by shift (V, differential) once the kick has passed, as a buffer's mean does
    # between the even mode and quadrature
    waves = kick_run()
    after = waves["time"] > KICK + 10e-9
    waves["out_qp"][after] += shift / 2
    waves["out_qn"][after] -= shift / 2
    return waves


STARTUP_RUNS = {
    "ramp_fast": lambda: ramp_run(settling(40.0, 5e-9, RAMP_START)),
    "ramp_slow": lambda: ramp_run(settling(40.0, 15e-9, RAMP_START)),
    "ramp_slow_swing": lambda: ramp_run(90.0, growth=30e-9),
    "ramp_overshoot": lambda: ramp_run(degrees_function([0, 30, 60], [40.0, 98.0, 90.0], RAMP_START)),
    "ramp_late": lambda: ramp_run(degrees_function(
        [0, 28, 32, 228, 232], [90.0, 90.0, 100.0, 100.0, 90.0], RAMP_START)),
    "ramp_never": lambda: ramp_run(degrees_function([0, 28, 32], [90.0, 90.0, 100.0], RAMP_START)),
    "kick_fast": lambda: kick_run(5e-9),
    "kick_slow": lambda: kick_run(15e-9),
    "kick_even": lambda: make_run(stop=STARTUP_STOP, phase=0.0, begin=0.0, seed=3),
    "kick_skewed": lambda: kick_run(before=2.0),
    "kick_lagging": lambda: kick_run(before=-0.5),
    "kick_shifted": kick_run_shifted,
}


@pytest.fixture(scope="module")
def startup(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")

    def run(ramp, kick):
        for name in (ramp, kick):
            if not (folder / name).exists():
                write_run(folder, name, STARTUP_RUNS[name]())
        return measure.bench_startup(folder, ramp, kick, STARTUP_STOP, RAMP_START, KICK)

    run.folder = folder
    return run


@pytest.mark.parametrize("ramp, kick", [("ramp_fast", "kick_slow"), ("ramp_slow", "kick_fast")])
def test_startup_worse_of_two(startup, ramp, kick):
    figures = startup(ramp, kick)
    ramp_ns = (5.0 if ramp == "ramp_fast" else 15.0) * np.log(10.0)
    kick_ns = (5.0 if kick == "kick_fast" else 15.0) * np.log(18.0)
    assert figures["t_quad_ramp_ns"] == pytest.approx(ramp_ns, abs=0.6)
    assert figures["t_quad_kick_ns"] == pytest.approx(kick_ns, abs=0.6)
    assert figures["t_quad_ns"] == pytest.approx(max(ramp_ns, kick_ns), abs=0.6)
    assert figures["kick_phase_deg"] == pytest.approx(0.0, abs=0.1)


RAMP_STOP = 400e-9


def test_startup_ramp_read_at_its_own_stop(startup, tmp_path):
    # a ramp that settles with 110 ns, as the gate taps do after the supply ramp: still drifting
    # at 300 ns, settled enough at 400 ns
    slow = settling(40.0, 110e-9, RAMP_START)
    write_run(tmp_path, "ramp_long", ramp_run(slow, stop=RAMP_STOP))
    write_run(tmp_path, "ramp_short", ramp_run(slow))
    write_run(tmp_path, "kick_fast", STARTUP_RUNS["kick_fast"]())
    figures = measure.bench_startup(tmp_path, "ramp_long", "kick_fast", STARTUP_STOP, RAMP_START,
                                    KICK, RAMP_STOP)
    assert figures["t_quad_ramp_ns"] == pytest.approx(110.0 * np.log(10.0), abs=1.0)
    assert figures["t_quad_ns"] == pytest.approx(figures["t_quad_ramp_ns"])
    with pytest.raises(MeasureError, match="drifts"):
        measure.bench_startup(tmp_path, "ramp_short", "kick_fast", STARTUP_STOP, RAMP_START, KICK)


@pytest.mark.parametrize("ramp, ramp_stop", [("ramp_long", None), ("ramp_short", RAMP_STOP)])
def test_startup_ramp_stop_must_match_the_file(tmp_path, ramp, ramp_stop):
    settled = settling(40.0, 5e-9, RAMP_START)
    write_run(tmp_path, "ramp_long", ramp_run(settled, stop=RAMP_STOP))
    write_run(tmp_path, "ramp_short", ramp_run(settled))
    write_run(tmp_path, "kick_fast", STARTUP_RUNS["kick_fast"]())
    with pytest.raises(MeasureError):
        measure.bench_startup(tmp_path, ramp, "kick_fast", STARTUP_STOP, RAMP_START, KICK, ramp_stop)


def test_startup_waits_for_tank_swing(startup):
    # Phase is right from the first cycles, so only the 0.25 V swing gates the entry
    expected = 30.0 - np.log(0.8 / 0.25 - 1.0)
    assert startup("ramp_slow_swing", "kick_fast")["t_quad_ramp_ns"] == pytest.approx(expected, abs=0.6)


def test_startup_missing_q_crossings():
    waves = STARTUP_RUNS["ramp_fast"]()
    gap = (waves["time"] > 105e-9) & (waves["time"] < 115e-9)
    waves["out_qp"][gap] = waves["out_qn"][gap] = 1.5
    delay = measure.time_to_quadrature(waves, RAMP_START, STARTUP_STOP, "gap")
    assert delay * 1e9 == pytest.approx(110.0, abs=0.6)


def test_startup_overshoot_counts_the_return(startup):
    assert startup("ramp_overshoot", "kick_fast")["t_quad_ramp_ns"] == pytest.approx(41.25, abs=0.6)


def test_startup_late_return(startup):
    figures = startup("ramp_late", "kick_fast")
    assert figures["t_quad_ramp_ns"] == pytest.approx(230.0, abs=0.6)
    assert figures["t_quad_ns"] == pytest.approx(230.0, abs=0.6)


def test_startup_never_returns(startup):
    with pytest.raises(MeasureError, match="ramp_never: phase leaves"):
        startup("ramp_never", "kick_fast")


def test_startup_stuck_in_even_mode(startup):
    with pytest.raises(MeasureError, match="kick_even: phase leaves"):
        startup("ramp_fast", "kick_even")


def test_startup_kick_not_in_phase(startup):
    with pytest.raises(MeasureError, match="before the kick"):
        startup("ramp_fast", "kick_skewed")
    waves = measure.read_waves(startup.folder / "kick_skewed")
    assert measure.kick_phase(waves, KICK, "kick") == pytest.approx(2.0, abs=0.05)


def test_startup_kick_phase_sign(startup):
    figures = startup("ramp_fast", "kick_lagging")
    assert figures["kick_phase_deg"] == pytest.approx(-0.5, abs=0.05)


def test_startup_kick_level_from_even_mode(startup):
    # Taken from the settled window, the level would put about 1.8 deg on this in-phase pair
    figures = startup("ramp_fast", "kick_shifted")
    assert figures["kick_phase_deg"] == pytest.approx(0.0, abs=0.1)
    waves = measure.read_waves(startup.folder / "kick_shifted")
    _, _, phases, _, _ = measure.cycles(waves, STARTUP_STOP, "kick")
    assert abs(phases[:90].mean()) > 1.0


def test_startup_kick_needs_q_before_the_kick():
    waves = kick_run()
    early = (waves["time"] > KICK - 2e-9) & (waves["time"] <= KICK)
    waves["out_qp"][early] = waves["out_qn"][early] = 1.5
    with pytest.raises(MeasureError, match="fewer than 5 whole I/Q cycles"):
        measure.kick_phase(waves, KICK, "kick")


def test_startup_kick_without_q():
    waves = kick_run()
    waves["out_qp"] = waves["out_qn"] = np.full_like(waves["time"], 1.5)
    with pytest.raises(MeasureError, match="kick Q: too few crossings"):
        measure.kick_phase(waves, KICK, "kick")


def test_startup_kick_window_not_covered():
    waves = kick_run()
    late = waves["time"] >= KICK - 2e-9
    waves = {name: values[late] for name, values in waves.items()}
    with pytest.raises(MeasureError, match="does not cover"):
        measure.kick_phase(waves, KICK, "kick")


# Command line

def run_cli(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "nouqad.measure", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env={**os.environ, **(env or {})})


def test_cli_prints_figures(pool):
    result = run_cli("phase", "--stop", "200e-9", "f20", env={"SIGNOFF_DIR": str(pool)})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["phase_error_deg", "phase_deg", "sequence", "freq_ghz"]
    assert float(figures["phase_deg"]) == pytest.approx(93.0, abs=0.05)
    assert figures["sequence"] == "1"


def test_cli_failure(pool, tmp_path):
    result = run_cli("tune", "--stop", "200e-9", "--dir", str(pool), "f18", "f20", "absent")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "absent: file is missing" in result.stderr


def test_cli_compress_keeps_the_figures(tmp_path):
    write_run(tmp_path, "lead", make_run(phase=93.0, seed=3))
    write_run(tmp_path, "lag", make_run(phase=-88.0, seed=4))
    plain = run_cli("phase", "--stop", "200e-9", "--dir", str(tmp_path), "lead")
    packed = run_cli("phase", "--stop", "200e-9", "--dir", str(tmp_path), "--compress", "lead")
    assert packed.returncode == 0, packed.stderr
    assert packed.stdout == plain.stdout
    assert not (tmp_path / "lead").exists() and (tmp_path / "lead.gz").is_file()
    assert (tmp_path / "lag").is_file() and not (tmp_path / "lag.gz").exists()
    # measured again from the gzip copy alone, and compressing it again changes nothing
    again = run_cli("phase", "--stop", "200e-9", "--dir", str(tmp_path), "--compress", "lead")
    assert again.returncode == 0, again.stderr
    assert again.stdout == plain.stdout
    other = run_cli("phase", "--stop", "200e-9", "--dir", str(tmp_path), "lag")
    assert other.stdout != plain.stdout


def test_compress_every_input(tmp_path):
    write_run(tmp_path, "lead", sequence_run(1, seq=seq_edge(60.0)))
    write_run(tmp_path, "lag", sequence_run(-1))
    result = run_cli("sequence", "--stop", "200e-9", "--release", "5e-9", "--dir", str(tmp_path),
                     "--compress", "lead", "lag")
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["lag.gz", "lead.gz", "run.log"]


def test_failed_measure_leaves_the_file(tmp_path):
    write_run(tmp_path, "cut", make_run(begin=0.0), cut=120e-9)
    result = run_cli("phase", "--stop", "200e-9", "--dir", str(tmp_path), "--compress", "cut")
    assert result.returncode == 2
    assert (tmp_path / "cut").is_file() and not (tmp_path / "cut.gz").exists()


def test_compress_that_cannot_write_fails_and_keeps_the_file(tmp_path):
    write_run(tmp_path, "phase.txt", make_run())
    (tmp_path / "phase.txt.gz").mkdir()  # the copy's name is taken by a folder
    result = run_cli("phase", "--stop", "200e-9", "--dir", str(tmp_path), "--compress", "phase.txt")
    assert result.returncode == 2
    assert "cannot be compressed" in result.stderr
    assert result.stdout == ""
    assert (tmp_path / "phase.txt").is_file()


def test_garbled_gzip_copy(tmp_path):
    write_run(tmp_path, "phase.txt", make_run())
    assert run_cli("phase", "--stop", "200e-9", "--dir", str(tmp_path), "--compress",
                   "phase.txt").returncode == 0
    packed = tmp_path / "phase.txt.gz"
    packed.write_bytes(packed.read_bytes()[: packed.stat().st_size // 2])
    with pytest.raises(MeasureError, match="cannot be read"):
        measure.bench_phase(tmp_path, "phase.txt", STOP)
    packed.write_bytes(b"not gzip at all")
    with pytest.raises(MeasureError, match="cannot be read"):
        measure.bench_phase(tmp_path, "phase.txt", STOP)


def test_cli_needs_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["phase", "--stop", "200e-9", "run.txt"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_periodic_mean_ignores_a_part_period():
    time = np.linspace(0, 20e-9, 20001)
    signal = 0.1 + 0.8 * np.sin(2 * np.pi * 2.23e9 * time + 0.3)
    assert abs(measure.time_mean(time, signal) - 0.1) > 3e-3
    assert measure.periodic_mean(time, signal) == pytest.approx(0.1, abs=2e-4)


# Startup device voltages

def test_startup_device_peak_over_whole_run(tmp_path):
    # the peak sits in the ramp, long before the read window
    ramp = ramp_run(settling(40.0, 5e-9, RAMP_START))
    ramp["vdev_gate"] = np.where(np.abs(ramp["time"] - 20e-9) < 1e-9, 1.97, 1.2)
    kicked = kick_run(5e-9)
    kicked["vdev_gate"] = np.full_like(kicked["time"], -1.5)
    write_run(tmp_path, "ramp", ramp)
    write_run(tmp_path, "kick", kicked)
    figures = measure.bench_startup(tmp_path, "ramp", "kick", STARTUP_STOP, RAMP_START, KICK)
    assert figures["vdev_max_v"] == pytest.approx(1.97)
    figures = measure.bench_startup(tmp_path, "kick", "kick", STARTUP_STOP, KICK, KICK)
    assert figures["vdev_max_v"] == pytest.approx(1.5)


def test_startup_device_columns_in_one_run_only(tmp_path):
    ramp = ramp_run(settling(40.0, 5e-9, RAMP_START))
    ramp["vdev_gate"] = np.full_like(ramp["time"], 1.2)
    write_run(tmp_path, "ramp", ramp)
    write_run(tmp_path, "kick", kick_run(5e-9))
    with pytest.raises(MeasureError, match="one startup run only"):
        measure.bench_startup(tmp_path, "ramp", "kick", STARTUP_STOP, RAMP_START, KICK)


# Sequence output

RELEASE = 5e-9
SEQ_STOP = 200e-9


def seq_edge(rise_ns, high=1.8, low=0.0):
    """seq from low to high over 100 ps at rise_ns after the release; None keeps it low."""
    if rise_ns is None:
        return lambda time: np.full_like(time, low)
    return lambda time: low + (high - low) * np.clip((time - RELEASE - rise_ns * 1e-9) / 100e-12, 0, 1)


def sequence_run(sign=1, tau=5e-9, seq=None, seed=4, supply=1.8, final=90.0):
    """I leading Q (sign 1) or lagging, settling from 40 deg at the release to final deg."""
    run = make_run(stop=SEQ_STOP, phase=lambda time: sign * settling(40.0, tau, RELEASE, final)(time),
                   begin=0.0, seed=seed, supply=supply)
    run["seq"] = (seq or seq_edge(None))(run["time"])
    return run


@pytest.fixture(scope="module")
def sequence_pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sequence")
    runs = {
        "lead_60": sequence_run(1, seq=seq_edge(60.0)),
        "lead_30": sequence_run(1, seq=seq_edge(30.0)),
        "lead_early": sequence_run(1, seq=seq_edge(2.0)),
        "lead_low": sequence_run(1),
        "lag_low": sequence_run(-1),
        "lag_high": sequence_run(-1, seq=seq_edge(20.0)),
        # seq high at first, then low from 40 ns: the lag run settles only at 40 ns
        "lag_late": sequence_run(-1, seq=lambda time: 1.8 * ((time > RELEASE) & (time < RELEASE + 40e-9))),
        "lead_toggling": sequence_run(1, seq=lambda time: 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 50e6 * time))),
        "lead_middle": sequence_run(1, seq=lambda time: np.full_like(time, 0.9)),
    }
    for seed, (name, run) in enumerate(runs.items()):
        write_run(folder, name, run)
    return folder


def test_sequence_known_delay(sequence_pool):
    figures = measure.bench_sequence(sequence_pool, "lead_60", "lag_low", SEQ_STOP, RELEASE)
    band_ns = 5.0 * np.log(10.0)
    assert figures["t_band_lead_ns"] == pytest.approx(band_ns, abs=0.6)
    assert figures["seq_time_ns"] == pytest.approx(60.1 - band_ns, abs=0.6)
    assert figures["disagreements"] == 0
    assert (figures["seq_lead"], figures["seq_lag"]) == (1, 0)
    # seq settled before the band is a delay of zero, never a negative one
    figures = measure.bench_sequence(sequence_pool, "lead_early", "lag_low", SEQ_STOP, RELEASE)
    assert figures["seq_time_ns"] == 0.0


@pytest.mark.parametrize("lead, lag, expected", [("lead_60", "lag_late", 60.1), ("lead_30", "lag_late", 40.0)])
def test_sequence_worst_of_both_runs(sequence_pool, lead, lag, expected):
    figures = measure.bench_sequence(sequence_pool, lead, lag, SEQ_STOP, RELEASE)
    assert figures["seq_time_ns"] == pytest.approx(expected - 5.0 * np.log(10.0), abs=0.6)


@pytest.mark.parametrize("lead, lag, count", [("lead_low", "lag_low", 1), ("lead_60", "lag_high", 1),
                                              ("lead_low", "lag_high", 2)])
def test_sequence_counts_disagreements(sequence_pool, lead, lag, count):
    assert measure.bench_sequence(sequence_pool, lead, lag, SEQ_STOP, RELEASE)["disagreements"] == count


@pytest.mark.parametrize("lead", ["lead_toggling", "lead_middle"])
def test_sequence_unsettled_seq_fails(sequence_pool, lead):
    with pytest.raises(MeasureError, match="not settled"):
        measure.bench_sequence(sequence_pool, lead, "lag_low", SEQ_STOP, RELEASE)


def test_sequence_runs_swapped_fail(sequence_pool):
    with pytest.raises(MeasureError, match="does not test the intended sequence"):
        measure.bench_sequence(sequence_pool, "lag_low", "lead_60", SEQ_STOP, RELEASE)


# Phase with each sequence brought up in turn

@pytest.mark.parametrize("lead_final, lag_final, worst", [(93.0, 86.0, 4.0), (82.0, 92.5, 8.0)])
def test_phase_sequences_worst_of_both(tmp_path, lead_final, lag_final, worst):
    # each sequence settles off quadrature by its own known amount, the larger in either run,
    # and past the 5 deg band too, since this bench reads a figure and not a time to the band
    write_run(tmp_path, "lead", sequence_run(1, final=lead_final))
    write_run(tmp_path, "lag", sequence_run(-1, final=lag_final))
    figures = measure.bench_phase_sequences(tmp_path, "lead", "lag", SEQ_STOP)
    assert figures["phase_error_lead_deg"] == pytest.approx(abs(lead_final - 90.0), abs=0.1)
    assert figures["phase_error_lag_deg"] == pytest.approx(abs(lag_final - 90.0), abs=0.1)
    assert figures["phase_error_deg"] == pytest.approx(worst, abs=0.1)


def test_phase_sequences_swapped_runs_fail(tmp_path):
    write_run(tmp_path, "lead", sequence_run(1, final=93.0))
    write_run(tmp_path, "lag", sequence_run(-1, final=93.0))
    with pytest.raises(MeasureError, match="does not test the intended sequence"):
        measure.bench_phase_sequences(tmp_path, "lag", "lead", SEQ_STOP)


def test_phase_sequences_missing_or_garbled_run(tmp_path):
    write_run(tmp_path, "lead", sequence_run(1, final=93.0))
    with pytest.raises(MeasureError):
        measure.bench_phase_sequences(tmp_path, "lead", "lag", SEQ_STOP)
    # a lag run cut off before the read window
    write_run(tmp_path, "lag", sequence_run(-1, final=93.0), cut=150e-9)
    with pytest.raises(MeasureError):
        measure.bench_phase_sequences(tmp_path, "lead", "lag", SEQ_STOP)
    (tmp_path / "lag").write_text("time out_ip\n1e-9 garbled\n")
    with pytest.raises(MeasureError):
        measure.bench_phase_sequences(tmp_path, "lead", "lag", SEQ_STOP)


def test_phase_sequences_command_line(tmp_path):
    write_run(tmp_path, "lead", sequence_run(1, final=93.0))
    write_run(tmp_path, "lag", sequence_run(-1, final=86.0))
    result = subprocess.run([sys.executable, "-m", "nouqad.measure", "phase-sequences", "--stop",
                             str(SEQ_STOP), "--dir", str(tmp_path), "lead", "lag"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["phase_error_deg"]) == pytest.approx(4.0, abs=0.1)


def test_sequence_missing_trace(tmp_path):
    run = sequence_run(1, seq=seq_edge(60.0))
    del run["seq"]
    write_run(tmp_path, "lead", run)
    write_run(tmp_path, "lag", sequence_run(-1))
    with pytest.raises(MeasureError, match="missing column"):
        measure.bench_sequence(tmp_path, "lead", "lag", SEQ_STOP, RELEASE)


def test_sequence_levels_follow_the_supply(tmp_path):
    # at 1.7 V a seq of 1.62 V is high, and the same seq on a 1.9 V supply is not settled
    write_run(tmp_path, "lead", sequence_run(1, seq=seq_edge(60.0, high=1.62), supply=1.7))
    write_run(tmp_path, "lag", sequence_run(-1, supply=1.7))
    assert measure.bench_sequence(tmp_path, "lead", "lag", SEQ_STOP, RELEASE)["seq_lead"] == 1
    write_run(tmp_path, "lead", sequence_run(1, seq=seq_edge(60.0, high=1.62), supply=1.9))
    with pytest.raises(MeasureError, match="not settled"):
        measure.bench_sequence(tmp_path, "lead", "lag", SEQ_STOP, RELEASE)


# Wake from power-down

def test_wake_known_time_and_device_peak(tmp_path):
    run = sequence_run(1, tau=15e-9, seq=seq_edge(80.0))
    run["vdev_gate"] = np.where(np.abs(run["time"] - 12e-9) < 0.5e-9, -1.99, 1.1)
    run["vdev_pair"] = np.full_like(run["time"], 0.9)
    write_run(tmp_path, "wake", run)
    figures = measure.bench_wake(tmp_path, "wake", SEQ_STOP, RELEASE)
    assert figures["t_wake_ns"] == pytest.approx(15.0 * np.log(10.0), abs=0.6)
    assert figures["vdev_max_v"] == pytest.approx(1.99)
    assert (figures["disagreements"], figures["seq"], figures["sequence"]) == (0, 1, 1)
    assert figures["seq_time_ns"] == pytest.approx(80.1 - 15.0 * np.log(10.0), abs=0.6)


def test_wake_wrong_seq_counts(tmp_path):
    run = sequence_run(-1, seq=seq_edge(30.0))
    run["vdev_gate"] = np.full_like(run["time"], 1.1)
    write_run(tmp_path, "wake", run)
    assert measure.bench_wake(tmp_path, "wake", SEQ_STOP, RELEASE)["disagreements"] == 1


def test_wake_needs_device_columns(tmp_path):
    write_run(tmp_path, "wake", sequence_run(1, seq=seq_edge(30.0)))
    with pytest.raises(MeasureError, match="no vdev_ columns"):
        measure.bench_wake(tmp_path, "wake", SEQ_STOP, RELEASE)


# Standby

STANDBY_STOP = 2e-6


def standby_run(current=lambda time: np.full_like(time, 1.2e-6), swing=0.0, seq=0.0, supply=1.8):
    time = np.linspace(0.0, STANDBY_STOP, 4001)
    tank = swing * np.sin(2 * np.pi * 1.97e9 * time + 0.3)
    return {
        "time": time,
        "i_p": supply + tank / 2, "i_n": supply - tank / 2,
        "q_p": supply + tank / 2, "q_n": supply - tank / 2,
        "seq": np.full_like(time, seq),
        "supply": np.full_like(time, supply),
        "supply_current": current(time) + 1e-8 * np.sin(2 * np.pi * 37e6 * time),
        "iref_pin": np.full_like(time, supply - 1e-4),
    }


def test_standby_known_current(tmp_path):
    write_run(tmp_path, "standby", standby_run())
    figures = measure.bench_standby(tmp_path, "standby", STANDBY_STOP, 0.5e-6)
    assert figures["standby_ua"] == pytest.approx(1.2, abs=0.01)
    assert figures["iref_pin_v"] == pytest.approx(1.7999)
    # a current that has settled only by the window is read as it ends
    write_run(tmp_path, "standby", standby_run(lambda time: 0.8e-6 + 5e-6 * np.exp(-time / 50e-9)))
    assert measure.bench_standby(tmp_path, "standby", STANDBY_STOP, 0.5e-6)["standby_ua"] == \
        pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize("run, message", [
    (dict(current=lambda time: 1e-6 + 1e-6 * time / STANDBY_STOP), "not settled"),
    (dict(swing=0.2), "swing"),
    (dict(seq=1.8), "seq reaches"),
])
def test_standby_rejects(tmp_path, run, message):
    write_run(tmp_path, "standby", standby_run(**run))
    with pytest.raises(MeasureError, match=message):
        measure.bench_standby(tmp_path, "standby", STANDBY_STOP, 0.5e-6)


def test_standby_missing_current(tmp_path):
    run = standby_run()
    del run["supply_current"]
    write_run(tmp_path, "standby", run)
    with pytest.raises(MeasureError, match="missing column"):
        measure.bench_standby(tmp_path, "standby", STANDBY_STOP, 0.5e-6)


def test_standby_cli_window(tmp_path):
    write_run(tmp_path, "standby", standby_run())
    result = run_cli("standby", "--stop", str(STANDBY_STOP), "--window", "3e-6", "--dir",
                     str(tmp_path), "standby")
    assert result.returncode == 2 and "does not fit" in result.stderr
    result = run_cli("standby", "--stop", str(STANDBY_STOP), "--window", "5e-7", "--dir",
                     str(tmp_path), "standby")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["standby_ua"]) == pytest.approx(1.2, abs=0.01)


def test_tune_counts_seq_disagreements(tmp_path):
    names = []
    for index, (phase, seq) in enumerate(((90.5, 1.8), (-89.0, 0.0), (91.0, 0.0), (-90.0, 0.9))):
        run = make_run(freq=(1.9 + 0.1 * index) * 1e9, phase=phase, seed=index, op_na=1.0)
        run["seq"] = np.full_like(run["time"], seq)
        names.append(write_run(tmp_path, f"run{index}", run))
    figures = measure.bench_tune(tmp_path, names, STOP)
    # the third run's seq is wrong and the fourth's sits between the rails
    assert figures["seq_disagreements"] == 2
    assert measure.bench_tune(tmp_path, names[:2], STOP)["seq_disagreements"] == 0
