#!/usr/bin/env python3
"""gm/ID tables of the SKY130 1.8 V transistors from ngspice, and a lookup into them."""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

DEVICES = ("nfet_01v8", "pfet_01v8")

# corner name: (model section, temperature in C)
CORNERS = {
    "tt": ("tt", 27),
    "ss_hot": ("ss", 85),
    "ss_cold": ("ss", 0),
    "ff_cold": ("ff", 0),
}

LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0)
VDS_VALUES = (0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2)
VGS_STOP = 1.8
VGS_STEP = 0.01

# Characterisation devices: 4 fingers of each width that the circuits use (2 um buffer
# input, 3 um mirror cascodes, 5 um pair, 12 um mirror bottoms), so the density includes the
# sidewall and overlap shares of a multi-finger layout.
FINGER_WIDTHS = (2.0, 3.0, 5.0, 12.0)
FINGERS = 4

OP_PARAMS = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgso", "cgdo", "cgbo", "capbd")

# The pfet rows hold magnitudes of its voltages and current, so they read like
# the nfet rows. cgd_per_um is the gate overlap alone (its saturated value) and
# cdb_per_um the drain junction.
COLUMNS = ("device", "corner", "temp_c", "l_um", "w_um", "nf", "vgs", "vds",
           "id_per_um", "gm_id", "gm_gds", "gds_per_um", "gm_per_um", "ft_hz",
           "cgg_per_um", "cgd_per_um", "cdb_per_um", "vth", "vdsat")

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_OUT = ROOT / "build" / "gmid"


def diffusion(width, fingers):
    """Drain and source area and perimeter from the finger count (um, um^2)."""
    wf = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return (drains * wf * 0.29, sources * wf * 0.29,
            2 * drains * (wf + 0.29), 2 * sources * (wf + 0.29))


def model_library():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise SystemExit(f"gmid: model library not found: {lib}")
    return lib


def instance_name(device, index):
    return f"x{device[0]}{index}"


def op_vector(device, index, param):
    return f"@m.{instance_name(device, index)}.msky130_fd_pr__{device}[{param}]"


def geometry(finger):
    width = finger * FINGERS
    ad, as_, pd, ps = diffusion(width, FINGERS)
    return f"W={width:g} nf={FINGERS} ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}"


def write_deck(path, corner, data_file):
    section, temp = CORNERS[corner]
    lines = [f"gm/ID characterisation {corner}",
             f".lib {model_library()} {section}",
             f".temp {temp}",
             "vg g 0 0",
             "eg gp 0 g 0 -1"]
    saves = []
    index = 0
    points = []
    for device in DEVICES:
        for finger in FINGER_WIDTHS:
            for length in LENGTHS:
                for vds in VDS_VALUES:
                    name = instance_name(device, index)
                    shape = f"L={length:g} {geometry(finger)}"
                    if device.startswith("n"):
                        lines.append(f"vd{index} d{index} 0 {vds:g}")
                        lines.append(f"{name} d{index} g 0 0 sky130_fd_pr__{device} {shape}")
                    else:
                        lines.append(f"vd{index} d{index} 0 {-vds:g}")
                        lines.append(f"{name} d{index} gp 0 0 sky130_fd_pr__{device} {shape}")
                    saves.extend(op_vector(device, index, p) for p in OP_PARAMS)
                    points.append((device, finger, length, vds, index))
                    index += 1

    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("option numdgt=7")
    for start in range(0, len(saves), 8):
        lines.append("save " + " ".join(saves[start:start + 8]))
    lines.append(f"dc vg 0 {VGS_STOP:g} {VGS_STEP:g}")
    # wrdata takes a long vector list badly, so we write one file per device
    for device, finger, length, vds, index in points:
        vectors = " ".join(op_vector(device, index, p) for p in OP_PARAMS)
        lines.append(f"wrdata {data_file}.{index} {vectors}")
    lines.append(".endc")
    lines.append(".end")
    path.write_text("\n".join(lines) + "\n")
    return points


