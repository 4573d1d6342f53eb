#!/usr/bin/env python3
"""Escape from the kicked even mode on the core as built and on variants of its netlist.

Each variant edits a copy of the circuit: the control nodes of the two banks joined again, the
branches at z that earlier designs used (as ideal parts added to the core's netlist), or other
coupling inductors. The startup bench's kicked start runs at the cases where the even mode held
on while the design was chosen.
"""

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import run_deck
from nouqad import measure

STOP, KICK = 300e-9, 50e-9
CASES = [("tt", 1.05), ("tt", 1.2), ("ss_hot", 0.9), ("ss_hot", 1.2), ("ss_cold", 1.2), ("ss_cold", 1.35),
         ("ff_cold", 0.0)]
# the core as built over the whole band as well, since a weak spot can sit between the rows' controls
SWEEP = [(corner, round(0.15 * step, 2)) for corner in ("tt", "ss_hot", "ss_cold", "ff_cold")
         for step in range(13)]


def feed_nodes(text):
    """The bank-side node of each control feed resistor: the res_high_po instances on vcont."""
    nodes = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 3 and words[0][0] in "xX" and "res_high_po" in line and "vcont" in words[1:3]:
            nodes.append(words[2] if words[1] == "vcont" else words[1])
    if len(nodes) != 2:
        raise ValueError(f"expected two control feed resistors on vcont, found {len(nodes)}")
    return nodes


def add_lines(text, lines):
    """The core's netlist with lines added before the end of nouqad_core."""
    index = text.lower().rindex(".ends")
    return text[:index] + "\n".join(lines) + "\n" + text[index:]


def shared_control(text):
    return add_lines(text, [f"rjoin{index} vcont {node} 1m" for index, node in enumerate(feed_nodes(text))])


def coupling_inductance(text, value):
    changed = re.sub(r"(inductor l=)\S+( f=4g)", rf"\g<1>{value}\2", text)
    if changed.count(f"l={value} f=4g") != 2:
        raise ValueError("expected two coupling inductors at 4 GHz")
    return changed


def unchanged(text):
    return text


# core netlist edit and inductor file edit of each variant
VARIANTS = {
    "as built": (unchanged, unchanged),
    "one control node for both banks": (shared_control, unchanged),
    "z damped, 100 ohm and 5.6 pF": (lambda text: add_lines(text, ["rstudy z zstudy 100",
                                                                    "cstudy zstudy vss 5.6p"]), unchanged),
    "z damped, 400 ohm and 5.6 pF": (lambda text: add_lines(text, ["rstudy z zstudy 400",
                                                                    "cstudy zstudy vss 5.6p"]), unchanged),
    "z to vss through 5.6 pF": (lambda text: add_lines(text, ["cstudy z vss 5.6p"]), unchanged),
    "Lc 0.25 nH": (unchanged, lambda text: coupling_inductance(text, "0.25n")),
    "Lc 0.27 nH": (unchanged, lambda text: coupling_inductance(text, "0.27n")),
    "Lc 0.3 nH": (unchanged, lambda text: coupling_inductance(text, "0.3n")),
}


def one_run(task):
    label, corner, control, core, top = task
    folder = top / re.sub(r"\W+", "_", label) / f"{corner}_{control}"
    deck = run_deck.bench_on_circuit(folder, "startup", folder / "circuit")
    deck.write_text(deck.read_text().replace("foreach start ramp kick", "foreach start kick"))
    circuit = run_deck.copy_circuit(folder, core)
    core_edit, inductor_edit = VARIANTS[label]
    for name, edit in (("nouqad_core.spice", core_edit), ("inductor.spice", inductor_edit)):
        (circuit / name).write_text(edit((circuit / name).read_text()))
    try:
        run_deck.run(deck, corner, folder, {"vcont": control})
        kicked = measure.load_run(folder, "startup_kick", STOP)
        phase = measure.kick_phase(kicked, KICK, str(folder))
        t_quad = measure.time_to_quadrature(kicked, KICK, STOP, str(folder))
        result = f"quadrature {t_quad * 1e9:.0f} ns after the kick (I/Q {phase:+.2f} deg before it)"
    except (RuntimeError, measure.MeasureError) as error:
        result = f"fails: {str(error).split(': ', 1)[-1]}"
    return f"| {label} | {corner} | {control} | {result} |"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--core", help="netlist that stands for circuit/nouqad_core.spice "
                        "(the merged extraction of the drawn core)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    core = Path(args.core).resolve() if args.core else run_deck.ROOT / "circuit" / "nouqad_core.spice"
    source = f"the drawn core ({args.core})" if args.core else "the schematic"
    top = run_deck.ROOT / "build" / "even_mode" / ("drawn" if args.core else "schematic")
    tasks = [(label, corner, control, core, top) for label in VARIANTS for corner, control in CASES]
    sweep = [("as built", corner, control, core, top) for corner, control in SWEEP]
    with ProcessPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(one_run, tasks))
        swept = list(pool.map(one_run, sweep))
    header = ["| Core | Corner | vcont (V) | Kicked start |", "|---|---|---|---|"]
    lines = [f"Generated by scripts/even_mode.py from the kicked start of benches/startup.sp on {source}. "
             "Variants other than the core as built add ideal parts to a copy of its netlist.", "",
             "## Variants at the hard cases", ""] + header + rows
    lines += ["", "## The core as built, every 0.15 V", ""] + header + swept
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
