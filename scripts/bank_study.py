#!/usr/bin/env python3
"""Kvco, tuning range and supply pushing of varactor banks with more groups and other gate taps."""

import argparse
import json
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import run_deck
from nouqad import measure

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CONTROLS = [round(0.15 * step, 2) for step in range(13)]
STOP = 200e-9
PUSHING_STOP = 120e-9
PUSHING_PERIODS = 40
# the working range leaves out the first and last tenth of the frequency span
EDGE_FRACTION = 0.1
# the controls that the groups' edges can reach with the gates on the tank, a fixed window
REACH = (1.2, 1.8)
RATIO_LIMIT = 2.5
VDEV_LIMIT = 1.95
PUSHING_LIMIT = 100.0
TUNING_LIMIT = 10.0

# Every group keeps the bank's proportions as built: 9 um2 of coupling MIM and 5 um of channel
# width per finger for each um of varactor, and a gate resistor of 2.9 kohm times 300 um over
# its width, so the gate time constant and the resistors' load on the tank stay as they are.
UNIT_WIDTH = 300.0
MIM_PER_UM = 9.0
MIM_SIDE_MAX = 30.0
FINGER = 5.0

# Candidates. Taps are in volts at vdd 1.8 V: "ladder" scales them with vdd as the tail's ladder
# does, "reference" takes them from iref through poly so that they do not follow vdd, and
# "tracking" pulls them down as vdd rises. A group is (tap, width in um) with an optional third
# entry, its coupling MIM area per um of varactor.
CANDIDATES = {
    "baseline": None,
    "four_ladder": {"bias": "ladder", "groups": [(0.44, 150), (0.54, 150), (0.64, 150), (0.74, 150)]},
    "four_reference": {"bias": "reference", "groups": [(0.44, 150), (0.54, 150), (0.64, 150), (0.74, 150)]},
    "three_ladder": {"bias": "ladder", "groups": [(0.45, 300), (0.70, 100), (0.95, 300)]},
    "three_reference": {"bias": "reference", "groups": [(0.45, 300), (0.70, 100), (0.95, 300)]},
    "three_raised": {"bias": "reference", "groups": [(0.48, 300), (0.72, 100), (0.96, 300)]},
    "three_lvt": {"bias": "reference", "groups": [(0.48, 300), (0.72, 100), (0.96, 300)],
                  "mirror": {"length": 2, "device": "pfet_01v8_lvt"}},
    "three_tracking": {"bias": "tracking", "groups": [(0.48, 300), (0.72, 100), (0.96, 300)],
                       "mirror": {"length": 2, "device": "pfet_01v8_lvt"}},
}
BASELINE_GATES = ["gl", "gh"]


# Circuit copies

def res_high_po(width, ohms):
    """Length of a res_high_po of the given width for a resistance, from the kit's model."""
    length = (ohms - 345.8 / (width + 0.156)) / (325.0 / width) - 0.247
    if length < 0.5:
        raise ValueError(f"{ohms:.0f} ohm is too short for w={width}")
    return round(length, 2)


def pfet_varactor(name, gate, width):
    fingers = int(round(width / FINGER))
    if fingers % 2 or fingers < 2 or abs(fingers * FINGER - width) > 1e-6:
        raise ValueError(f"{name}: {width} um is not an even number of {FINGER:g} um fingers")
    inner, outer = fingers // 2, fingers // 2 + 1
    return (f"{name} vcont {gate} vcont vdd sky130_fd_pr__pfet_01v8 L=0.5 W={width:g} nf={fingers} "
            f"ad={inner * FINGER * 0.29:.6g} as={outer * FINGER * 0.29:.6g} "
            f"pd={inner * 2 * (FINGER + 0.29):.6g} ps={outer * 2 * (FINGER + 0.29):.6g}")