def read_data(path):
    """wrdata file with a header line: returns {column: [values]}."""
    if not path.is_file():
        raise RuntimeError(f"no data file {path.name}")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    columns = {name: [] for name in header}
    for row in rows[1:]:
        fields = row.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise RuntimeError(f"{path.name}: ragged row")
        for name, value in zip(header, fields):
            columns[name].append(float(value))
    if not columns[header[0]]:
        raise RuntimeError(f"{path.name}: no rows")
    return header, columns


def table_rows(device, corner, finger, length, vds, header, columns):
    scale = columns[header[0]]
    values = {}
    for param in OP_PARAMS:
        matches = [h for h in header if h.endswith(f"[{param}]")]
        if len(matches) != 1:
            raise RuntimeError(f"{device} {corner}: vector {param} missing")
        values[param] = columns[matches[0]]
    width = finger * FINGERS
    rows = []
    for k, vg in enumerate(scale):
        current = abs(values["id"][k])
        gm = values["gm"][k]
        gds = values["gds"][k]
        # the model's cgg leaves out the overlaps, which are a third of the total
        cgg = values["cgg"][k] + values["cgso"][k] + values["cgdo"][k] + values["cgbo"][k]
        for number in (current, gm, gds, cgg):
            if not math.isfinite(number):
                raise RuntimeError(f"{device} {corner} L={length}: non-finite value")
        rows.append({
            "device": device, "corner": corner, "temp_c": CORNERS[corner][1],
            "l_um": length, "w_um": width, "nf": FINGERS,
            "vgs": round(abs(vg), 4), "vds": vds,
            "id_per_um": current / width,
            "gm_id": gm / current if current > 0 else 0.0,
            "gm_gds": gm / gds if gds > 0 else 0.0,
            "gds_per_um": gds / width,
            "gm_per_um": gm / width,
            "ft_hz": gm / (2 * math.pi * cgg) if cgg > 0 else 0.0,
            "cgg_per_um": cgg / width,
            "cgd_per_um": values["cgdo"][k] / width,
            "cdb_per_um": values["capbd"][k] / width,
            "vth": abs(values["vth"][k]),
            "vdsat": abs(values["vdsat"][k]),
        })
    return rows


def build(out_dir):
    out_dir = out_dir.resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="gmid_", dir=out_dir))
    jobs = {}
    for corner in CORNERS:
        deck = work / f"{corner}.sp"
        points = write_deck(deck, corner, f"{corner}.dat")
        log = open(work / f"{corner}.log", "w")
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=work,
                                       stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise SystemExit(f"gmid: cannot start ngspice: {error}")
        jobs[corner] = (process, points, log)

    failed = []
    tables = {}
    for corner, (process, points, log) in jobs.items():
        process.wait()
        log.close()
        text = (work / f"{corner}.log").read_text(errors="replace")
        if process.returncode != 0 or "\nError" in text or "error:" in text.lower():
            failed.append(f"{corner}: ngspice exit {process.returncode}, see {work / (corner + '.log')}")
            continue
        try:
            for device, finger, length, vds, index in points:
                header, columns = read_data(work / f"{corner}.dat.{index}")
                tables.setdefault((device, corner), []).extend(
                    table_rows(device, corner, finger, length, vds, header, columns))
        except RuntimeError as error:
            failed.append(f"{corner}: {error}")
    if failed:
        for line in failed:
            print(f"gmid: {line}", file=sys.stderr)
        return 1

    for (device, corner), rows in sorted(tables.items()):
        target = out_dir / f"{device}_{corner}.csv"
        with open(target, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=COLUMNS)
            writer.writeheader()
            for row in rows:
                writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                                 for key, value in row.items()})
        print(f"wrote {target} ({len(rows)} rows)")

    for item in work.iterdir():
        item.unlink()
    work.rmdir()
    return 0


def load_table(out_dir, device, corner):
    path = out_dir / f"{device}_{corner}.csv"
    if not path.is_file():
        raise SystemExit(f"gmid: no table {path}, build it first with scripts/gmid.py")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"gmid: table {path} is empty")
    return rows


