"""Places the drawn cells as they sit in Nouqad, for the layout picture and the lead lengths of
circuit/wires.spice. Writes build/layout/nouqad_plan.gds; the cells are placed, not wired."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "layout"

# space between the core's top edge and the buffers and detector above it
GAP_Y = 20.0


def read_cell(target, name):
    """Copies build/layout/NAME.gds into target and returns its top cell and its port labels."""
    path = LAYOUT / f"{name}.gds"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run make layout")
    source = db.Layout()
    source.read(str(path))
    top = source.cell(name)
    if top is None:
        raise ValueError(f"{path} has no cell {name}")
    labels = {}
    for index in source.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = (shape.text.x * source.dbu, shape.text.y * source.dbu)
    cell = target.create_cell(name)
    cell.copy_tree(top)
    return cell, labels


def transform(x, y, mirror_x=False, mirror_y=False):
    """Origin at x, y (um); mirror_x turns x over (left for right), mirror_y turns y over."""
    if mirror_x and mirror_y:
        turn = db.DCplxTrans(1, 180, False, 0, 0)
    elif mirror_x:
        turn = db.DCplxTrans(1, 180, True, 0, 0)
    elif mirror_y:
        turn = db.DCplxTrans(1, 0, True, 0, 0)
    else:
        turn = db.DCplxTrans()
    return db.DCplxTrans(x, y) * turn


def place(parent, cell, trans):
    parent.insert(db.DCellInstArray(cell.cell_index(), trans))


def at(labels, port, trans):
    point = trans * db.DPoint(*labels[port])
    return (point.x, point.y)


def manhattan(a, b):
    return abs(a[0] - b[0]) + abs(a[1] - b[1])


def plan():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("nouqad_plan")

    core, core_ports = read_cell(layout, "nouqad_core")
    buffer, buffer_ports = read_cell(layout, "nouqad_buffer")
    detector, detector_ports = read_cell(layout, "seq_detect")
    core_box = core.dbbox()
    buffer_box = buffer.dbbox()
    detector_box = detector.dbbox()

    place(top, core, db.DCplxTrans())

    # Buffer I sits over the I tank ports, inputs down and centred on them, and buffer Q is its
    # mirror image over the Q ports, so both tank leads are equal.
    tank_x = (core_ports["i_p"][0] + core_ports["i_n"][0]) / 2
    input_x = (buffer_ports["in_p"][0] + buffer_ports["in_n"][0]) / 2
    inputs_up = buffer_ports["in_p"][1] > buffer_box.center().y
    bottom = buffer_box.top if inputs_up else -buffer_box.bottom
    buffer_y = core_box.top + GAP_Y + bottom
    buffers = {"i": transform(tank_x - input_x, buffer_y, False, inputs_up),
               "q": transform(-tank_x + input_x, buffer_y, True, inputs_up)}
    for trans in buffers.values():
        place(top, buffer, trans)

    # The detector stands on the axis above the core, its four inputs centred on the axis so
    # that the I and Q output leads are alike.
    inputs = [detector_ports[f"in_{net}"][0] for net in ("ip", "in", "qp", "qn")]
    detector_x = -sum(inputs) / 4
    detector_y = core_box.top + GAP_Y - detector_box.bottom
    detector_trans = transform(detector_x, detector_y)
    place(top, detector, detector_trans)

    leads = {}
    for side in ("i", "q"):
        for net in ("p", "n"):
            tank = core_ports[f"{side}_{net}"]
            leads[f"{side}_{net} to buffer"] = manhattan(
                tank, at(buffer_ports, f"in_{net}", buffers[side]))
            leads[f"out_{side}{net} to detector"] = manhattan(
                at(buffer_ports, f"out_{net}", buffers[side]),
                at(detector_ports, f"in_{side}{net}", detector_trans))
    return layout, top, leads


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(LAYOUT / "nouqad_plan.gds"))
    args = parser.parse_args()
    try:
        layout, top, leads = plan()
    except (FileNotFoundError, KeyError, ValueError) as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    layout.write(args.out)
    box = top.dbbox()
    print(f"wrote {args.out}: {box.width():.1f} x {box.height():.1f} um")
    for name, length in leads.items():
        print(f"{name}: {length:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