def side_text(groups):
    taps = " ".join(f"tap{index + 1}" for index in range(len(groups)))
    lines = [f".subckt varactor_side tank vcont {taps} vdd vss"]
    for index, group in enumerate(groups, start=1):
        width = group[1]
        area = (group[2] if len(group) > 2 else MIM_PER_UM) * width
        units = math.ceil(area / MIM_SIDE_MAX ** 2 - 1e-9)
        side = round(math.sqrt(area / units), 2)
        lines.append(f"* group {index}")
        lines += [f"xc{index}_{unit + 1} tank g{index} sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"
                  for unit in range(units)]
        ohms = 2900.0 * UNIT_WIDTH / width
        lines.append(f"xr{index} g{index} tap{index} vss sky130_fd_pr__res_high_po w=0.35 "
                     f"l={res_high_po(0.35, ohms)}")
        lines.append(pfet_varactor(f"xv{index}", f"g{index}", width))
    lines.append(".ends varactor_side")
    return "\n".join(lines) + "\n"


def ladder_text(levels, total=6000.0, vdd=1.8, piece_max=25.0):
    """A res_high_po ladder from vss to vdd with taps at the levels (at vdd 1.8 V)."""
    points = [0.0] + list(levels) + [vdd]
    names = ["vss"] + [f"tap{index + 1}" for index in range(len(levels))] + ["vdd"]
    lines = []
    count = 0
    for low, high, bottom, top in zip(points, points[1:], names, names[1:]):
        ohms = total * (high - low) / vdd
        pieces = 1
        while res_high_po(5.73, ohms / pieces) > piece_max:
            pieces += 1
        nodes = [bottom] + [f"{top}_piece{piece}" for piece in range(1, pieces)] + [top]
        for first, second in zip(nodes, nodes[1:]):
            lines.append(f"xrladder{count} {first} {second} vss sky130_fd_pr__res_high_po w=5.73 "
                         f"l={res_high_po(5.73, ohms / pieces)}")
            count += 1
    return "* gate tap ladder, 6 kohm\n" + "\n".join(lines) + "\n"


def reference_text(levels, units=3, length=1, device="pfet_01v8"):
    """Taps as a current of units times iref into a res_high_po string to vss."""
    current = units * 100e-6
    # 20 um per unit at L 1, widened with L to keep the same vsg
    width = 20 * length
    fingers = 4 * length

    def pfet(name, drain, count):
        inner, outer = fingers * count // 2, fingers * count // 2 + 1
        return (f"{name} {drain} tapdiode vdd vdd sky130_fd_pr__{device} L={length} W={width * count} "
                f"nf={fingers * count} ad={inner * 1.45:.6g} as={outer * 1.45:.6g} "
                f"pd={inner * 11.16:.6g} ps={outer * 11.16:.6g}")

    lines = ["* gate taps from iref",
             "* One cascoded mirror unit pulls iref through a pfet diode, whose mirror feeds",
             f"* {units} units into a poly string to vss, so the taps follow iref and the poly",
             "* corner and not vdd.",
             "xmtap_c tapdiode cbias tapsource vss sky130_fd_pr__nfet_01v8 L=0.18 W=3 nf=1 "
             "ad=0.87 as=0.87 pd=6.58 ps=6.58",
             "xmtap_l tapsource nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 "
             "ad=3.48 as=3.48 pd=24.58 ps=24.58",
             pfet("xmtap_d", "tapdiode", 1), pfet("xmtap_o", f"tap{len(levels)}", units)]
    points = [0.0] + list(levels)
    names = ["vss"] + [f"tap{index + 1}" for index in range(len(levels))]
    for index, (low, high, bottom, top) in enumerate(zip(points, points[1:], names, names[1:])):
        lines.append(f"xrtap{index} {bottom} {top} vss sky130_fd_pr__res_high_po w=5.73 "
                     f"l={res_high_po(5.73, (high - low) / current)}")
    return "\n".join(lines) + "\n"


