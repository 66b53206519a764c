import argparse
import pathlib
import sys
from dataclasses import dataclass

import klayout.db as db

from choxstack.cdl import CdlError, subcircuit_ports
from choxstack.layout.fallback import FallbackError, inverter
from choxstack.layout.finish import GROUND, SUPPLY
from choxstack.layout.layers import (
    BOUNDARY,
    MET1_LABEL,
    MET2,
    MET2_LABEL,
    MET3,
    MET3_LABEL,
    MET3_PIN,
    VIA2,
)
from choxstack.layout.schematic import SchematicError, instances, read_subcircuit
from choxstack.layout.template import ROOT, SLICE_TOML, TemplateError, generator_of, load_tech, load_template
from choxstack.layout.tile import TileError, _dbu, _merged, _um, bus_drop, labels_of, read_slice

DRIVER_KEYS = {"stages": list, "straps_um": list, "bus_track": int}
MET3_SPACING_UM = 0.3  # m3.2
MET3_AREA_UM2 = 0.24  # m3.6
GRID = 5  # nm


class DriverError(Exception):
    pass


@dataclass(frozen=True)
class Finished:
    path: pathlib.Path
    layout: db.Layout
    cell: db.Cell
    box: db.Box
    pins: dict  # pin name to label point


@dataclass(frozen=True)
class Link:
    stage: str
    input: str  # stage pin
    output: str  # stage pin
    net_in: str  # driver net
    net_out: str  # driver net


# TEMPLATE
def driver_settings(template, name, path=SLICE_TOML):
    settings = template.get("driver", {}).get(name)
    if not isinstance(settings, dict):
        raise TemplateError(f"{path}: no table driver.{name}")
    unknown = sorted(set(settings) - set(DRIVER_KEYS))
    if unknown:
        raise TemplateError(f"{path}: driver.{name} has unknown keys {', '.join(unknown)}")
    for key, kind in DRIVER_KEYS.items():
        if type(settings.get(key)) is not kind:
            raise TemplateError(f"{path}: driver.{name}.{key} is missing or not a {kind.__name__}")
    stages = settings["stages"]
    if not stages or not all(isinstance(stage, str) for stage in stages) or len(set(stages)) != len(stages):
        raise TemplateError(f"{path}: driver.{name}.stages must name each stage once")
    for stage in stages:
        generator_of(template, stage, path)
    straps = settings["straps_um"]
    if len(straps) != len(stages) - 1 or not all(type(value) in (int, float) for value in straps):
        raise TemplateError(f"{path}: driver.{name}.straps_um needs one height for each of the "
                            f"{len(stages) - 1} joints between stages")
    if not 0 <= settings["bus_track"] < len(template["bus_tracks_um"]):
        raise TemplateError(f"{path}: driver.{name}.bus_track {settings['bus_track']} is not in bus_tracks_um")
    if "via2" not in template or "bus_width_um" not in template:
        raise TemplateError(f"{path}: a driver needs the table via2 and bus_width_um")
    return settings


# SCHEMATIC
def read_chain(name, template, build, root=ROOT):
    """Each stage with its input and output pins and the driver nets on them, from the CDL."""
    settings = driver_settings(template, name)
    path = pathlib.Path(root) / "cells" / f"{name}.cdl"
    try:
        ports = subcircuit_ports(path, name)
        placed = instances(path, name)
    except (CdlError, SchematicError) as error:
        raise DriverError(str(error)) from None
    order = [subcircuit for _, _, subcircuit in placed]
    if order != settings["stages"]:
        raise DriverError(f"{path}: {name} instantiates {' '.join(order)}, but tech/slice.toml gives the stages "
                          f"{' '.join(settings['stages'])}")

    tech = load_tech()
    chain = []
    for instance, nodes, stage in placed:
        try:
            subcircuit = read_subcircuit(stage, template, build, root)
            pins = inverter(subcircuit, template, tech)
        except (SchematicError, FallbackError) as error:
            raise DriverError(str(error)) from None
        if len(nodes) != len(subcircuit.ports):
            raise DriverError(f"{path}: {instance} gives {len(nodes)} nodes to the {len(subcircuit.ports)} ports "
                              f"of {stage}")
        nets = dict(zip(subcircuit.ports, nodes))
        if nets[SUPPLY] != SUPPLY or nets[GROUND] != GROUND:
            raise DriverError(f"{path}: {instance} does not tie {stage} to {SUPPLY} and {GROUND}")
        chain.append(Link(stage, pins.input, pins.output, nets[pins.input], nets[pins.output]))

    for before, after in zip(chain, chain[1:]):
        if before.net_out != after.net_in:
            raise DriverError(f"{path}: {before.stage} drives {before.net_out}, but {after.stage} reads "
                              f"{after.net_in}")
    signals = [port for port in ports if port not in (SUPPLY, GROUND)]
    if signals != [chain[0].net_in, chain[-1].net_out] or {SUPPLY, GROUND} - set(ports):
        raise DriverError(f"{path}: ports {' '.join(ports)} of {name} are not the input "
                          f"{chain[0].net_in}, the output {chain[-1].net_out}, {SUPPLY} and {GROUND}")
    return chain


