import argparse
import pathlib
import re
import sys

import klayout.db as db

from choxstack.layout.layers import BOUNDARY, METALS
from choxstack.layout.template import ROOT

SUPPLY = "VPWR"
GROUND = "VGND"
DBU_UM = 0.001
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
POWER_PINS = re.compile(r"`ifdef\s+USE_POWER_PINS\b(.*?)`endif\b", re.S)
PORT = re.compile(r"(?:(input|output|inout)\s+)?(?:wire\s+)?([A-Za-z_][A-Za-z0-9_]*)")


class LefError(Exception):
    pass


def _um(value):
    return f"{value / 1000:.3f}"


def _box_um(box):
    return f"({_um(box.left)}, {_um(box.bottom)}; {_um(box.right)}, {_um(box.top)}) um"


# VERILOG PORTS
def read_ports(path, cell_name):
    path = pathlib.Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LefError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{path}: unreadable ({error})") from None

    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    header = re.search(rf"\bmodule\s+{re.escape(cell_name)}\s*\((.*?)\)\s*;", text, re.S)
    if header is None:
        raise LefError(f"{path}: no module {cell_name} with a port list")
    if re.search(r"\bendmodule\b", text[header.end():]) is None:
        raise LefError(f"{path}: module {cell_name} has no endmodule")

    # The power pins sit under `ifdef USE_POWER_PINS, and the LEF needs them too.
    declarations = POWER_PINS.sub(r"\1", header.group(1))
    if "`" in declarations:
        raise LefError(f"{path}: port list of {cell_name} holds a directive other than `ifdef USE_POWER_PINS")
    if not declarations.strip():
        raise LefError(f"{path}: module {cell_name} has no ports")

    ports = {}
    direction = None
    for item in declarations.split(","):
        match = PORT.fullmatch(item.strip())
        if match is None:
            raise LefError(f"{path}: port declaration '{' '.join(item.split())}' of {cell_name} not understood")
        direction = match.group(1) or direction
        name = match.group(2)
        if direction is None:
            raise LefError(f"{path}: port {name} of {cell_name} has no direction")
        if name in ports:
            raise LefError(f"{path}: port {name} of {cell_name} is declared twice")
        ports[name] = DIRECTIONS[direction]
    return ports


# FINISHED GDS
def read_slice(path, cell_name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LefError(f"{path}: missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: unreadable ({error})") from None
    if abs(layout.dbu - DBU_UM) > 1e-9:
        raise LefError(f"{path}: database unit is {layout.dbu} um, not {DBU_UM} um")
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{path}: no cell {cell_name}")
    return layout, cell


def _region(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec)))


# A tile's slices keep their own boundaries, so only the top cell's counts.
def boundary_of(path, layout, cell):
    shapes = db.Region(cell.shapes(layout.layer(*BOUNDARY)))
    spec = f"{BOUNDARY[0]}/{BOUNDARY[1]}"
    if shapes.is_empty():
        raise LefError(f"{path}: {cell.name} has no boundary on {spec}")
    if shapes.count() > 1:
        raise LefError(f"{path}: {cell.name} has {shapes.count()} boundary shapes on {spec}, not one")
    polygon = next(iter(shapes.each()))
    box = polygon.bbox()
    if not polygon.is_box():
        raise LefError(f"{path}: boundary of {cell.name} is not a rectangle")
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{path}: boundary of {cell.name} starts at ({_um(box.left)}, {_um(box.bottom)}) um, "
                       "not at the origin")
    return box