def interpolate(x, x0, x1, y0, y1):
    if x1 == x0:
        return y0
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def point_on_curve(curve, key, target):
    """Interpolated row where curve[key] reaches target.

    For gm/ID only the branch above the peak (moderate and strong inversion) is
    searched, because the weak-inversion side gives the same gm/ID at a useless
    current density.
    """
    if key == "gm_id":
        peak = max(range(len(curve)), key=lambda k: curve[k]["gm_id"])
        curve = curve[peak:]
    for first, second in zip(curve, curve[1:]):
        a, b = first[key], second[key]
        if (a - target) * (b - target) <= 0 and a != b:
            return {name: interpolate(target, a, b, first[name], second[name]) for name in first}
    raise SystemExit(f"gmid: {key} = {target:g} is outside the table")


def lookup(argv):
    parser = argparse.ArgumentParser(prog="gmid.py lookup")
    parser.add_argument("device", choices=DEVICES)
    parser.add_argument("corner", choices=tuple(CORNERS))
    parser.add_argument("length", type=float, help="channel length in um")
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument("--gm-id", type=float)
    group.add_argument("--vgs", type=float)
    group.add_argument("--id-per-um", type=float, help="current density in A/um")
    parser.add_argument("--vds", type=float, default=0.6)
    parser.add_argument("--finger", type=float, default=2.0, help="finger width in um")
    parser.add_argument("--dir", type=Path, default=DEFAULT_OUT)
    args = parser.parse_args(argv)

    rows = load_table(args.dir, args.device, args.corner)
    numeric = [name for name in COLUMNS if name not in ("device", "corner")]
    rows = [{name: float(row[name]) for name in numeric} for row in rows]
    if args.finger not in FINGER_WIDTHS:
        raise SystemExit(f"gmid: finger {args.finger:g} um not in table, have "
                         f"{', '.join(f'{finger:g}' for finger in FINGER_WIDTHS)}")
    rows = [row for row in rows if abs(row["w_um"] / row["nf"] - args.finger) < 1e-6]
    rows = [row for row in rows if abs(row["l_um"] - args.length) < 1e-6]
    if not rows:
        raise SystemExit(f"gmid: length {args.length:g} not in table, have {', '.join(str(l) for l in LENGTHS)}")

    drains = sorted({row["vds"] for row in rows})
    below = max([v for v in drains if v <= args.vds + 1e-9], default=drains[0])
    above = min([v for v in drains if v >= args.vds - 1e-9], default=drains[-1])
    if args.gm_id is not None:
        key, target = "gm_id", args.gm_id
    elif args.vgs is not None:
        key, target = "vgs", args.vgs
    else:
        key, target = "id_per_um", args.id_per_um

    found = []
    for vds in (below, above):
        curve = sorted((row for row in rows if row["vds"] == vds), key=lambda row: row["vgs"])
        found.append(point_on_curve(curve, key, target))
    result = {name: interpolate(args.vds, below, above, found[0][name], found[1][name])
              for name in found[0]}

    print(f"{args.device} {args.corner} L={args.length:g} um, {args.finger:g} um fingers, vds={args.vds:g} V")
    print(f"gm_id = {result['gm_id']:.3g} 1/V")
    print(f"id_per_um = {result['id_per_um'] * 1e6:.4g} uA/um")
    print(f"vgs = {result['vgs']:.4g} V")
    print(f"vth = {result['vth']:.4g} V")
    print(f"vdsat = {result['vdsat']:.4g} V")
    print(f"gm_gds = {result['gm_gds']:.3g}")
    print(f"ft = {result['ft_hz'] / 1e9:.4g} GHz")
    print(f"cgg_per_um = {result['cgg_per_um'] * 1e15:.4g} fF/um")
    print(f"cgd_per_um = {result['cgd_per_um'] * 1e15:.4g} fF/um")
    print(f"cdb_per_um = {result['cdb_per_um'] * 1e15:.4g} fF/um")
    return 0


def main(argv):
    if argv and argv[0] == "lookup":
        return lookup(argv[1:])
    if argv and argv[0] == "build":
        argv = argv[1:]
    parser = argparse.ArgumentParser(
        prog="gmid.py",
        epilog="lookup: gmid.py lookup DEVICE CORNER LENGTH (--gm-id | --vgs | --id-per-um) [--vds] [--finger]")
    parser.add_argument("out_dir", nargs="?", type=Path, default=DEFAULT_OUT)
    args = parser.parse_args(argv)
    return build(args.out_dir)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
