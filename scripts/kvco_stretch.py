#!/usr/bin/env python3
"""Kvco over vcont 0.3 to 1.5 V with a level-shifted bank control or a bank turned round."""

import argparse
import csv
import json
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import run_deck
from nouqad import measure

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
WINDOW = (0.3, 1.5)
LIMIT = 2.5
TANK_INDUCTANCE = 1.5e-9
STOP = 200e-9
RECORDS = run_deck.ROOT / "results" / "model_tuning.csv"

# Each shifter sits between vcont and the core's control port, which feeds both banks through
# their own 2.9 kohm resistors. Neither draws current from vcont.
SHIFTERS = {
    "follower": """.subckt control_shift vcont shifted vdd vss
* pfet follower in its own well
xfollower vss vcont source source sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=1.45 pd=11 ps=11
* 14 and 6 kohm pull-up, output at the tap
xpull_top vdd shifted vss sky130_fd_pr__res_high_po w=1 l=41.91
xpull_bottom shifted source vss sky130_fd_pr__res_high_po w=1 l=17.29
.ends control_shift
""",
    "native": """.subckt control_shift vcont shifted vdd vss
* degenerated native nfet, gain -1.05k/2.5k from vdd
* The native device still conducts at vcont 0, so the stage stays linear down to the
* bottom of the window.
xstage shifted vcont source vss sky130_fd_pr__nfet_03v3_nvt L=0.8 W=40 nf=8 ad=5.8 as=5.8 pd=44 ps=44
xload vdd shifted vss sky130_fd_pr__res_high_po w=2 l=5.23
xdegeneration source vss vss sky130_fd_pr__res_high_po w=2 l=14.15
.ends control_shift
""",
}

# One bank side turned round: gates on the control, channels on the tank through the same MIMs,
# with DC taps of their own at 0.64 and 0.75 of vdd so that the S/D peaks stay under the well.
TURNED_SIDE = """.subckt turned_side tank vcont vdd vss
xcl1 tank cl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2 tank cl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl3 tank cl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrl cl tap_low vss sky130_fd_pr__res_high_po w=0.35 l=2.2
xvl cl vcont cl vdd sky130_fd_pr__pfet_01v8 L=0.5 W=300 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98
xch1 tank ch sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch2 tank ch sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch3 tank ch sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrh ch tap_high vss sky130_fd_pr__res_high_po w=0.35 l=2.2
xvh ch vcont ch vdd sky130_fd_pr__pfet_01v8 L=0.5 W=300 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98
* tap ladder, 0.64 and 0.75 of vdd
xladder0 vss tap_low vss sky130_fd_pr__res_high_po w=5.73 l=66.42
xladder1 tap_low tap_high vss sky130_fd_pr__res_high_po w=5.73 l=10.35
xladder2 tap_high vdd vss sky130_fd_pr__res_high_po w=5.73 l=25.16
.ends turned_side
"""
TURNED_CONTROLS = [0.0] + [round(0.3 + 0.1 * step, 1) for step in range(13)] + [1.8]


def model_curves(path=RECORDS):
    """Model frequency (GHz) against the bank's channel voltage, from the model record."""
    curves = {}
    try:
        with open(path) as handle:
            rows = [row for row in csv.DictReader(handle) if row["source"] == "model"]
        for corner in CORNERS:
            points = sorted((float(row["vcont_v"]), float(row["freq_ghz"]))
                            for row in rows if row["corner"] == corner)
            if len(points) < 10:
                raise ValueError(f"no model curve at {corner}")
            curves[corner] = np.array(points).T
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from error
    return curves


def frequency_at(curve, channel):
    """The curve at the channel voltages, carried on its last slope above its last point."""
    volts, ghz = curve
    slope = (ghz[-1] - ghz[-2]) / (volts[-1] - volts[-2])
    inside = np.interp(channel, volts, ghz)
    return np.where(channel > volts[-1], ghz[-1] + slope * (channel - volts[-1]), inside)


