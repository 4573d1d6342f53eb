"""The xschem symbol must netlist with its pins in the order of the subcircuit nouqad."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = Path("build/xschem/nouqad_test.spice")
XSCHEM = ["xschem", "-q", "-x", "-r", "-n", "-s", "--rcfile", "xschem/xschemrc",
          "-o", "build/xschem", "-N", "nouqad_test.spice", "xschem/nouqad_test.sch"]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit_ports():
    text = (ROOT / "circuit" / "nouqad.spice").read_text()
    for line in logical_lines(text):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1] == "nouqad":
            return [token for token in tokens[2:] if "=" not in token]
    raise AssertionError("no .subckt nouqad in circuit/nouqad.spice")


def attribute(text, key):
    found = re.search(r"\b%s=(\S+)" % key, text)
    return found.group(1) if found else None


def place(x, y, rotation, flip):
    # xschem flips about the origin before it rotates
    if flip:
        x = -x
    for _ in range(rotation):
        x, y = -y, x
    return x, y


def symbol_pins(path):
    pins = {}
    for line in path.read_text().splitlines():
        if line.startswith("B 5 "):
            x1, y1, x2, y2 = (float(value) for value in line.split()[2:6])
            pins[attribute(line, "name")] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def nets_at_pins(folder):
    """Net on every pin of the nouqad instance, from the labels placed on the pins."""
    instance = None
    labels = {}
    for line in (folder / "xschem" / "nouqad_test.sch").read_text().splitlines():
        found = re.match(r"C \{(\S+)\} (\S+) (\S+) (\d) (\d) \{(.*)\}", line)
        if not found:
            continue
        symbol, x, y, rotation, flip, attributes = found.groups()
        if symbol == "nouqad.sym":
            assert instance is None, "nouqad is placed more than once"
            instance = (float(x), float(y), int(rotation), int(flip))
        elif attribute(attributes, "lab"):
            labels[(float(x), float(y))] = attribute(attributes, "lab")
    assert instance, "nouqad is not placed in the test schematic"

    x0, y0, rotation, flip = instance
    nets = {}
    for pin, (x, y) in symbol_pins(folder / "xschem" / "nouqad.sym").items():
        dx, dy = place(x, y, rotation, flip)
        position = (x0 + dx, y0 + dy)
        assert position in labels, f"no label on pin {pin}"
        nets[pin] = labels[position]
    return nets


def netlist_nodes(folder):
    instances = []
    for line in logical_lines((folder / NETLIST).read_text()):
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x") and tokens[-1] == "nouqad":
            instances.append(tokens[1:-1])
    assert len(instances) == 1, f"expected one instance of nouqad, found {len(instances)}"
    return instances[0]


def netlist(folder):
    assert shutil.which("xschem"), "xschem is not on the PATH"

    # an empty HOME, as in CI, keeps any user setup of xschem out of the run
    home = folder / "home"
    home.mkdir()
    result = subprocess.run(XSCHEM, cwd=folder, env={**os.environ, "HOME": str(home)},
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / NETLIST).is_file(), "xschem wrote no netlist"
    return netlist_nodes(folder)


def copy_sources(folder):
    shutil.copytree(ROOT / "xschem", folder / "xschem")


def test_instance_follows_subcircuit_ports(tmp_path):
    copy_sources(tmp_path)
    nets = nets_at_pins(tmp_path)
    ports = subcircuit_ports()
    assert sorted(nets) == sorted(ports)
    assert netlist(tmp_path) == [nets[port] for port in ports]


def test_pins_out_of_order_are_caught(tmp_path):
    copy_sources(tmp_path)
    symbol = tmp_path / "xschem" / "nouqad.sym"
    lines = symbol.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if "{name=out_ip " in line)
    second = next(index for index, line in enumerate(lines) if "{name=out_in " in line)
    lines[first], lines[second] = lines[second], lines[first]
    symbol.write_text("\n".join(lines) + "\n")

    nets = nets_at_pins(tmp_path)
    expected = [nets[port] for port in subcircuit_ports()]
    nodes = netlist(tmp_path)
    assert nodes != expected
    assert nodes[:2] == [expected[1], expected[0]]