def tracking_text(levels, units=3, sink=120e-6, sense_ohms=9200.0, **mirror):
    """Taps from iref as in reference_text, less a sink at the lowest tap that grows with vdd.

    The sink is an nfet mirror of (vdd - vgs) over a res_high_po, and the string above the
    lowest tap still carries the whole mirror current, so every tap falls by the same amount
    as vdd rises. That offsets the varactors' body effect, whose wells sit at vdd.
    """
    text = reference_text(levels, units, **mirror)
    current = units * 100e-6
    bottom = levels[0] / (current - sink)
    lines = [line for line in text.splitlines() if not line.startswith("xrtap0 ")]
    lines += ["* sink at the lowest tap, rising with vdd",
              f"xrtap0 vss tap1 vss sky130_fd_pr__res_high_po w=5.73 l={res_high_po(5.73, bottom)}",
              f"xrsense vdd sense vss sky130_fd_pr__res_high_po w=1 l={res_high_po(1, sense_ohms)}",
              "xmsense sense sense vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74",
              "xmsink tap1 sense vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74"]
    return "\n".join(lines) + "\n"


def write_circuit(folder, candidate):
    """A copy of the schematic circuit with the candidate's bank and taps; the gate nodes of one side."""
    circuit = run_deck.copy_circuit(folder)
    if candidate is None:
        return circuit, BASELINE_GATES
    groups = candidate["groups"]
    levels = [group[0] for group in groups]
    if sorted(levels) != levels:
        raise ValueError("taps must rise from the first group to the last")
    taps = " ".join(f"tap{index + 1}" for index in range(len(groups)))

    core = (circuit / "lc_core.spice").read_text()
    start = core.index("* One side of the bank")
    core = core[:start] + side_text(groups)
    (circuit / "lc_core.spice").write_text(core.replace("vb_low vb_high", taps))

    tail = (circuit / "tail.spice").read_text()
    start, end = tail.index("* Varactor bias ladder"), tail.index(".ends tail")
    bias = {"ladder": ladder_text, "reference": reference_text, "tracking": tracking_text}[candidate["bias"]](
        levels, **candidate.get("mirror", {}))
    tail = tail[:start] + bias + "\n" + tail[end:]
    (circuit / "tail.spice").write_text(tail.replace("vb_low vb_high", taps))

    top = (circuit / "nouqad_core.spice").read_text()
    (circuit / "nouqad_core.spice").write_text(top.replace("vb_low vb_high", taps))
    return circuit, [f"g{index + 1}" for index in range(len(groups))]


# Decks

def tune_deck(circuit, gates, control):
    text = run_deck.on_circuit((run_deck.ROOT / "benches" / "tune.sp").read_text(), circuit)
    text = re.sub(r"foreach level [0-9. ]+\n", f"foreach level {control:g}\n", text)
    text = re.sub(r"  let vdev_varactor_\w+ = .*\n", "", text)
    text = re.sub(r"( vdev_varactor_\w+)+", "", text)
    probes, names = [], []
    for gate in gates:
        node = f"v(xcore.xcore_i.xbank_p.{gate})"
        probes += [f"  let vdev_{gate}_gc = {node} - v(vcont)\n",
                   f"  let vdev_{gate}_gw = {node} - v(vdd)\n"]
        names += [f"vdev_{gate}_gc", f"vdev_{gate}_gw"]
    taps = [f"tap{index + 1}" for index in range(len(gates))] if gates != BASELINE_GATES \
        else ["vb_low", "vb_high"]
    probes += [f"  let level_{tap} = v(xcore.{tap})\n" for tap in taps]
    names += [f"level_{tap}" for tap in taps]
    text = text.replace("  let out_ip = v(out_ip)\n", "".join(probes) + "  let out_ip = v(out_ip)\n")
    text = re.sub(r"(wrdata tune_v\$level .*)", lambda match: match.group(1) + " " + " ".join(names), text)
    return text


def run_tune(top, name, corner, control):
    folder = top / name / "tune" / corner / f"vcont_{control:g}"
    circuit = top / name / "circuit"
    gates = json.loads((top / name / "gates.json").read_text())
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    deck = folder / "deck.sp"
    deck.write_text(tune_deck(circuit, gates, control))
    run = folder / "run"
    run_deck.run(deck, corner, run)
    output = next(path.name for path in run.iterdir() if path.name.startswith("tune_v"))
    waves = measure.load_run(run, output, STOP, measure.OUTPUTS + measure.TANKS + ("psupply",))
    result = measure.analyze(waves, STOP, str(run))
    result["taps_v"] = [float(waves[column][-1]) for column in waves if column.startswith("level_")]
    return result