def kvco(controls, ghz):
    """Kvco in MHz/V between neighbouring controls inside the window, and max over min."""
    order = np.argsort(controls)
    controls, ghz = np.asarray(controls, dtype=float)[order], np.asarray(ghz, dtype=float)[order]
    keep = (controls >= WINDOW[0] - 1e-9) & (controls <= WINDOW[1] + 1e-9)
    slopes = np.abs(np.diff(ghz[keep]) / np.diff(controls[keep])) * 1e3
    if len(slopes) < 2:
        raise ValueError("fewer than three controls in the window")
    return slopes, slopes.max() / max(slopes.min(), 1e-6)


def run_logged(deck_text, corner, folder):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    return run_deck.run(deck, corner, folder / "run"), folder / "run"


# Shifter transfer, composed with the model

def transfer(top):
    curves = model_curves()
    results = {}
    for name, shifter in SHIFTERS.items():
        deck = (f"Control shifter DC transfer\n{shifter}"
                "vsupply vdd 0 {vdd}\nvcontrol vcont 0 0\nxshift vcont shifted vdd 0 control_shift\n"
                ".control\nset num_threads=1\ndc vcontrol 0 1.8 0.05\n"
                "wrdata transfer.txt v(shifted)\n.endc\n.end\n")
        for corner in CORNERS:
            _, folder = run_logged(deck, corner, top / "transfer" / name / corner)
            data = np.loadtxt(folder / "transfer.txt")
            controls, channel = data[:, 0], data[:, 1]
            ghz = frequency_at(curves[corner], channel)
            slopes, ratio = kvco(controls, ghz)
            keep = (controls >= WINDOW[0] - 1e-9) & (controls <= WINDOW[1] + 1e-9)
            results.setdefault(name, {})[corner] = {
                "channel_window": [float(channel[keep][0]), float(channel[keep][-1])],
                "channel_max": float(channel.max()),
                "kvco_min": float(slopes.min()), "kvco_max": float(slopes.max()),
                "ratio": float(ratio),
                "range_pct": float((ghz.max() - ghz.min()) / 2 * 100),
                "ghz_at_0": float(ghz[0]), "ghz_at_1.8": float(ghz[-1]),
            }
    return results


# Large-signal C-V of one bank side, as built and turned round

def cv_deck(turned):
    if turned:
        side = TURNED_SIDE + "xside tank vcont vdd 0 turned_side\n"
        probes = ("let gate_channel = vecmax(abs(v(vcont) - v(xside.cl)))\n"
                  "let gate_well = vecmax(abs(v(vcont) - v(vdd)))\n"
                  "let channel_over_well = vecmax(v(xside.ch) - v(vdd))\n")
    else:
        side = (".include circuit/lc_core.spice\n.include circuit/tail.spice\n"
                "xreference vdd iref reference_current\n"
                "xtail vdd iref 0 nbias cbias vb_low vb_high vdd 0 tail\n"
                "xside tank vcont vb_low vb_high vdd 0 varactor_side\n")
        probes = ("let gate_channel = vecmax(abs(v(xside.gl) - v(vcont)))\n"
                  "let gate_well = vecmax(abs(v(xside.gl) - v(vdd)))\n"
                  "let channel_over_well = vecmax(v(vcont) - v(vdd))\n")
    levels = " ".join(f"{level:g}" for level in TURNED_CONTROLS)
    text = (f"Bank side C-V\n.include {run_deck.ROOT}/benches/harness.spice\n"
            + side.replace(".include circuit/", f".include {run_deck.ROOT}/circuit/") +
            ".param swing=0.45 frequency=2g\n"
            "vtank tank 0 dc {vdd} sin({vdd} {swing} {frequency})\n"
            "vcontrol vcont 0 0\nvwell vdd 0 {vdd}\n"
            ".control\nset num_threads=1\noptran 1 1 1 0 10u 0\n"
            f"foreach level {levels}\n"
            "  alter vcontrol dc = $level\n"
            "  tran 2p 150n 140n 2p\n"
            "  let quadrature = -i(vtank) * cos(2 * pi * 2e9 * time)\n"
            "  meas tran charge integ quadrature from=140n to=150n\n"
            "  let capacitance_pf = charge / 10n * 2 / (2 * pi * 2e9 * 0.45) * 1e12\n"
            + probes +
            "  echo \"point $level $&capacitance_pf $&gate_channel $&gate_well $&channel_over_well\"\n"
            "end\n.endc\n.end\n")
    return text


