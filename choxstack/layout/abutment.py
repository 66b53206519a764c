import argparse
import pathlib
import sys

import klayout.db as db

from choxstack.cdl import CdlError, subcircuit_ports
from choxstack.layout.layers import BOUNDARY, MET1_LABEL, MET2_LABEL, MET3, MET3_LABEL
from choxstack.layout.lef import LefError, read_ports
from choxstack.layout.template import ROOT

BLOCK = "chox_pairs"
RAILS = ("VPWR", "VGND")
SIGNAL_LABELS = (MET2_LABEL, MET3_LABEL)


class AbutmentError(Exception):
    pass


def pair_sequence(cells, tiles=(), drivers=()):
    # An Euler circuit of the complete digraph with loops, so consecutive slices
    # give every ordered pair exactly once.
    if not cells:
        raise AbutmentError("no slice to abut")
    unused = {cell: list(reversed(cells)) for cell in cells}
    stack, circuit = [cells[0]], []
    while stack:
        current = stack[-1]
        if unused[current]:
            stack.append(unused[current].pop())
        else:
            circuit.append(stack.pop())

    # The circuit ends on the first slice, so each tile placed after it and
    # followed by that slice again has the first slice on both sides.
    sequence = circuit[::-1]
    for tile in tiles:
        sequence += [tile, cells[0]]

    # A driver follows the first slice and drives the EN bus of the first tile
    # placed after it, which the first slice closes again.
    for driver in drivers:
        sequence += [driver, tiles[0], cells[0]] if tiles else [driver, cells[0]]
    return sequence


# A tile's pins end in a digit already (A0 to A3), so its place in the block
# is set off by an underscore. Otherwise A1 of a tile at place 0 would be A10,
# the A pin of slice 10.
def block_nets(pins, index):
    mark = "_" if any(pin[-1].isdigit() for pin in pins) else ""
    return {pin: f"{pin}{mark}{index}" for pin in pins}


def _boundary(layout, cell, path):
    boxes = list(db.Region(cell.shapes(layout.layer(*BOUNDARY))).each())
    if len(boxes) != 1 or not boxes[0].is_box():
        raise AbutmentError(f"{path}: needs exactly one rectangular boundary")
    return boxes[0].bbox()


def _labels(layout, cell, spec):
    return [
        (shape.text.string, shape.text.trans)
        for shape in cell.shapes(layout.layer(*spec)).each()
        if shape.is_text()
    ]


def edge_buses(layout, cell, box):
    """Labelled met3 pieces that touch the left or right edge, with their y span."""
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*MET3))).merged()
    found = {"left": [], "right": []}
    for pin, trans in _labels(layout, cell, MET3_LABEL):
        for piece in metal.each():
            if not piece.inside(trans.disp):
                continue
            span = piece.bbox()
            if span.left <= box.left:
                found["left"].append((pin, span.bottom, span.top))
            if span.right >= box.right:
                found["right"].append((pin, span.bottom, span.top))
    return found


# A bus that leaves one block at its right edge and enters the next at its
# left edge, on the same track, is one net, and the block keeps the left name.
def joined_pins(before, after, before_nets):
    joined = {}
    for pin, bottom, top in after["left"]:
        for other, other_bottom, other_top in before["right"]:
            if bottom < other_top and other_bottom < top:
                joined[pin] = before_nets[other]
    return joined


def instance_nets(instance, index):
    _, pins, joined = instance
    nets = block_nets(pins, index)
    nets.update(joined)
    return nets


