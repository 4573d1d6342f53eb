#!/usr/bin/env python3
"""Datasheet plots: tuning, amplitude, Kvco, phase noise, phase error with mismatch, a kicked start and a wake."""

import argparse
import csv
import re
import shutil
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import run_deck
from nouqad import measure

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
STARTUP_STOP = 300e-9
STARTUP_KICK = 50e-9
STARTUP_CONTROL = 0.9
WAKE_STOP = 300e-9
WAKE_RELEASE = 5e-9
WAKE_CONTROL = 0.9
PLOTS = ("tuning", "kvco", "phase_noise", "phase_error", "startup", "wake")


def read_tuning(path):
    """Model and circuit points per corner from the model records."""
    points = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            key = (row["corner"], row["source"])
            points.setdefault(key, []).append((float(row["vcont_v"]), float(row["freq_ghz"]),
                                               float(row["amplitude_v"])))
    if not points:
        raise SystemExit(f"{path}: no points")
    return {key: np.array(sorted(values)) for key, values in points.items()}


def plot_over_control(points, column, label, title, limits, out):
    """Model lines and transistor points per corner; column 1 is frequency, 2 amplitude."""
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        model = points.get((corner, "model"))
        circuit = points.get((corner, "circuit"))
        if model is None or circuit is None:
            raise SystemExit(f"no model or circuit points for {corner}")
        axes.plot(model[:, 0], model[:, column], color=COLOURS[corner], label=f"{corner}, model")
        axes.plot(circuit[:, 0], circuit[:, column], "o", color=COLOURS[corner], mfc="none",
                  label=f"{corner}, transistors")
    for limit in limits:
        axes.axhline(limit, color="grey", lw=0.8, ls=":")
    axes.set_xlabel("vcont (V)")
    axes.set_ylabel(label)
    axes.set_title(title)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def spec_limit(name):
    """The bound of a row of the specification."""
    with open(run_deck.LIMITS, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or not {"max", "min"} & set(rows[0]):
        raise SystemExit(f"{run_deck.LIMITS}: no single bound for the row {name}")
    return rows[0].get("max", rows[0].get("min"))


def read_columns(path, columns):
    """Rows of a record's CSV per corner, sorted by control, as an array of the named columns."""
    if not Path(path).is_file():
        raise SystemExit(f"{path}: file is missing")
    points = {}
    with open(path) as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in ("corner",) + columns if column not in (reader.fieldnames or [])]
        if missing:
            raise SystemExit(f"{path}: no column {' '.join(missing)}")
        for row in reader:
            try:
                points.setdefault(row["corner"], []).append([float(row[column]) for column in columns])
            except (TypeError, ValueError):
                raise SystemExit(f"{path}: cannot read {row}") from None
    for corner in CORNERS:
        if corner not in points:
            raise SystemExit(f"{path}: no points for {corner}")
    return {corner: np.array(sorted(values)) for corner, values in points.items()}