def capacitance(top, corners):
    curves = model_curves()
    results = {}
    for corner in corners:
        sides = {}
        for label, turned in (("as_built", False), ("turned", True)):
            log, _ = run_logged(cv_deck(turned), corner, top / "cv" / label / corner)
            points = [line.split()[1:] for line in log.splitlines() if line.startswith("point ")]
            if len(points) != len(TURNED_CONTROLS):
                raise RuntimeError(f"C-V at {corner}, {label}: {len(points)} points printed")
            sides[label] = np.array(points, dtype=float)
        # The rest of one tank side is taken from the model at vcont 0, where the bank is flat.
        volts, ghz = curves[corner]
        total_at_zero = 1 / ((2 * math.pi * ghz[0] * 1e9) ** 2 * TANK_INDUCTANCE) * 1e12
        rest_pf = total_at_zero - sides["as_built"][0, 1]
        entry = {"rest_pf": rest_pf}
        for label, data in sides.items():
            controls, side_pf = data[:, 0], data[:, 1]
            ghz_estimate = 1 / (2 * math.pi * np.sqrt(TANK_INDUCTANCE * (rest_pf + side_pf) * 1e-12)) / 1e9
            slopes, ratio = kvco(controls, ghz_estimate)
            entry[label] = {
                "controls": controls.tolist(), "side_pf": side_pf.tolist(),
                "ghz": ghz_estimate.tolist(), "ratio": float(ratio),
                "kvco_min": float(slopes.min()), "kvco_max": float(slopes.max()),
                "range_pct": float((ghz_estimate.max() - ghz_estimate.min()) / 2 * 100),
                "gate_channel_v": float(data[:, 2].max()), "gate_well_v": float(data[:, 3].max()),
                "channel_over_well_v": float(data[:, 4].max()),
            }
        results[corner] = entry
    return results


# Whole circuit with a shifter, on the drawn core

def tune_deck(shifter, control, circuit):
    text = run_deck.on_circuit((run_deck.ROOT / "benches" / "tune.sp").read_text(), circuit)
    text = text.replace(".include benches/", f".include {run_deck.ROOT}/benches/")
    text = text.replace("xfilter control_source vcont control_filter",
                        "xfilter control_source vcont control_filter\n"
                        "xshift vcont shifted vdd 0 control_shift\n" + SHIFTERS[shifter])
    text = text.replace("x y z vcont iref 0 nbias cbias vdd 0 nouqad_core",
                        "x y z shifted iref 0 nbias cbias vdd 0 nouqad_core")
    text = re.sub(r"- v\(vcont\)", "- v(shifted)", text)
    text = re.sub(r"foreach level [0-9. ]+\n", f"foreach level {control:g}\n", text)
    text = text.replace("let psupply", "let shifted = v(shifted)\n  let psupply")
    text = text.replace("wrdata tune_v$level ", "wrdata tune_v$level shifted ")
    return run_deck.flatten_probe_text(text, circuit)