# FINISHED STAGES
def read_stage(folder, link):
    path = pathlib.Path(folder) / f"{link.stage}.gds"
    try:
        layout, cell = read_slice(path, link.stage)
        pins = labels_of(path, layout, cell, MET2_LABEL)
        rails = labels_of(path, layout, cell, MET1_LABEL)
    except TileError as error:
        raise DriverError(str(error)) from None
    boundary = db.Region(cell.shapes(layout.layer(*BOUNDARY)))
    if boundary.count() != 1 or not boundary.is_box() or boundary.bbox().p1 != db.Point(0, 0):
        raise DriverError(f"{path}: {link.stage} needs one rectangular boundary from the origin")
    if set(rails) != {SUPPLY, GROUND}:
        raise DriverError(f"{path}: {link.stage} labels {', '.join(sorted(rails)) or 'nothing'} on its rails, "
                          f"not {SUPPLY} and {GROUND}")
    if set(pins) != {link.input, link.output}:
        raise DriverError(f"{path}: {link.stage} labels {', '.join(sorted(pins))} on met2, not its pins "
                          f"{link.input} and {link.output}")
    for spec in (MET3, VIA2):
        if not _merged(layout, cell, spec).is_empty():
            raise DriverError(f"{path}: {link.stage} draws {spec[0]}/{spec[1]}, which the driver keeps for its "
                              "straps and bus")
    return Finished(path, layout, cell, boundary.bbox(), {pin: trans.disp for pin, trans in pins.items()})


def landing(template, path, layout, cell, point, y, stage, pin):
    """A via2 at height y on the met2 stripe under a pin, its landing reaching the stripe."""
    stripes = [piece for piece in _merged(layout, cell, MET2).each() if piece.inside(point)]
    if not stripes:
        raise DriverError(f"{path}: pin {pin} of {stage} has no met2 under its label")
    stripe = stripes[0].bbox()
    cut, pad = bus_drop(template, point.x, y)
    pad.bottom = min(pad.bottom, stripe.top)
    pad.top = max(pad.top, stripe.bottom)

    others = _merged(layout, cell, MET2).not_interacting(db.Region(stripes[0]))
    spacing = _dbu(2 * template["edge_keepout_um"]["met2"])  # m2.2
    near = db.Region(pad).separation_check(others, spacing)
    if not (db.Region(pad) & others).is_empty() or not near.is_empty():
        raise DriverError(f"{path}: met2 of {stage} lies within {_um(spacing)} um of the via2 landing on pin {pin} "
                          f"at y = {_um(y)} um")
    return cut, pad


