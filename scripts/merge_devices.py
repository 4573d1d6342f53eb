#!/usr/bin/env python3
"""Joins parallel MOSFET fingers of a flat Magic extraction: merge_devices.py IN OUT"""

import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$",
                    re.IGNORECASE)
MOSFET_MODEL = re.compile(r"(^|_)[np]fet(_|$)", re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parse_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def format_number(value):
    return "%.9g" % value


def logical_lines(text):
    """Joins continuation lines. Yields (first line number, physical lines, joined text)."""
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if current is None or current[2].startswith("*"):
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            current[1].append(line)
            current[2] += " " + line[1:].strip()
            continue
        if current is not None:
            yield tuple(current)
        current = [number, [line], line.strip()]
    if current is not None:
        yield tuple(current)


def parse_instance(number, text):
    """Splits an instance line into name, nets, model and parameters."""
    tokens = text.split()
    first_param = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    positional = tokens[:first_param]
    # A flat extraction has no bare subcircuit calls, so a line without parameters is cut short.
    if len(positional) < 3 or first_param == len(tokens):
        raise NetlistError(f"line {number}: instance needs nets, a model and parameters: {text}")
    params = []
    for token in tokens[first_param:]:
        key, _, value = token.partition("=")
        if not key or not value:
            raise NetlistError(f"line {number}: bad parameter '{token}': {text}")
        try:
            parse_number(value)
        except ValueError:
            raise NetlistError(f"line {number}: parameter '{token}' is not a number: {text}")
        params.append((key.lower(), value))
    return positional[0], positional[1:-1], positional[-1], params


def check_element(number, text):
    """A two-terminal element with a value (Cw0 a b 1.2e-15) or a model and parameters."""
    tokens = text.split()
    if len(tokens) < 4:
        raise NetlistError(f"line {number}: expected NAME NET NET VALUE: {text}")
    rest = tokens[4:]
    try:
        parse_number(tokens[3])
    except ValueError:
        if not rest:
            raise NetlistError(f"line {number}: value '{tokens[3]}' is not a number: {text}")
    for token in rest:
        _, _, value = token.partition("=")
        try:
            parse_number(value)
        except ValueError:
            raise NetlistError(f"line {number}: cannot read '{token}': {text}")


def merge(text):
    entries = []
    groups = {}
    mosfets = 0
    scope = None
    subcircuits = 0

    for number, physical, joined in logical_lines(text):
        lowered = joined.lower()
        entry = {"lines": physical}
        entries.append(entry)
        if not joined or joined.startswith("*"):
            continue
        if lowered.startswith(".subckt"):
            if scope is not None:
                raise NetlistError(f"line {number}: .subckt inside subcircuit {scope}")
            if len(joined.split()) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            scope = joined.split()[1]
            subcircuits += 1
            continue
        if lowered.startswith(".ends"):
            if scope is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            scope = None
            continue
        if lowered == ".end":
            continue
        kind = joined[0].upper()
        if kind in "CR":
            check_element(number, joined)
            continue
        if kind not in "XM":
            raise NetlistError(f"line {number}: cannot parse: {joined}")

        name, nets, model, params = parse_instance(number, joined)
        if not MOSFET_MODEL.search(model):
            continue
        if len(nets) != 4:
            raise NetlistError(f"line {number}: MOSFET needs 4 nets: {joined}")
        mosfets += 1
        values = dict(params)
        if "w" not in values or "l" not in values:
            raise NetlistError(f"line {number}: MOSFET without w and l: {joined}")
        if "m" in values or "mult" in values:
            raise NetlistError(f"line {number}: MOSFET already multiplied: {joined}")
        drain, gate, source, bulk = nets
        # Fingers join only with fingers of the same width, length and finger count, because
        # the kit's models are binned by the width of the instance.
        others = tuple(sorted((key, parse_number(value)) for key, value in params
                              if key not in JUNCTION))
        key = (scope, kind, model, gate, bulk, frozenset((drain, source)), others)
        device = {"name": name, "nets": nets, "model": model, "params": params,
                  "values": {k: parse_number(v) for k, v in params}}
        if key in groups:
            groups[key]["members"].append(device)
            entry["lines"] = []
        else:
            entry["group"] = groups[key] = {"members": [device]}

    if scope is not None:
        raise NetlistError(f"subcircuit {scope} has no .ends")
    if subcircuits == 0:
        raise NetlistError("no .subckt in the netlist")

    out = []
    for entry in entries:
        group = entry.get("group")
        if group is None or len(group["members"]) == 1:
            out.extend(entry["lines"])
        else:
            out.append(merged_line(group["members"]))
    return "\n".join(out) + "\n", mosfets, len(groups)


def merged_line(members):
    """One finger of the group with m and the kit's mult set to the count. A device with nf set
    to the count is binned by its total width, and the kit's bins are fitted per finger."""
    first = members[0]
    drain = first["nets"][0]
    count = len(members)
    # gate edge of one instance, all its fingers together
    width = first["values"]["w"]
    totals = dict.fromkeys(JUNCTION, 0.0)
    for device in members:
        values = device["values"]
        # A finger drawn the other way round brings its source area to our drain.
        swapped = device["nets"][0] != drain
        for key, mate in (("ad", "as"), ("as", "ad")):
            totals[key] += values.get(mate if swapped else key, 0.0)
        # The kit's models take the gate edge out of each perimeter (permod 1) and stop at
        # zero, so a finger whose diffusion was given to its neighbour adds nothing.
        for key, mate in (("pd", "ps"), ("ps", "pd")):
            totals[key] += max(values.get(mate if swapped else key, 0.0) - width, 0.0)
    shares = {key: totals[key] / count for key in ("ad", "as")}
    shares.update({key: width + totals[key] / count for key in ("pd", "ps")})
    present = {key for device in members for key in device["values"]}
    params = []
    for key, value in first["params"]:
        params.append((key, format_number(shares[key]) if key in JUNCTION else value))
    for key in JUNCTION:
        if key not in dict(first["params"]) and key in present:
            params.append((key, format_number(shares[key])))
    params += [("m", str(count)), ("mult", str(count))]
    fields = [first["name"], *first["nets"], first["model"]]
    fields += [f"{key}={value}" for key, value in params]
    return " ".join(fields)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_devices.py IN OUT", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    try:
        with open(source) as handle:
            text = handle.read()
    except OSError as error:
        print(f"merge_devices: cannot read {source}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        merged, before, after = merge(text)
    except NetlistError as error:
        print(f"merge_devices: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(merged)
    print(f"{source}: {before} MOSFETs merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