def tune(top, shifter, corners, controls, core):
    circuit = run_deck.copy_circuit(top / "circuit", Path(core).resolve())
    results = {}
    for corner in corners:
        for control in controls:
            folder = top / "tune" / shifter / corner / f"vcont_{control:g}"
            _, run = run_logged(tune_deck(shifter, control, circuit), corner, folder)
            name = next(path.name for path in run.iterdir() if path.name.startswith("tune_v"))
            waves = measure.load_run(run, name, STOP, measure.OUTPUTS + measure.TANKS + ("psupply",))
            result = measure.analyze(waves, STOP, str(run))
            result["shifted_v"] = float(np.mean(waves["shifted"][-100:]))
            results.setdefault(corner, {})[f"{control:g}"] = result
            print(f"tune {shifter} {corner} vcont {control:g}: {result['freq_ghz']:.4f} GHz, "
                  f"channel {result['shifted_v']:.3f} V", flush=True)
    summary = {}
    for corner, points in results.items():
        levels = sorted(points, key=float)
        controls_run = [float(level) for level in levels]
        ghz = [points[level]["freq_ghz"] for level in levels]
        slopes, ratio = kvco(controls_run, ghz)
        summary[corner] = {
            "points": points, "ratio": float(ratio),
            "kvco": slopes.tolist(),
            "range_pct": (max(ghz) - min(ghz)) / 2 * 100,
            "vdev_max_v": max(point["vdev_max_v"] for point in points.values()),
            "amplitude": [min(min(point["amplitude_i"], point["amplitude_q"]) for point in points.values()),
                          max(max(point["amplitude_i"], point["amplitude_q"]) for point in points.values())],
            "phase_error_deg": max(point["phase_error_deg"] for point in points.values()),
            "power_mw": max(point["power_mw"] for point in points.values()),
        }
    return summary


# Noise of the shifter output

def noise(top, shifter, corners, control=0.9, offset=1e6):
    """Output noise at the bank's channel node, against one 2.9 kohm feed resistor."""
    curves = model_curves()
    deck = (f"Control shifter noise\n{SHIFTERS[shifter]}"
            "vsupply vdd 0 {vdd}\n"
            f"vcontrol vcont 0 dc {control} ac 1\n"
            "xshift vcont shifted vdd 0 control_shift\n"
            "xfeed vdd feed 0 sky130_fd_pr__res_high_po w=0.35 l=2.2\ncfeed feed 0 1p\n"
            ".control\nset num_threads=1\n"
            f"noise v(shifted) vcontrol dec 10 {offset / 10:g} {offset:g}\n"
            f"noise v(feed) vcontrol dec 10 {offset / 10:g} {offset:g}\n"
            "print noise1.frequency[10] noise1.onoise_spectrum[10] noise3.onoise_spectrum[10]\n"
            ".endc\n.end\n")
    results = {}
    for corner in corners:
        log, _ = run_logged(deck, corner, top / "noise" / shifter / corner)
        values = dict(re.findall(r"^(\S+) = (\S+)$", log, re.MULTILINE))
        if abs(float(values["noise1.frequency[10]"]) - offset) > 1:
            raise RuntimeError(f"noise at {corner}: the sweep missed {offset:g} Hz")
        shifted_density = float(values["noise1.onoise_spectrum[10]"])
        feed_density = float(values["noise3.onoise_spectrum[10]"])
        # steepest slope of the model curve inside the channel range that the shifter covers
        span = channel_span(top, shifter, corner)
        volts, ghz = curves[corner]
        slopes = np.abs(np.diff(ghz) / np.diff(volts)) * 1e9
        middle = (volts[1:] + volts[:-1]) / 2
        inside = (middle >= min(span)) & (middle <= max(span))
        steepest = float(slopes[inside].max())
        # L_FM = K^2 S / (2 fm^2) for the shifter, which moves both cores together. Each feed
        # resistor moves one core, which pulls the locked pair by about half as much, and the
        # two feeds add, so they give K^2 S / (4 fm^2) between them.
        def dbc(density, share):
            return 10 * math.log10(share * steepest ** 2 * density ** 2 / (2 * offset ** 2))
        results[corner] = {"control": control, "shifted_nv": shifted_density * 1e9,
                           "feed_nv": feed_density * 1e9, "steepest_mhz_v": steepest / 1e6,
                           "shifted_dbc": dbc(shifted_density, 1.0),
                           "feed_dbc": dbc(feed_density, 0.5)}
    return results


