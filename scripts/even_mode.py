#!/usr/bin/env python3
"""Escape from the kicked even mode, with the inductors on and off their values."""

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import run_deck
from nouqad import measure

STOP, RAMP_STOP, KICK, RAMP_START = 300e-9, 400e-9, 50e-9, 2e-9
LIMIT_NS = 200.0
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CONTROLS = tuple(round(0.15 * step, 2) for step in range(13))
SEEDS = tuple(range(1, 9))
OFF_SEEDS = (1, 2)
# coupling inductor scales over which the window's edges are looked for, and the controls there
EDGE_SCALES = (0.8, 0.85, 0.9, 1.1, 1.15, 1.2)
EDGE_CONTROLS = (0.6, 0.9, 1.05, 1.2, 1.5, 1.8)
# inductors of one die move together, so all six off together is a case of its own
OFF_VALUE = {
    "coupling 5 % low": {"coupling_scale": 0.95},
    "coupling 5 % high": {"coupling_scale": 1.05},
    "tank 5 % low": {"tank_scale": 0.95},
    "tank 5 % high": {"tank_scale": 1.05},
    "all six 5 % low": {"inductor_scale": 0.95},
    "all six 5 % high": {"inductor_scale": 1.05},
}


def coupling_nh(path=run_deck.ROOT / "circuit" / "inductor.spice"):
    """The coupling inductors' value in nH, as coupling_inductors places them."""
    values = set(re.findall(r"^xlc_[xy] \S+ \S+ inductor l=([\d.]+)n f=4g", Path(path).read_text(), re.MULTILINE))
    if len(values) != 1:
        raise ValueError(f"{path}: expected two equal coupling inductors, found {sorted(values)}")
    return float(values.pop())


def one_run(task):
    """Time to quadrature in ns after the ramp or the kick, or None with the reason it failed."""
    top, core, corner, control, start, seed, scales = task
    name = "_".join(f"{key}{value}" for key, value in sorted(scales.items())) or "nominal"
    folder = top / name / f"{corner}_{control}_{start}_seed{seed}"
    deck = run_deck.bench_on_circuit(folder, "startup", folder / "circuit")
    deck.write_text(deck.read_text().replace("foreach start ramp kick", f"foreach start {start}"))
    run_deck.flatten_probes(deck, run_deck.copy_circuit(folder, core))
    try:
        run_deck.run(deck, corner, folder, {"vcont": control, **scales}, seed=seed)
        stop = RAMP_STOP if start == "ramp" else STOP
        waves = measure.load_run(folder, f"startup_{start}", stop)
        if start == "kick":
            phase = measure.kick_phase(waves, KICK, str(folder))
            if abs(phase) > measure.MAX_KICK_DEG:
                return task, None, f"{phase:+.2f} deg before the kick"
        t_quad = measure.time_to_quadrature(waves, KICK if start == "kick" else RAMP_START, stop,
                                            str(folder))
        return task, t_quad * 1e9, ""
    except (RuntimeError, measure.MeasureError) as error:
        return task, None, str(error).split(": ", 1)[-1]


def cell(result):
    _, t_ns, reason = result
    if t_ns is None:
        return f"fails ({reason})"
    return f"{t_ns:.0f}" + ("" if t_ns <= LIMIT_NS else " (over 200)")


def worst(results):
    """The slowest of a set of runs, a failed run counting as slowest of all."""
    return max(results, key=lambda result: float("inf") if result[1] is None else result[1])