def run_pushing(top, name):
    folder = top / name / "pushing"
    deck = run_deck.bench_on_circuit(folder, "pushing", top / name / "circuit")
    run_deck.run(deck, "tt", folder / "run", timeout=3600)
    outputs = sorted((path.name for path in (folder / "run").iterdir() if path.name.startswith("pushing_v")),
                     key=pushing_order)
    return measure.bench_pushing(folder / "run", outputs, PUSHING_STOP, PUSHING_PERIODS)


def pushing_order(name):
    match = re.fullmatch(r"pushing_v([0-9.]+)_s(-?[0-9.]+)", name)
    if not match:
        raise measure.MeasureError(f"unexpected pushing output {name}")
    return float(match.group(1)), float(match.group(2))


# C-V screen of single groups

SCREEN_CONTROLS = [round(0.6 + 0.05 * step, 2) for step in range(25)]
SCREEN_TAPS = [round(0.35 + 0.05 * step, 2) for step in range(13)]
SCREEN_WIDTH = 150
SCREEN_SWING = 0.4
TANK_INDUCTANCE = 1.5e-9


def library_deck():
    """One 150 um group at each screen tap, each driven by its own tank source at 2 GHz."""
    parts = []
    for index, tap in enumerate(SCREEN_TAPS):
        parts.append(side_text([(tap, SCREEN_WIDTH)]).replace("varactor_side", f"group{index}"))
        parts.append(f"vtap{index} tap{index} 0 {tap}\n"
                     f"xgroup{index} tank{index} vcont tap{index} vdd 0 group{index}\n"
                     f"vtank{index} tank{index} 0 dc {{vdd}} sin({{vdd}} {SCREEN_SWING} 2g)\n")
    readings = "".join(
        f"  let quadrature{index} = -i(vtank{index}) * cos(2 * pi * 2e9 * time)\n"
        f"  meas tran charge{index} integ quadrature{index} from=110n to=120n\n"
        f"  let pf{index} = charge{index} / 10n * 2 / (2 * pi * 2e9 * {SCREEN_SWING}) * 1e12\n"
        for index in range(len(SCREEN_TAPS)))
    values = " ".join(f"$&pf{index}" for index in range(len(SCREEN_TAPS)))
    levels = " ".join(f"{level:g}" for level in SCREEN_CONTROLS)
    return ("Single varactor groups, large-signal C-V\n" + "".join(parts) +
            "vcontrol vcont 0 0\nvwell vdd 0 {vdd}\n"
            ".control\nset num_threads=1\noptran 1 1 1 0 10u 0\n"
            f"foreach level {levels}\n  alter vcontrol dc = $level\n  tran 2p 120n 110n 2p\n"
            + readings + f"  echo \"point $level {values}\"\nend\n.endc\n.end\n")


def group_library(top, corner="tt"):
    folder = top / "library" / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(library_deck())
    log = run_deck.run(folder / "deck.sp", corner, folder / "run", timeout=3600)
    points = [line.split()[1:] for line in log.splitlines() if line.startswith("point ")]
    if len(points) != len(SCREEN_CONTROLS):
        raise RuntimeError(f"group library at {corner}: {len(points)} points printed")
    return np.array(points, dtype=float).tolist()