def channel_span(top, shifter, corner):
    """Channel voltages at vcont 0 and 1.8 V from the shifter's DC transfer."""
    data = np.loadtxt(top / "transfer" / shifter / corner / "run" / "transfer.txt")
    return float(data[0, 1]), float(data[-1, 1])


# Record

def record(parts, out):
    lines = ["Generated by scripts/kvco_stretch.py. Kvco max over min over vcont 0.3 to 1.5 V "
             f"against the stretch row's {LIMIT}, on copies of the circuit.", ""]
    if "transfer" in parts:
        lines += ["## Shifter transfer composed with the model", "",
                  "DC sweep of each shifter on the schematic (50 mV steps), its output taken as the "
                  "bank's channel voltage in the model curve of results/model_tuning.csv (model, drawn "
                  "core). Above 1.8 V of channel the curve is carried on its last slope.", "",
                  "| Shifter | Corner | Channel at vcont 0.3 / 1.5 V | Kvco min / max (MHz/V) | "
                  "Ratio | Range over 0 to 1.8 V (%) |", "|---|---|---|---|---|---|"]
        for name, corners in parts["transfer"].items():
            for corner, item in corners.items():
                low, high = item["channel_window"]
                lines.append(f"| {name} | {corner} | {low:.3f} / {high:.3f} | "
                             f"{item['kvco_min']:.1f} / {item['kvco_max']:.0f} | {item['ratio']:.3g} | "
                             f"{item['range_pct']:.1f} |")
        lines.append("")
    if "cv" in parts:
        lines += ["## Bank side C-V, as built and turned round", "",
                  "Large-signal capacitance of one bank side on the schematic (0.45 V peak at 2 GHz), "
                  "turned into frequency with 1.5 nH and the rest of the tank side taken from the model "
                  "at vcont 0.", "",
                  "| Corner | Side | Kvco min / max (MHz/V) | Ratio | Range (%) | Gate to channel (V) | "
                  "Gate to well (V) | Channel over well (V) |", "|---|---|---|---|---|---|---|---|"]
        for corner, entry in parts["cv"].items():
            for label in ("as_built", "turned"):
                item = entry[label]
                lines.append(f"| {corner} | {label.replace('_', ' ')} | {item['kvco_min']:.1f} / "
                             f"{item['kvco_max']:.0f} | {item['ratio']:.3g} | {item['range_pct']:.1f} | "
                             f"{item['gate_channel_v']:.3f} | {item['gate_well_v']:.3f} | "
                             f"{item['channel_over_well_v']:+.3f} |")
        lines += ["", "| Corner | Side | C (pF) at vcont " +
                  " / ".join(f"{level:g}" for level in TURNED_CONTROLS) + " |", "|---|---|---|"]
        for corner, entry in parts["cv"].items():
            for label in ("as_built", "turned"):
                lines.append(f"| {corner} | {label.replace('_', ' ')} | " +
                             " / ".join(f"{value:.3f}" for value in entry[label]["side_pf"]) + " |")
        lines.append("")
    for key in sorted(key for key in parts if key.startswith("noise_")):
        shifter = key.split("_", 1)[1]
        lines += [f"## Noise of the {shifter} shifter", "",
                  ".noise of the shifter output on the schematic at 1 MHz, beside one 2.9 kohm feed "
                  "resistor, and the FM terms at the steepest model slope K inside the shifter's "
                  "channel range (an estimate): K^2 S / (2 fm^2) for the shifter, which moves both "
                  "cores, and K^2 S / (4 fm^2) for the two feeds, each of which moves one core.", "",
                  "| Corner | vcont (V) | Shifter (nV/rtHz) | Feed resistor (nV/rtHz) | Steepest K "
                  "(MHz/V) | Shifter term (dBc/Hz) | Two feeds (dBc/Hz) |", "|---|---|---|---|---|---|---|"]
        for corner, item in parts[key].items():
            lines.append(f"| {corner} | {item['control']:.2f} | {item['shifted_nv']:.2f} | "
                         f"{item['feed_nv']:.2f} | {item['steepest_mhz_v']:.0f} | "
                         f"{item['shifted_dbc']:.1f} | {item['feed_dbc']:.1f} |")
        lines.append("")
    for key in sorted(key for key in parts if key.startswith("tune_")):
        shifter, _, label = key.split("_", 1)[1].partition("_")
        title = f"## Whole circuit with the {shifter} shifter, drawn core" + (f", {label}" if label else "")
        lines += [title, "",
                  "The tune bench on the merged extraction with the shifter between the control filter "
                  "and the core, one 200 ns run a control, read by nouqad/measure.py. The range is taken "
                  "over the controls run.", "",
                  "| Corner | vcont (V) | Channel (V) | f (GHz) | Amplitude I / Q (V) | Phase error (deg) |",
                  "|---|---|---|---|---|---|"]
        for corner, summary in parts[key].items():
            for level, point in sorted(summary["points"].items(), key=lambda item: float(item[0])):
                lines.append(f"| {corner} | {float(level):.2f} | {point['shifted_v']:.3f} | "
                             f"{point['freq_ghz']:.4f} | {point['amplitude_i']:.3f} / "
                             f"{point['amplitude_q']:.3f} | {point['phase_error_deg']:.2f} |")
        lines += ["", "| Corner | Kvco between controls (MHz/V) | Ratio | Range (%) | Largest device "
                  "voltage (V) | Power (mW) |", "|---|---|---|---|---|---|"]
        for corner, summary in parts[key].items():
            lines.append(f"| {corner} | {' / '.join(f'{value:.0f}' for value in summary['kvco'])} | "
                         f"{summary['ratio']:.3g} | {summary['range_pct']:.1f} | "
                         f"{summary['vdev_max_v']:.3f} | {summary['power_mw']:.2f} |")
        lines.append("")
    Path(out).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--parts", nargs="+", default=["transfer", "cv", "tune"],
                        choices=["transfer", "cv", "noise", "tune"])
    parser.add_argument("--cv-corners", nargs="+", default=["tt", "ss_cold"])
    parser.add_argument("--tune-shifter", default="native", choices=sorted(SHIFTERS))
    parser.add_argument("--tune-corners", nargs="+", default=["tt", "ss_cold"])
    parser.add_argument("--tune-label", default="", help="kept apart from the shifter's main runs")
    parser.add_argument("--tune-controls", nargs="+", type=float,
                        default=[0, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.8])
    parser.add_argument("--core", default="build/merged/nouqad_core.spice")
    parser.add_argument("--dir", default="build/kvco_stretch")
    parser.add_argument("--out", default="results/kvco_stretch.md")
    args = parser.parse_args()

    top = Path(args.dir).resolve()
    store = top / "parts.json"
    parts = json.loads(store.read_text()) if store.exists() else {}
    try:
        if "transfer" in args.parts:
            parts["transfer"] = transfer(top)
        if "cv" in args.parts:
            parts["cv"] = capacitance(top, args.cv_corners)
        if "noise" in args.parts:
            parts[f"noise_{args.tune_shifter}"] = noise(top, args.tune_shifter, args.tune_corners)
        if "tune" in args.parts:
            key = f"tune_{args.tune_shifter}" + (f"_{args.tune_label}" if args.tune_label else "")
            parts[key] = tune(top / (args.tune_label or "main"), args.tune_shifter,
                              args.tune_corners, args.tune_controls, args.core)
    except (RuntimeError, KeyError, ValueError, measure.MeasureError) as error:
        print(f"kvco_stretch: {error}", file=sys.stderr)
        return 1
    finally:
        top.mkdir(parents=True, exist_ok=True)
        store.write_text(json.dumps(parts, indent=1))
    record(parts, args.out)
    print(Path(args.out).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