def build_layout(sequence, gds_folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(BLOCK)
    instances = []
    x = 0
    height = None
    buses = None
    for index, name in enumerate(sequence):
        path = pathlib.Path(gds_folder) / f"{name}.gds"
        if not path.is_file():
            raise AbutmentError(f"{path}: missing")
        source = db.Layout()
        source.read(str(path))
        cell = source.cell(name)
        if cell is None:
            raise AbutmentError(f"{path}: no cell {name}")
        box = _boundary(source, cell, path)
        if height is None:
            height = box.height()
        elif box.height() != height:
            raise AbutmentError(f"{path}: height {box.height()} differs from the first slice's {height}")

        target = layout.create_cell(f"{name}_{index}")
        target.copy_tree(cell)
        shift = db.Trans(x, 0)
        top.insert(db.CellInstArray(target.cell_index(), shift))
        labels = sorted(((pin, trans, spec) for spec in SIGNAL_LABELS for pin, trans in _labels(source, cell, spec)),
                        key=lambda label: label[0])
        pins = [pin for pin, _, _ in labels]
        own = edge_buses(source, cell, box)
        joined = joined_pins(buses, own, instance_nets(instances[-1], index - 1)) if instances else {}
        nets = block_nets(pins, index)
        for pin, trans, spec in labels:
            if pin not in joined:
                top.shapes(layout.layer(*spec)).insert(db.Text(nets[pin], shift * trans))
        instances.append((name, pins, joined))
        buses = own
        if index == 0:
            for rail, trans in _labels(source, cell, MET1_LABEL):
                top.shapes(layout.layer(*MET1_LABEL)).insert(db.Text(rail, trans))
        x += box.width()

    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            cell.shapes(layout.layer(*BOUNDARY)).clear()
            cell.shapes(layout.layer(*MET1_LABEL)).clear()
            cell.shapes(layout.layer(*MET2_LABEL)).clear()
            cell.shapes(layout.layer(*MET3_LABEL)).clear()
    top.flatten(True)
    top.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, x, height))
    return layout, instances


def ports_of(instances):
    ports = []
    for index, instance in enumerate(instances):
        _, pins, joined = instance
        nets = instance_nets(instance, index)
        ports += [nets[pin] for pin in pins if pin not in joined]
    return ports + list(RAILS)


def schematic(instances, cdl_folder):
    lines = [f".SUBCKT {BLOCK} {' '.join(ports_of(instances))}"]
    definitions = {}
    for index, instance in enumerate(instances):
        name, _, _ = instance
        path = pathlib.Path(cdl_folder) / f"{name}.cdl"
        try:
            ports = subcircuit_ports(path, name)
        except CdlError as error:
            raise AbutmentError(str(error)) from None
        definitions[name] = path.read_text().strip()
        nets = instance_nets(instance, index)
        unlabelled = [port for port in ports if port not in RAILS and port not in nets]
        if unlabelled:
            raise AbutmentError(f"{path}: port {', '.join(unlabelled)} of {name} has no label in its GDS")
        lines.append(f"X{index} {' '.join(port if port in RAILS else nets[port] for port in ports)} {name}")
    lines.append(f".ENDS {BLOCK}")
    return "\n".join(list(definitions.values()) + lines) + "\n"


def verilog(instances, verilog_folder):
    modules = {}
    declarations = []
    bodies = []
    for index, instance in enumerate(instances):
        name, pins, joined = instance
        path = pathlib.Path(verilog_folder) / f"{name}.v"
        try:
            directions = read_ports(path, name)
        except LefError as error:
            raise AbutmentError(str(error)) from None
        modules[name] = path.read_text().strip()
        nets = instance_nets(instance, index)
        for pin in pins:
            if pin not in directions:
                raise AbutmentError(f"{path}: {name} has no port {pin}")
            if pin not in joined:
                declarations.append(f"    {directions[pin].lower()} {nets[pin]}")
        connections = ", ".join(f".{pin}({nets[pin]})" for pin in pins)
        bodies.append(f"    {name} slice{index} ({connections});")
    top = [
        f"module {BLOCK} (",
        ",\n".join(declarations),
        "`ifdef USE_POWER_PINS",
        "  , inout VPWR",
        "  , inout VGND",
        "`endif",
        ");",
        *bodies,
        "endmodule",
    ]
    return "\n\n".join(list(modules.values()) + ["\n".join(top)]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Abut every ordered pair of slices into one test block")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--tile", action="append", default=[],
                        help="a tile to place with the first slice on both sides (repeatable)")
    parser.add_argument("--driver", action="append", default=[],
                        help="a driver to place after the first slice, followed by the first tile (repeatable)")
    parser.add_argument("--out", default=str(ROOT / "build" / "abutment"))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    try:
        sequence = pair_sequence(args.cells, args.tile, args.driver)
        layout, instances = build_layout(sequence, ROOT / "build" / "gds")
        cdl = schematic(instances, ROOT / "cells")
        model = verilog(instances, ROOT / "cells")
    except AbutmentError as error:
        print(f"abutment: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    gds = ROOT / "build" / "gds" / f"{BLOCK}.gds"
    layout.write(str(gds))
    (out / f"{BLOCK}.cdl").write_text(cdl)
    (out / f"{BLOCK}.v").write_text(model)
    print(f"abutment: {' '.join(sequence)} into {gds}, ports {' '.join(ports_of(instances))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