def plot_kvco(points, out):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        axes.plot(points[corner][:, 0], points[corner][:, 1], color=COLOURS[corner], lw=1, label=corner)
    axes.set_xlabel("vcont (V)")
    axes.set_ylabel("Kvco (MHz/V)")
    axes.set_title("Kvco of the model, extracted core (make records)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def plot_phase_noise(points, limit, out):
    """Leeson term, FM term and their sum over control, one panel a corner."""
    figure, panels = plt.subplots(2, 2, figsize=(7, 5), sharex=True, sharey=True)
    for axes, corner in zip(panels.flat, CORNERS):
        values = points[corner]
        axes.plot(values[:, 0], values[:, 1], "--", color="tab:blue", lw=1, label="Leeson")
        axes.plot(values[:, 0], values[:, 2], ":", color="tab:orange", lw=1.2, label="FM, resistors")
        axes.plot(values[:, 0], values[:, 3], color="black", lw=1.2, label="sum")
        axes.axhline(limit, color="grey", lw=0.8, ls="-.")
        axes.set_title(corner, fontsize=9)
        axes.grid(alpha=0.3)
    for axes in panels[1]:
        axes.set_xlabel("vcont (V)")
    for axes in panels[:, 0]:
        axes.set_ylabel("dBc/Hz at 1 MHz")
    panels[0, 0].legend(fontsize=7)
    figure.suptitle("Phase noise at 1 MHz, model estimate, extracted core (make records)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def read_phase_row(path):
    """Phase error of every corner, control and sample from a sign-off run's values.csv."""
    values = {}
    pattern = re.compile(r"(\w+) vcont=([\d.]+) sample (\d+)")
    with open(path) as handle:
        for row in csv.reader(handle):
            if not row or row[0] != "phase_error":
                continue
            match = pattern.fullmatch(row[1])
            if not match:
                raise SystemExit(f"{path}: cannot read {row[1]!r}")
            values.setdefault(match.group(1), []).append((float(match.group(2)), float(row[2])))
    if not values:
        raise SystemExit(f"{path}: no phase_error rows; run make signoff first")
    return values


def read_seeds(path):
    """Per-seed phase errors from the 64-seed record; failed runs are left out and counted."""
    lines = Path(path).read_text().splitlines()
    try:
        start = next(number for number, line in enumerate(lines) if line.startswith("| Seed |"))
    except StopIteration:
        raise SystemExit(f"{path}: no table of seeds") from None
    names = [cell.strip() for cell in lines[start].strip("|").split("|")][1:]
    seeds = {name: [] for name in names}
    failed = {name: 0 for name in names}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")][1:]
        for name, cell in zip(names, cells):
            try:
                seeds[name].append(float(cell))
            except ValueError:
                failed[name] += 1
    return seeds, failed


def phase_bins(seeds, step=0.25, limit=5.0):
    """Histogram bins from zero past the largest seed, and at least to the limit."""
    largest = max((max(values) for values in seeds.values() if values), default=0.0)
    top = max(limit, np.ceil(largest / step) * step) + step
    return np.arange(0, top + step / 2, step)


def plot_phase(row, seeds, failed, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 4), gridspec_kw={"width_ratios": [3, 2]})
    for offset, corner in zip((-0.03, -0.01, 0.01, 0.03), CORNERS):
        points = np.array(row.get(corner, []))
        if len(points) == 0:
            raise SystemExit(f"no phase_error rows for {corner}")
        left.plot(points[:, 0] + offset, points[:, 1], "o", ms=3, color=COLOURS[corner], label=corner)
    left.axhline(5.0, color="grey", lw=0.8, ls=":")
    left.set_xlabel("vcont (V)")
    left.set_ylabel("I/Q phase error (degrees)")
    left.set_title("8 mismatch samples per point")
    left.legend(fontsize=7)
    left.grid(alpha=0.3)
    right.axvline(5.0, color="grey", lw=0.8, ls=":")
    bins = phase_bins(seeds)
    for name, values in seeds.items():
        label = f"{name} ({len(values)} runs" + (f", {failed[name]} failed)" if failed[name] else ")")
        right.hist(values, bins=bins, histtype="step", label=label)
    right.set_xlabel("I/Q phase error (degrees)")
    right.set_ylabel("seeds")
    right.set_title("64 seeds")
    right.legend(fontsize=7)
    figure.suptitle("I/Q phase error at the buffer outputs, extracted core")
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def run_bench(core, bench, control):
    """One bench at tt on the given core, in a folder of its own."""
    top = run_deck.ROOT / "build" / "plots" / bench
    shutil.rmtree(top, ignore_errors=True)
    circuit = run_deck.copy_circuit(top, core)
    (top / f"{bench}.sp").write_text(run_deck.on_circuit((run_deck.ROOT / "benches" / f"{bench}.sp").read_text(),
                                                         circuit))
    run_deck.flatten_probes(top / f"{bench}.sp", circuit)
    run_deck.run(top / f"{bench}.sp", "tt", top, {"vcont": control})
    return top


def run_startup(core):
    """The startup bench at tt on the given core; returns the kicked run's waves."""
    return measure.load_run(run_bench(core, "startup", STARTUP_CONTROL), "startup_kick", STARTUP_STOP)


def plot_wake(waves, out):
    """pd, the tank swings, the I/Q phase per cycle and seq over a wake."""
    time = waves["time"] * 1e9
    start, _, phase, present, _ = measure.cycles(waves, WAKE_STOP, "wake")
    wake = measure.time_to_quadrature(waves, WAKE_RELEASE, WAKE_STOP, "wake")
    figure, axes = plt.subplots(4, 1, figsize=(6, 6.5), sharex=True)
    axes[0].plot(time, waves["pd"], lw=0.8)
    axes[0].set_ylabel("pd (V)")
    axes[1].plot(time, waves["i_p"] - waves["i_n"], lw=0.3, label="I")
    axes[1].plot(time, waves["q_p"] - waves["q_n"], lw=0.3, alpha=0.6, label="Q")
    axes[1].set_ylabel("tank (V)")
    axes[1].legend(loc="lower right", fontsize=7)
    axes[2].plot(start[present] * 1e9, phase[present], ".", ms=2)
    for level in (85, 95, -85, -95):
        axes[2].axhline(level, color="grey", lw=0.5, ls=":")
    axes[2].set_ylabel("I over Q (deg)")
    axes[3].plot(time, waves["seq"], lw=0.8)
    axes[3].set_ylabel("seq (V)")
    axes[3].set_xlabel("time (ns)")
    for axis in axes:
        axis.axvline((WAKE_RELEASE + wake) * 1e9, color="grey", lw=0.8, ls="--")
        axis.grid(alpha=0.3)
    axes[0].set_title(f"Wake from power-down, tt, vcont {WAKE_CONTROL} V, extracted core "
                      f"(quadrature at {wake * 1e9:.0f} ns)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_startup(waves, out):
    start, _, phase, present, _ = measure.cycles(waves, STARTUP_STOP, "startup_kick")
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(start[present] * 1e9, phase[present], ".", ms=2)
    axes.axvline(STARTUP_KICK * 1e9, color="grey", lw=0.8, ls="--")
    for level in (85, 90, 95, -85, -90, -95):
        axes.axhline(level, color="grey", lw=0.5, ls=":")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("phase of I over Q (degrees)")
    axes.set_title(f"Start from the held even mode, tt, vcont {STARTUP_CONTROL} V, extracted core")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tuning", default="results/model_tuning.csv")
    parser.add_argument("--kvco", default="results/model_tuning_kvco.csv")
    parser.add_argument("--noise", default="results/phase_noise.csv")
    parser.add_argument("--values", default="build/signoff/nouqad/spec/values.csv",
                        help="values.csv of a whole sign-off run")
    parser.add_argument("--seeds", default="results/mismatch_64.md")
    parser.add_argument("--core", default="build/merged/nouqad_core.spice")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=PLOTS,
                        help="draw only these (default: every plot)")
    args = parser.parse_args()
    out = Path(args.out)

    if "tuning" in args.only:
        points = read_tuning(args.tuning)
        plot_over_control(points, 1, "frequency (GHz)", "Tuning curve, extracted core, model lines",
                          (2.0,), out / "tuning.png")
        plot_over_control(points, 2, "tank amplitude, differential peak (V)",
                          "Tank amplitude, extracted core, model lines", (0.5, 1.1), out / "amplitude.png")
    if "kvco" in args.only:
        plot_kvco(read_columns(args.kvco, ("vcont_v", "kvco_mhz_per_v")), out / "kvco.png")
    if "phase_noise" in args.only:
        plot_phase_noise(read_columns(args.noise, ("vcont_v", "leeson_dbc", "fm_dbc", "total_dbc")),
                         spec_limit("phase_noise"), out / "phase_noise.png")
    if "phase_error" in args.only:
        seeds, failed = read_seeds(args.seeds)
        plot_phase(read_phase_row(args.values), seeds, failed, out / "phase_error.png")
    if "startup" in args.only:
        try:
            waves = run_startup(args.core)
        except (RuntimeError, measure.MeasureError) as error:
            raise SystemExit(f"startup run failed: {error}") from None
        plot_startup(waves, out / "startup.png")
    if "wake" in args.only:
        try:
            folder = run_bench(args.core, "wake", WAKE_CONTROL)
            waves = measure.load_run(folder, "wake", WAKE_STOP, measure.OUTPUTS + measure.TANKS + ("seq", "pd"))
        except (RuntimeError, measure.MeasureError) as error:
            raise SystemExit(f"wake run failed: {error}") from None
        plot_wake(waves, out / "wake.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