def window(corner, start, edges):
    """The lowest and highest scales that pass with every scale between them and 1 passing."""
    passes = {1.0: True}
    for result in edges:
        task, t_ns, _ = result
        if task[2] == corner and task[4] == start:
            scale = task[6]["coupling_scale"]
            ok = t_ns is not None and t_ns <= LIMIT_NS
            passes[scale] = passes.get(scale, True) and ok
    scales = sorted(passes)
    centre = scales.index(1.0)
    low = high = centre
    while low > 0 and passes[scales[low - 1]]:
        low -= 1
    while high < len(scales) - 1 and passes[scales[high + 1]]:
        high += 1
    return scales[low], scales[high]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--core", help="netlist that stands for circuit/nouqad_core.spice "
                        "(the merged extraction of the drawn core)")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    core = Path(args.core).resolve() if args.core else None
    source = f"the drawn core ({args.core})" if args.core else "the schematic"
    top = run_deck.ROOT / "build" / "even_mode" / ("drawn" if args.core else "schematic")
    corners = args.corners
    lc_nh = coupling_nh()

    with ProcessPoolExecutor(args.jobs) as pool:
        def run_all(tasks):
            return list(pool.map(one_run, tasks))

        # the whole band, both starts, nominal inductors
        sweep = run_all([(top, core, corner, control, start, 1, {}) for corner in corners
                         for control in CONTROLS for start in ("ramp", "kick")])
        slowest = {}
        for corner in corners:
            here = [result for result in sweep if result[0][2] == corner]
            slowest[corner] = worst(here)[0][3]

        # noise realisations at each corner's slowest control
        seeded = run_all([(top, core, corner, slowest[corner], start, seed, {}) for corner in corners
                          for start in ("ramp", "kick") for seed in SEEDS[1:]])
        seeded += [result for result in sweep if result[0][3] == slowest[result[0][2]]]

        # inductors off their values at the slowest control, both starts, every seed
        off = run_all([(top, core, corner, slowest[corner], start, seed, scales) for corner in corners
                       for scales in OFF_VALUE.values() for start in ("ramp", "kick")
                       for seed in OFF_SEEDS])

        # the window's edges in Lc, both starts over the controls where the even mode is hardest
        edges = run_all([(top, core, corner, control, start, 1, {"coupling_scale": scale})
                         for corner in corners for scale in EDGE_SCALES for control in EDGE_CONTROLS
                         for start in ("ramp", "kick")])

    lines = [f"Generated by scripts/even_mode.py from benches/startup.sp on {source}. Times are "
             "in ns from the start of the supply ramp or from the kick, seed 1 unless a row says "
             "otherwise; the row limit is 200 ns, and a run that leaves the 5 degree band in its "
             "last 20 ns, or takes more than about 230 ns, fails.", "",
             "## Nominal inductors, every 0.15 V", ""]
    rows = []
    for corner in corners:
        for control in CONTROLS:
            pair = {result[0][4]: result for result in sweep
                    if result[0][2] == corner and result[0][3] == control}
            rows.append([corner, control, cell(pair["ramp"]), cell(pair["kick"])])
    lines += table(["Corner", "vcont (V)", "Ramp start", "Kicked start"], rows)

    lines += ["", "## Eight noise seeds at each corner's slowest control", ""]
    rows = []
    for corner in corners:
        for start in ("ramp", "kick"):
            here = sorted((result for result in seeded if result[0][2] == corner and result[0][4] == start),
                          key=lambda result: result[0][5])
            rows.append([corner, slowest[corner], start, ", ".join(cell(result) for result in here),
                         cell(worst(here))])
    lines += table(["Corner", "vcont (V)", "Start", "Seeds 1 to 8", "Slowest"], rows)

    lines += ["", "## Inductors 5 % off their values at each corner's slowest control, seeds 1 and 2", ""]
    rows = []
    for corner in corners:
        for label, scales in OFF_VALUE.items():
            for start in ("ramp", "kick"):
                here = [result for result in off if result[0][2] == corner and result[0][6] == scales
                        and result[0][4] == start]
                failed = sum(result[1] is None or result[1] > LIMIT_NS for result in here)
                rows.append([corner, slowest[corner], label, start, cell(worst(here)),
                             f"{failed} of {len(here)}"])
    lines += table(["Corner", "vcont (V)", "Inductors", "Start", "Slowest", "Over 200 ns"], rows)

    lines += ["", f"## The window in Lc around {lc_nh:.3f} nH, both starts over vcont "
              f"{EDGE_CONTROLS[0]} to {EDGE_CONTROLS[-1]} V", ""]
    rows = []
    for corner in corners:
        for scale in EDGE_SCALES:
            row = [corner, f"{scale:.2f}", f"{lc_nh * scale:.3f}"]
            for start in ("ramp", "kick"):
                here = [result for result in edges if result[0][2] == corner and result[0][4] == start
                        and result[0][6]["coupling_scale"] == scale]
                slow = worst(here)
                row += [slow[0][3], cell(slow)]
            rows.append(row)
    lines += table(["Corner", "Lc scale", "Lc (nH)", "Slowest ramp vcont (V)", "Ramp start there",
                    "Slowest kick vcont (V)", "Kicked start there"], rows)
    rows = []
    for corner in corners:
        for start in ("ramp", "kick"):
            low, high = window(corner, start, edges)
            rows.append([corner, start, f"{lc_nh * low:.3f} ({100 * (low - 1):+.0f} %)",
                         f"{lc_nh * high:.3f} ({100 * (high - 1):+.0f} %)"])
    lines += ["", "Passing scales reached from the nominal value without a failure between:", ""]
    lines += table(["Corner", "Start", "Lowest Lc passing (nH)", "Highest Lc passing (nH)"], rows)

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
