#!/usr/bin/env python3
"""Peak and average current density of every poly resistor, from a transient of the whole circuit."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import run_deck
from nouqad import measure

ROOT = run_deck.ROOT
DECK = ROOT / "benches" / "density.sp"
CIRCUIT = ROOT / "circuit"
CORNERS = ("ss_hot", "ff_cold")
CONTROL = 0.9
STOP = 200e-9
WAVES = "density.dat"

# current-carrying element inside each kit resistor subcircuit
BODY = {
    "sky130_fd_pr__res_high_po": "rbody",
    "sky130_fd_pr__res_generic_po": "rsky130_fd_pr__res_generic_po",
}

# kit figures in uA/um of drawn width: the most, and the preferred use
# The kit gives no figure for res_generic_po, so it is held to the P+ poly figure.
LIMITS = {
    "sky130_fd_pr__res_high_po": (500.0, 100.0),
    "sky130_fd_pr__res_generic_po": (500.0, 100.0),
}
SHORT = {"sky130_fd_pr__res_high_po": "res_high_po",
         "sky130_fd_pr__res_generic_po": "res_generic_po"}


# Netlist walk

def statements(path):
    joined = []
    for line in Path(path).read_text().splitlines():
        text = line.split("$")[0].rstrip()
        if text.lstrip().startswith("+") and joined:
            joined[-1] += " " + text.lstrip()[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            joined.append(text.strip())
    return joined


def subcircuits(folder):
    bodies, current = {}, None
    for path in sorted(Path(folder).glob("*.spice")):
        for line in statements(path):
            words = line.lower().split()
            if words[0] == ".subckt":
                current = words[1]
                bodies[current] = []
            elif words[0] == ".ends":
                current = None
            elif current and words[0].startswith("x"):
                bodies[current].append(words)
    return bodies


def poly_resistors(bodies, cell="nouqad", path="xdut"):
    """Every kit poly resistor below cell, as (path, type, w, l)."""
    if cell not in bodies:
        raise ValueError(f"subcircuit {cell} is not defined in {CIRCUIT}")
    found = []
    for words in bodies[cell]:
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        master = [word for word in words[1:] if "=" not in word][-1]
        here = f"{path}.{words[0]}"
        if master in BODY:
            found.append((here, master, float(params["w"]), float(params["l"])))
        elif master in bodies:
            found += poly_resistors(bodies, master, here)
    return found


def column(path):
    return "r_" + path.split(".", 1)[1].replace(".", "_")


def probe(path, master):
    return f"@r.{path}.{BODY[master]}[i]"


def check_deck(resistors, deck=DECK):
    """The deck must probe exactly the poly resistors of the netlist."""
    text = Path(deck).read_text().lower()
    probed = set(re.findall(r"@r\.(\S+?)\.\w+\[i\]", text))
    expected = {path for path, _, _, _ in resistors}
    problems = []
    if expected - probed:
        problems.append("not probed: " + " ".join(sorted(expected - probed)))
    if probed - expected:
        problems.append("no longer in the netlist: " + " ".join(sorted(probed - expected)))
    for path, master, _, _ in resistors:
        if path in probed and f"save {probe(path, master)}" not in text:
            problems.append(f"{path} is not saved at {probe(path, master)}")
        if path in probed and column(path) not in text.split():
            problems.append(f"{path} is not written as {column(path)}")
    if problems:
        raise ValueError(f"{deck}: " + "; ".join(problems))


# One corner

def one_corner(task):
    corner, folder, resistors = task
    directory = Path(folder) / corner
    result = {"corner": corner, "rows": []}
    try:
        run_deck.run(DECK, corner, directory, {"vcont": CONTROL})
        columns = tuple(column(path) for path, _, _, _ in resistors)
        waves = measure.load_run(directory, WAVES, STOP, measure.OUTPUTS + measure.TANKS + columns)
    except (RuntimeError, subprocess.TimeoutExpired, measure.MeasureError, OSError) as error:
        result["error"] = str(error)
        return result
    try:
        result["operation"] = measure.analyze(waves, STOP, str(directory / WAVES))
    except measure.MeasureError as error:
        result["operation_error"] = str(error).split(": ", 1)[-1]

    part = measure.select(waves, STOP - measure.WINDOW, STOP, str(directory / WAVES))
    for path, master, width, length in resistors:
        current = part[column(path)]
        peak = np.abs(current).max()
        average = abs(measure.time_mean(part["time"], current))
        result["rows"].append({"path": path, "type": master, "w": width, "l": length,
                               "peak_ua": 1e6 * peak, "average_ua": 1e6 * average})
    return result


def verdict(row):
    most, preferred = LIMITS[row["type"]]
    over = []
    if row["peak_ua"] / row["w"] > most:
        over.append("peak")
    if row["average_ua"] / row["w"] > preferred:
        over.append("average")
    return "pass" if not over else "over (" + ", ".join(over) + ")"


# Report

def report(results, resistors):
    lines = [f"Generated by scripts/density.py (make density) from benches/density.sp on the schematic, "
             f"vcont {CONTROL} V, {STOP * 1e9:.0f} ns, read over the last "
             f"{measure.WINDOW * 1e9:.0f} ns.",
             "",
             "# Poly resistor current density",
             "",
             "Every res_high_po in the design is listed with its peak and average "
             "current over the read window, divided by its drawn width. The whole oscillator runs with "
             "its buffers and mixer loads, so the buffer loads carry their switched current and the "
             "share resistors their part of the tail.",
             "",
             "The SkyWater SKY130 PDK documentation gives, under Device Details, P+ poly precision "
             "resistors, Spice Model Information, the range where the models are valid as currents up "
             "to 500 uA/um of width, with a preferred use of at most 100 uA/um. We hold the peak "
             "current to the 500 uA/um and the average to the 100 uA/um.",
             ""]
    worst = {}
    for result in results:
        lines += [f"## {result['corner']}", ""]
        if "error" in result:
            lines += [f"The run failed: {result['error']}", ""]
            continue
        if "operation" in result:
            operation = result["operation"]
            sequence = "I leads" if operation["sequence"] > 0 else "I lags"
            lines += [f"The oscillator runs at {operation['freq_ghz']:.3f} GHz with tank amplitudes of "
                      f"{operation['amplitude_i']:.3f} V (I) and {operation['amplitude_q']:.3f} V (Q), "
                      f"a phase error of {operation['phase_error_deg']:.2f} degrees, {sequence}.", ""]
        else:
            lines += [f"The measurement rejects the run ({result['operation_error']}), so the currents "
                      "below are not those of normal operation.", ""]
        lines += ["| Resistor | Type | w (um) | l (um) | Peak (uA) | Average (uA) | Peak (uA/um) | "
                  "Average (uA/um) | Kit limit, peak / average (uA/um) | Result |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for row in result["rows"]:
            most, preferred = LIMITS[row["type"]]
            result_text = verdict(row)
            lines.append(f"| {row['path'].split('.', 1)[1]} | {SHORT[row['type']]} | {row['w']:g} | "
                         f"{row['l']:g} | {row['peak_ua']:.1f} | {row['average_ua']:.1f} | "
                         f"{row['peak_ua'] / row['w']:.1f} | {row['average_ua'] / row['w']:.1f} | "
                         f"{most:.0f} / {preferred:.0f} | {result_text} |")
            worst.setdefault(row["path"], []).append(result_text)
        lines.append("")

    over = sorted(path.split(".", 1)[1] for path, texts in worst.items()
                  if any(text != "pass" for text in texts))
    failed = [result["corner"] for result in results if "error" in result]
    lines += ["## Summary", ""]
    if failed:
        lines.append(f"The run at {', '.join(failed)} failed, so the table is incomplete.")
    if over:
        lines.append(f"Over the kit's figure at one corner or more: {', '.join(over)}.")
    elif not failed:
        lines.append(f"All {len(resistors)} poly resistors are within the kit's figures at both corners.")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--dir", default="build/density")
    parser.add_argument("--out", default="results/density.md")
    args = parser.parse_args()

    resistors = poly_resistors(subcircuits(CIRCUIT))
    check_deck(resistors)
    tasks = [(corner, args.dir, resistors) for corner in CORNERS]
    with ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(one_corner, tasks))

    text = report(results, resistors)
    Path(args.out).write_text(text)
    print(text, end="")
    return 1 if any("error" in result for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
