#!/usr/bin/env python3
"""Run one bench deck in plain ngspice at a corner of the specification, for design studies."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "nouqad.limits.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
LEVELS = {"high": "high", "low": "low", None: "nom"}
RESCAP = {"high": "high", "low": "low", None: "typical"}


# Cases inside the specification's operating range that its corner list leaves out: fast
# transistors at the lowest supply and coldest temperature, with res and cap low, where the lock
# at the top of the band is weakest.
STUDY_CORNERS = {
    "ff_cold_1v7": {"name": "ff_cold_1v7", "process": "ff", "vdd": 1.7, "temp": 0,
                    "res": "low", "cap": "low"},
}


def corners():
    with open(LIMITS, "rb") as handle:
        listed = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    return {**listed, **STUDY_CORNERS}


def header(corner, params, sample=0, seed=None):
    """Model header; a sample above 0 switches the kit's mismatch on with that seed.

    seed sets the bench noise alone, without mismatch, and defaults to the sample.
    """
    process = corner["process"]
    res, cap = corner.get("res"), corner.get("cap")
    lines = [f"* {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C",
             f".param MC_MM_SWITCH={1 if sample else 0} MC_PR_SWITCH=0 corner_factor=1 "
             "process_mc_factor=1 mismatch_factor=1",
             # trrandom takes its seed from the clock unless one is set
             f".option seed={seed or sample or 1}"]
    continuous = MODELS / "continuous"
    lines += [f".include {continuous}/parameters_fet_{process}.spice",
              f".include {continuous}/parameters_res_{LEVELS[res]}.spice",
              f".include {continuous}/parameters_cap_{LEVELS[cap]}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines += [f".include {MODELS}/corners/{process}.spice",
              f".include {MODELS}/corners/{process}/specialized_cells.spice",
              f".include {MODELS}/rescap/{rescap}.spice",
              f".include {MODELS}/rescap/{rescap}__lin.spice",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return lines


def deck_text(deck, corner, params, sample=0, seed=None):
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        body.append(f".include {ROOT / match.group(1)}" if match else line)
        if re.match(r"\s*\.param\s", line, re.IGNORECASE):
            # the study's own values win over the deck's defaults
            names = re.findall(r"(\w+)\s*=", line)
            if any(name in params for name in names):
                body.pop()
                kept = [f"{name}={value}" for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)
                        if name not in params]
                if kept:
                    body.append(".param " + " ".join(kept))
    return "\n".join([lines[0]] + header(corner, params, sample, seed) + body) + "\n"


# Schematic files whose drawn cells' merged extractions stand in for them in the studies. The
# detector's file also holds its input stage, which the phase and startup benches place alone.
DRAWN = {
    "nouqad_buffer.spice": ["nouqad_buffer"],
    "seq_detect.spice": ["seq_detect", "seq_input"],
}


def copy_circuit(folder, core=None, source=ROOT / "circuit"):
    """A copy of the circuit files in folder/circuit. Given core (the merged core extraction),
    every drawn cell is taken from the merged extraction beside it, in place of its schematic."""
    circuit = Path(folder) / "circuit"
    shutil.rmtree(circuit, ignore_errors=True)
    shutil.copytree(source, circuit)
    if core:
        merged = Path(core).parent
        shutil.copy(core, circuit / "nouqad_core.spice")
        for name, cells in DRAWN.items():
            paths = [merged / f"{cell}.spice" for cell in cells]
            missing = [str(path) for path in paths if not path.exists()]
            if missing:
                raise FileNotFoundError(f"no merged extraction {', '.join(missing)}: run make extracted")
            (circuit / name).write_text("".join(path.read_text() for path in paths))
    return circuit


def on_circuit(text, circuit):
    """A bench deck's text with its circuit/ includes taken from the folder circuit instead."""
    return text.replace(".include circuit/", f".include {circuit}/")


def bench_on_circuit(folder, bench, circuit):
    """A fresh folder holding a copy of benches/BENCH.sp whose circuit includes come from circuit."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    deck = folder / f"{bench}.sp"
    deck.write_text(on_circuit((ROOT / "benches" / f"{bench}.sp").read_text(), circuit))
    return deck


def flatten_probe_text(text, circuit):
    """A deck's text with its probes below the core's instances renamed, where the extraction in
    circuit has flattened them (xcore.xcore_i.xbank_p.gl becomes xcore.xcore_i_xbank_p_gl)."""
    if "xcore_i_xbank_p_gl" in (Path(circuit) / "nouqad_core.spice").read_text():
        return text.replace("xcore.xcore_i.xbank_p.", "xcore.xcore_i_xbank_p_")
    return text


def flatten_probes(deck, circuit):
    """The same, in place on a deck file."""
    deck = Path(deck)
    deck.write_text(flatten_probe_text(deck.read_text(), circuit))
    return deck


def run(deck, corner_name, directory, params=None, timeout=1800, corner=None, sample=0, seed=None):
    # a corner dict (process, vdd, temp, res, cap) runs a case that the specification does not list
    if corner is None:
        corner = corners()[corner_name]
    else:
        corner = {"name": corner_name, **corner}
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "run.sp").write_text(deck_text(deck, corner, params or {}, sample, seed))
    # The sign-off reads the kit in HSPICE-compatible mode, and without it ngspice rejects the
    # latch devices of the sequence detector at ff_cold (u0 below zero)
    (directory / ".spiceinit").write_text("set ngbehavior=hsa\n")
    with open(directory / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=directory, stdout=log,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = (directory / "run.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed in {directory} (see run.log)")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--param", action="append", default=[], help="name=value")
    args = parser.parse_args()
    params = dict(item.split("=", 1) for item in args.param)
    try:
        print(run(args.deck, args.corner, args.dir, params), end="")
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