def screen_estimate(library, groups, reference_ghz):
    """Frequency (GHz) at the screen controls for a bank side built from library groups.

    Each group's capacitance is the library's at the nearest screen tap, scaled by its width.
    The rest of the tank side is set so that the baseline bank gives reference_ghz in depletion.
    """
    table = np.array(library, dtype=float)
    columns = {tap: table[:, index + 1] for index, tap in enumerate(SCREEN_TAPS)}

    def side(bank):
        total = np.zeros(len(table))
        for group in bank:
            tap = min(SCREEN_TAPS, key=lambda level: abs(level - group[0]))
            if abs(tap - group[0]) > 0.026:
                raise ValueError(f"tap {group[0]} V is outside the screen's taps")
            total += columns[tap] * group[1] / SCREEN_WIDTH
        return total

    baseline = side([(0.45, 300), (0.65, 300)])
    rest = 1 / ((2 * math.pi * reference_ghz * 1e9) ** 2 * TANK_INDUCTANCE) * 1e12 - baseline[0]
    return 1 / (2 * math.pi * np.sqrt(TANK_INDUCTANCE * (rest + side(groups)) * 1e-12)) / 1e9


# Figures

def kvco_steps(controls, ghz):
    """Midpoints and Kvco in MHz/V (magnitude) between neighbouring controls, sorted by control."""
    controls, ghz = np.asarray(controls, dtype=float), np.asarray(ghz, dtype=float)
    if controls.shape != ghz.shape or len(controls) < 3 or not np.isfinite(ghz).all():
        raise ValueError("Kvco needs three finite frequencies or more, one for each control")
    order = np.argsort(controls)
    controls, ghz = controls[order], ghz[order]
    if np.any(np.diff(controls) <= 0):
        raise ValueError("a control is repeated")
    return (controls[1:] + controls[:-1]) / 2, np.abs(np.diff(ghz) / np.diff(controls)) * 1e3


def working_range(controls, ghz, fraction=EDGE_FRACTION):
    """Controls where the frequency crosses into the middle of its span, lowest control first.

    The working range drops the first and last fraction of the frequency span, where the bank
    is flat in depletion or in full inversion.
    """
    controls, ghz = np.asarray(controls, dtype=float), np.asarray(ghz, dtype=float)
    order = np.argsort(controls)
    controls, ghz = controls[order], ghz[order]
    if np.any(np.diff(ghz) > 0) and np.any(np.diff(ghz) < 0):
        raise ValueError("frequency is not monotonic in the control")
    span = ghz.max() - ghz.min()
    if span <= 0:
        raise ValueError("the frequency does not tune")
    falling = ghz[-1] < ghz[0]
    level = -ghz if falling else ghz
    bottom = level.min() + fraction * span
    top = level.max() - fraction * span
    return float(np.interp(bottom, level, controls)), float(np.interp(top, level, controls))


def summary(controls, ghz):
    middles, slopes = kvco_steps(controls, ghz)
    low, high = working_range(controls, ghz)
    inside = (middles >= low) & (middles <= high)
    if inside.sum() < 2:
        raise ValueError("fewer than two control steps inside the working range")
    reach = (middles >= REACH[0]) & (middles <= REACH[1])
    return {"working_v": [low, high], "kvco": slopes.tolist(), "middles": middles.tolist(),
            "ratio_reach": float(slopes[reach].max() / slopes[reach].min()) if reach.sum() >= 2 else None,
            "inside": inside.tolist(), "kvco_min": float(slopes[inside].min()),
            "peak_kvco": float(slopes.max()), "ratio": float(slopes[inside].max() / slopes[inside].min()),
            "tuning_pct": float((max(ghz) - min(ghz)) * 1e9 / measure.NOMINAL_HZ * 100),
            "f_min_ghz": float(min(ghz)), "f_max_ghz": float(max(ghz))}


def worst(values, key):
    """The entry of values (corner to figures) with the largest figure, and that corner."""
    if not values:
        raise ValueError("no corners")
    corner = max(values, key=lambda name: values[name][key])
    return corner, values[corner][key]


# Runs