# DRIVER
def build_driver(name, stage_folder, template=None, build=ROOT / "build", root=ROOT):
    template = template or load_template()
    settings = driver_settings(template, name)
    chain = read_chain(name, template, build, root)
    stages = [read_stage(stage_folder, link) for link in chain]

    height = stages[0].box.height()
    for stage in stages:
        if stage.box.height() != height:
            raise DriverError(f"{stage.path}: {_um(stage.box.height())} um high, not the {_um(height)} um "
                              "of the first stage")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    offsets = []
    x = 0
    for link, stage in zip(chain, stages):
        child = layout.create_cell(link.stage)
        child.copy_tree(stage.cell)
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(x, 0)))
        offsets.append(x)
        x += stage.box.width()
    total = x

    via = template["via2"]
    half_bus = _dbu(template["bus_width_um"]) // 2
    bus_y = _dbu(template["bus_tracks_um"][settings["bus_track"]])
    m3_space = _dbu(MET3_SPACING_UM)
    metal3 = []

    def drop(index, pin, y):
        stage = stages[index]
        point = stage.pins[pin]
        cut, pad = landing(template, stage.path, stage.layout, stage.cell, point, y, chain[index].stage, pin)
        shift = db.Trans(offsets[index], 0)
        top.shapes(layout.layer(*VIA2)).insert(cut.transformed(shift))
        top.shapes(layout.layer(*MET2)).insert(pad.transformed(shift))
        return offsets[index] + point.x

    # Straps from each output to the next input
    reach = _dbu(via["size_um"] / 2 + via["met3_enclosure_um"])
    for index, height_um in enumerate(settings["straps_um"]):
        y = _dbu(height_um)
        start = drop(index, chain[index].output, y)
        end = drop(index + 1, chain[index + 1].input, y)
        metal3.append((f"the strap from {chain[index].stage}",
                       db.Box(min(start, end) - reach, y - half_bus, max(start, end) + reach, y + half_bus)))

    # Bus from the last output to the right edge. The output sits on the last
    # track, so the bus reaches further left than its via2 needs where it would
    # otherwise fall short of the met3 area.
    x_out = drop(len(chain) - 1, chain[-1].output, bus_y)
    shortest = -(-_dbu(MET3_AREA_UM2) * 1000 // (2 * half_bus * GRID)) * GRID
    bus = db.Box(min(x_out - reach, total - shortest), bus_y - half_bus, total, bus_y + half_bus)
    metal3.append(("the bus", bus))

    for number, (label, box) in enumerate(metal3):
        if box.area() < _dbu(MET3_AREA_UM2) * 1000:
            raise DriverError(f"{label} of {name} is smaller than {MET3_AREA_UM2} um2 (m3.6)")
        if box.left < m3_space // 2:
            raise DriverError(f"{label} of {name} lies within {_um(m3_space // 2)} um of its left edge")
        for other_label, other in metal3[number + 1:]:
            gap = max(other.left - box.right, box.left - other.right, other.bottom - box.top, box.bottom - other.top)
            if gap < m3_space:
                raise DriverError(f"{label} and {other_label} of {name} come within {_um(m3_space)} um (m3.2)")
        top.shapes(layout.layer(*MET3)).insert(box)
    top.shapes(layout.layer(*MET3_PIN)).insert(bus)

    # Landings of two pins of one stage are checked against each other only here.
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(*MET2))).merged()
    spacing = _dbu(2 * template["edge_keepout_um"]["met2"])  # m2.2
    close = metal2.space_check(spacing)
    if not close.is_empty():
        box = close.polygons().bbox()
        raise DriverError(f"met2 of {name} comes within {_um(spacing)} um of itself near "
                          f"({_um(box.center().x)}, {_um(box.center().y)}) um")

    # Ports
    x_in = stages[0].pins[chain[0].input]
    top.shapes(layout.layer(*MET2_LABEL)).insert(db.Text(chain[0].net_in, db.Trans(offsets[0] + x_in.x, x_in.y)))
    top.shapes(layout.layer(*MET3_LABEL)).insert(db.Text(chain[-1].net_out, db.Trans((x_out + total) // 2, bus_y)))
    rail = _dbu(template["rail_width_um"])
    for net, y in ((GROUND, rail // 2), (SUPPLY, _dbu(template["height_um"]) + rail // 2)):
        top.shapes(layout.layer(*MET1_LABEL)).insert(db.Text(net, db.Trans(total // 2, y)))

    top.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, total, height))
    return layout, [(link.stage, offset) for link, offset in zip(chain, offsets)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Abut the finished stages of a driver and join them on met3")
    parser.add_argument("driver")
    parser.add_argument("--stages", default=str(ROOT / "build" / "gds"), help="folder of the finished stages")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"), help="folder of the driver GDS")
    args = parser.parse_args(argv)
    try:
        layout, placed = build_driver(args.driver, args.stages)
    except (DriverError, TemplateError) as error:
        print(f"driver: {error}", file=sys.stderr)
        return 1

    target = pathlib.Path(args.out) / f"{args.driver}.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    box = db.Region(layout.top_cell().shapes(layout.layer(*BOUNDARY))).bbox()
    print(f"driver: {args.driver} is {_um(box.width())} by {_um(box.height())} um, stages at "
          + ", ".join(f"{stage} x = {_um(offset)} um" for stage, offset in placed))
    print(f"driver: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