def split_metal(path, layout, cell, boundary):
    pins = {}
    obstructions = {}
    for layer, (drawing, label) in METALS.items():
        metal = _region(layout, cell, drawing).merged()
        outside = metal - db.Region(boundary)
        if not outside.is_empty():
            raise LefError(f"{path}: {layer} reaches outside the boundary {_box_um(boundary)} "
                           f"within {_box_um(outside.bbox())}")

        pieces = list(metal.each())
        nets = {}
        # Signoff reads the labels of the top cell only, and a tile's slices keep
        # their own, so the labels below the top are ignored here too.
        labels = db.Texts(cell.shapes(layout.layer(*label)))
        for text in labels.each():
            point = text.position()
            under = [index for index, piece in enumerate(pieces) if piece.inside(point)]
            if not under:
                raise LefError(f"{path}: label {text.string} at ({_um(point.x)}, {_um(point.y)}) um "
                               f"has no {layer} under it")
            for index in under:
                nets.setdefault(index, set()).add(text.string)

        for index, piece in enumerate(pieces):
            names = sorted(nets.get(index, ()))
            if len(names) > 1:
                raise LefError(f"{path}: labels {' and '.join(names)} are on one piece of {layer} "
                               f"within {_box_um(piece.bbox())}")
            if names:
                pins.setdefault(names[0], {}).setdefault(layer, []).append(piece)
            else:
                obstructions.setdefault(layer, []).append(piece)
    return pins, obstructions


def rectangles(path, layer, polygons):
    boxes = []
    for polygon in polygons:
        for part in polygon.decompose_convex(db.Polygon.PO_any):
            if not part.is_box():
                raise LefError(f"{path}: {layer} within {_box_um(part.bbox())} is not Manhattan")
            boxes.append(part.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


# LEF TEXT
def _geometry(path, shapes, indent):
    lines = []
    for layer in METALS:
        if layer not in shapes:
            continue
        lines.append(f"{indent}LAYER {layer} ;")
        for box in rectangles(path, layer, shapes[layer]):
            lines.append(f"{indent}  RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;")
    return lines


def lef_text(path, cell_name, boundary, ports, pins, obstructions):
    lines = [
        f"# Generated by choxstack/layout/lef.py from the finished GDS of {cell_name}.",
        "# Do not edit; change the layout and rebuild instead.",
        "VERSION 5.7 ;",
        '  DIVIDERCHAR "/" ;',
        '  BUSBITCHARS "[]" ;',
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell_name} 0.000 0.000 ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_um(boundary.width())} BY {_um(boundary.height())} ;",
    ]
    for name in sorted(pins):
        use = {SUPPLY: "POWER", GROUND: "GROUND"}.get(name, "SIGNAL")
        lines += [f"  PIN {name}", f"    DIRECTION {ports[name]} ;", f"    USE {use} ;"]
        if name in (SUPPLY, GROUND):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        lines += _geometry(path, pins[name], "      ")
        lines += ["    END", f"  END {name}"]
    if obstructions:
        lines.append("  OBS")
        lines += _geometry(path, obstructions, "      ")
        lines.append("  END")
    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# FLOW
def abstract(cell_name, gds, verilog):
    ports = read_ports(verilog, cell_name)
    layout, cell = read_slice(gds, cell_name)
    boundary = boundary_of(gds, layout, cell)
    pins, obstructions = split_metal(gds, layout, cell, boundary)

    for name in sorted(pins):
        if name not in ports:
            raise LefError(f"{gds}: label {name} names no port of {cell_name} in {verilog}")
    for name in ports:
        if name not in pins:
            raise LefError(f"{gds}: port {name} of {verilog} has no label on li1, met1, met2 or met3")
    return lef_text(gds, cell_name, boundary, ports, pins, obstructions)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a finished slice or tile")
    parser.add_argument("cell")
    parser.add_argument("--gds", help="finished GDS (default build/gds/CELL.gds)")
    parser.add_argument("--verilog", help="functional model (default cells/CELL.v)")
    parser.add_argument("--out", help="LEF abstract (default build/lef/CELL.lef)")
    args = parser.parse_args(argv)

    gds = pathlib.Path(args.gds or ROOT / "build" / "gds" / f"{args.cell}.gds")
    verilog = pathlib.Path(args.verilog or ROOT / "cells" / f"{args.cell}.v")
    target = pathlib.Path(args.out or ROOT / "build" / "lef" / f"{args.cell}.lef")
    try:
        text = abstract(args.cell, gds, verilog)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1

    target.parent.mkdir(parents=True, exist_ok=True)
    with open(target, "w", encoding="utf-8", newline="\n") as handle:
        handle.write(text)
    print(f"lef: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