def sweep(top, names, corners, jobs):
    for name in names:
        circuit, gates = write_circuit(top / name, CANDIDATES[name])
        (top / name / "gates.json").write_text(json.dumps(gates))
    tasks = [(name, corner, control) for name in names for corner in corners for control in CONTROLS]
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {task: pool.submit(run_tune, top, *task) for task in tasks}
        for task, future in futures.items():
            name, corner, control = task
            try:
                result = future.result()
            except (RuntimeError, measure.MeasureError, StopIteration) as error:
                result = {"error": str(error)}
            results.setdefault(name, {}).setdefault(corner, {})[f"{control:g}"] = result
            shown = f"{result['freq_ghz']:.4f} GHz" if "freq_ghz" in result else result["error"]
            print(f"{name} {corner} vcont {control:g}: {shown}", flush=True)
    return results


def figures(points):
    levels = sorted(points, key=float)
    failed = [level for level in levels if "error" in points[level]]
    if failed:
        return {"error": f"runs failed at vcont {', '.join(failed)}"}
    ghz = [points[level]["freq_ghz"] for level in levels]
    result = summary([float(level) for level in levels], ghz)
    result["vdev_max_v"] = max(point["vdev_max_v"] for point in points.values())
    result["amplitude_v"] = [min(min(point["amplitude_i"], point["amplitude_q"]) for point in points.values()),
                             max(max(point["amplitude_i"], point["amplitude_q"]) for point in points.values())]
    result["phase_error_deg"] = max(point["phase_error_deg"] for point in points.values())
    result["power_mw"] = max(point["power_mw"] for point in points.values())
    result["taps_v"] = points[levels[0]]["taps_v"]
    return result


# Record

def describe(name):
    candidate = CANDIDATES[name]
    if candidate is None:
        return "two groups of 300 um, taps 0.25 and 0.361 of vdd from the tail's ladder (as built)"
    groups = ", ".join(f"{group[1]:g} um at {group[0]:.2f} V"
                       + (f" with {group[2] / MIM_PER_UM:.2g} of the coupling MIM" if len(group) > 2 else "")
                       for group in candidate["groups"])
    mirror = candidate.get("mirror", {})
    source = (f"three units of iref from a {mirror.get('device', 'pfet_01v8')} mirror at L "
              f"{mirror.get('length', 1)} into res_high_po to vss")
    how = {"ladder": "a 6 kohm ladder from vdd, so the taps scale with vdd",
           "reference": source,
           "tracking": source + ", less a sink at the lowest tap of (vdd - vgs) over 9.2 kohm, "
                       "about 110 uA at tt, so that the taps fall as vdd rises"}[candidate["bias"]]
    return f"{len(candidate['groups'])} groups ({groups}, taps given at vdd 1.8 V and nominal poly), {how}"


def record(parts, out):
    lines = ["Generated by scripts/bank_study.py from the tune bench (one control a run) and the "
             "pushing bench, on the schematic core, with the bank and its taps changed on copies of "
             "the circuit.", "",
             "Each candidate's tune runs are every 0.15 V from vcont 0 to 1.8 V, 200 ns from the operating "
             "point, read by nouqad/measure.py. Kvco is taken between neighbouring controls. The working "
             f"range is where the frequency lies inside its span less the first and last {EDGE_FRACTION * 100:g} %, "
             "and a step counts in it when its middle does. The tuning range is over 0 to 1.8 V. "
             f"Goals: ratio at most {RATIO_LIMIT}, peak Kvco under the baseline's, tuning at least "
             f"{TUNING_LIMIT:g} % with margin, largest device voltage under {VDEV_LIMIT} V and pushing "
             f"at most {PUSHING_LIMIT:g} MHz/V.", "", "## Candidates", "",
             "| Candidate | Bank a side and gate taps |", "|---|---|"]
    tune = parts.get("tune", {})
    for name in CANDIDATES:
        if name in tune or name in parts.get("pushing", {}):
            lines.append(f"| {name} | {describe(name)} |")
    lines += ["", "## Figures per corner", "",
              "| Candidate | Corner | f at vcont 0 / 1.8 V (GHz) | Tuning (%) | Working range (V) | "
              f"Kvco min / max inside (MHz/V) | Ratio | Ratio over {REACH[0]:g} to {REACH[1]:g} V | "
              "Peak Kvco (MHz/V) | Largest device voltage (V) | Amplitude (V) | Taps (V) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, corners in tune.items():
        for corner in CORNERS:
            if corner not in corners:
                continue
            points = corners[corner]
            item = figures(points)
            if "error" in item:
                lines.append(f"| {name} | {corner} | fails: {item['error']} | | | | | | | | | |")
                continue
            inside = [value for value, keep in zip(item["kvco"], item["inside"]) if keep]
            f0, f18 = points["0"]["freq_ghz"], points["1.8"]["freq_ghz"]
            lines.append(f"| {name} | {corner} | {f0:.4f} / {f18:.4f} | {item['tuning_pct']:.1f} | "
                         f"{item['working_v'][0]:.2f} to {item['working_v'][1]:.2f} | "
                         f"{min(inside):.0f} / {max(inside):.0f} | {item['ratio']:.2f} | "
                         f"{item['ratio_reach']:.2f} | "
                         f"{item['peak_kvco']:.0f} | {item['vdev_max_v']:.3f} | "
                         f"{item['amplitude_v'][0]:.3f} to {item['amplitude_v'][1]:.3f} | "
                         f"{' / '.join(f'{tap:.3f}' for tap in item['taps_v'])} |")
    lines += ["", "## Worst over the corners run", "",
              "| Candidate | Corners | Ratio | Peak Kvco (MHz/V) | Least tuning (%) | Largest device voltage (V) "
              "| Pushing at tt (MHz/V) |", "|---|---|---|---|---|---|---|"]
    for name, corners in tune.items():
        items = {corner: figures(points) for corner, points in corners.items()}
        if any("error" in item for item in items.values()):
            continue
        ratio = worst(items, "ratio")
        peak = worst(items, "peak_kvco")
        vdev = worst(items, "vdev_max_v")
        least = min(items, key=lambda corner: items[corner]["tuning_pct"])
        pushing = parts.get("pushing", {}).get(name, {}).get("pushing_mhz_per_v")
        lines.append(f"| {name} | {', '.join(corner for corner in CORNERS if corner in items)} | "
                     f"{ratio[1]:.2f} ({ratio[0]}) | {peak[1]:.0f} ({peak[0]}) | "
                     f"{items[least]['tuning_pct']:.1f} ({least}) | {vdev[1]:.3f} ({vdev[0]}) | "
                     + (f"{pushing:.0f}" if pushing is not None else "not run") + " |")
    lines += ["", "## Kvco between controls", "",
              "| Candidate | Corner | " + " | ".join(f"{0.15 * step + 0.075:.3f}" for step in range(12)) + " |",
              "|---|---|" + "---|" * 12]
    for name, corners in tune.items():
        for corner in CORNERS:
            if corner not in corners:
                continue
            item = figures(corners[corner])
            if "error" in item:
                continue
            cells = [f"**{value:.0f}**" if keep else f"{value:.0f}"
                     for value, keep in zip(item["kvco"], item["inside"])]
            lines.append(f"| {name} | {corner} | " + " | ".join(cells) + " |")
    lines += ["", "Midpoints of the steps in volts of vcont, Kvco in MHz/V, steps inside the working "
              "range in bold.", ""]
    if parts.get("library", {}).get("tt"):
        reference = tune.get("baseline", {}).get("tt", {}).get("0", {}).get("freq_ghz")
        if reference:
            picks = [index for index, level in enumerate(SCREEN_CONTROLS) if round(level / 0.15, 6).is_integer()]
            controls = [SCREEN_CONTROLS[index] for index in picks]
            lines += ["## C-V screen at tt", "",
                      f"Large-signal C-V of single {SCREEN_WIDTH} um groups at taps of "
                      f"{SCREEN_TAPS[0]:g} to {SCREEN_TAPS[-1]:g} V in 50 mV steps, each driven as a tank side "
                      f"({SCREEN_SWING} V peak at 2 GHz, ideal taps, schematic), summed for each bank and turned "
                      f"into frequency with {TANK_INDUCTANCE * 1e9:g} nH, the rest of the tank set so that the "
                      "baseline gives its tune-bench frequency at vcont 0. The three-group bank was chosen with it. "
                      "It ignores the tank's own amplitude and the gate bias that the swing rectifies, and on "
                      "the baseline it reads the peak some 15 % low.", "",
                      "| Candidate | " + " | ".join(f"{(low + high) / 2:.3f}" for low, high
                                                   in zip(controls, controls[1:])) + " | Peak (MHz/V) |",
                      "|---|" + "---|" * len(controls)]
            for name in CANDIDATES:
                if name not in tune:
                    continue
                groups = [(0.45, 300), (0.65, 300)] if CANDIDATES[name] is None else CANDIDATES[name]["groups"]
                ghz = screen_estimate(parts["library"]["tt"], groups, reference)[picks]
                slopes = np.abs(np.diff(ghz)) / 0.15 * 1e3
                lines.append(f"| {name} | " + " | ".join(f"{value:.0f}" for value in slopes)
                             + f" | {slopes.max():.0f} |")
            lines += ["", "Midpoints of the steps in volts of vcont, estimated Kvco in MHz/V.", ""]
    if parts.get("pushing"):
        lines += ["## Supply pushing at tt", "",
                  "The pushing bench at tt (vdd 1.79 and 1.81 V, noise seed 1), read over the last two "
                  f"spans of {PUSHING_PERIODS} periods up to 120 ns.", "",
                  "| Candidate | " + " | ".join(f"vcont {level} V" for level in ("0", "0.9", "1.2", "1.5", "1.8"))
                  + " | Worst (MHz/V) |", "|---|---|---|---|---|---|---|"]
        for name, item in parts["pushing"].items():
            if "error" in item:
                lines.append(f"| {name} | fails: {item['error']} | | | | | |")
                continue
            values = [item[f"pushing_mhz_per_v_{index}"] for index in range(5)]
            lines.append(f"| {name} | " + " | ".join(f"{value:+.0f}" for value in values)
                         + f" | {item['pushing_mhz_per_v']:.0f} |")
        lines.append("")
    Path(out).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--candidates", nargs="+", default=list(CANDIDATES), choices=list(CANDIDATES))
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--parts", nargs="+", default=["tune", "pushing"], choices=["screen", "tune", "pushing"])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--dir", default="build/bank_study")
    parser.add_argument("--out", default="results/bank_study.md")
    args = parser.parse_args()

    top = Path(args.dir).resolve()
    top.mkdir(parents=True, exist_ok=True)
    store = top / "parts.json"
    parts = json.loads(store.read_text()) if store.exists() else {}
    try:
        if "screen" in args.parts:
            parts.setdefault("library", {})["tt"] = group_library(top)
        if "tune" in args.parts:
            for name, corners in sweep(top, args.candidates, args.corners, args.jobs).items():
                parts.setdefault("tune", {}).setdefault(name, {}).update(corners)
        if "pushing" in args.parts:
            for name in args.candidates:
                circuit, gates = write_circuit(top / name, CANDIDATES[name])
                (top / name / "gates.json").write_text(json.dumps(gates))
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                futures = {name: pool.submit(run_pushing, top, name) for name in args.candidates}
                for name, future in futures.items():
                    try:
                        parts.setdefault("pushing", {})[name] = future.result()
                    except (RuntimeError, measure.MeasureError) as error:
                        parts.setdefault("pushing", {})[name] = {"error": str(error)}
                    print(f"pushing {name}: {parts['pushing'][name]}", flush=True)
    finally:
        # another run of the study may have stored its own results meanwhile
        stored = json.loads(store.read_text()) if store.exists() else {}
        for part, entries in parts.items():
            for name, value in entries.items():
                if part == "tune":
                    stored.setdefault(part, {}).setdefault(name, {}).update(value)
                else:
                    stored.setdefault(part, {})[name] = value
        parts = stored
        store.write_text(json.dumps(parts, indent=1))
    record(parts, args.out)
    print(Path(args.out).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
