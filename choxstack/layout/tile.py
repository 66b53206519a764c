import argparse
import pathlib
import sys

import klayout.db as db

from choxstack.layout import lef
from choxstack.layout.finish import GROUND, SUPPLY
from choxstack.layout.layers import BOUNDARY, MET1_LABEL, MET2, MET2_LABEL, MET3, MET3_LABEL, MET3_PIN, VIA2
from choxstack.layout.template import ROOT, SLICE_TOML, TemplateError, cell_geometry, load_template

DBU_UM = 0.001
TILE_KEYS = {"slice": str, "count": int, "bus_pin": str, "bus_net": str, "bus_track": int}
VIA2_KEYS = ("size_um", "met2_enclosure_um", "met3_enclosure_um")


class TileError(Exception):
    pass


def _dbu(value):
    return int(round(value / DBU_UM))


def _um(value):
    return f"{value * DBU_UM:.3f}"


# TEMPLATE
def tile_settings(template, name, path=SLICE_TOML):
    settings = template.get("tile", {}).get(name)
    if not isinstance(settings, dict):
        raise TemplateError(f"{path}: no table tile.{name}")
    unknown = sorted(set(settings) - set(TILE_KEYS))
    if unknown:
        raise TemplateError(f"{path}: tile.{name} has unknown keys {', '.join(unknown)}")
    for key, kind in TILE_KEYS.items():
        if type(settings.get(key)) is not kind:
            raise TemplateError(f"{path}: tile.{name}.{key} is missing or not a {kind.__name__}")
    if settings["count"] < 1:
        raise TemplateError(f"{path}: tile.{name}.count must be at least 1")
    if settings["bus_pin"] not in template["pin_tracks"].get(settings["slice"], {}):
        raise TemplateError(f"{path}: tile.{name}.bus_pin {settings['bus_pin']} is no pin of {settings['slice']}")
    if not 0 <= settings["bus_track"] < len(template["bus_tracks_um"]):
        raise TemplateError(f"{path}: tile.{name}.bus_track {settings['bus_track']} is not in bus_tracks_um")

    via = template.get("via2")
    if not isinstance(via, dict) or any(key not in via for key in VIA2_KEYS):
        raise TemplateError(f"{path}: table via2 needs {', '.join(VIA2_KEYS)}")
    if not (isinstance(via["met2_enclosure_um"], list) and len(via["met2_enclosure_um"]) == 2):
        raise TemplateError(f"{path}: via2.met2_enclosure_um needs the enclosure across and along the track")
    width = template.get("bus_width_um")
    if not isinstance(width, (int, float)):
        raise TemplateError(f"{path}: no field bus_width_um")
    if _dbu(width) < _dbu(via["size_um"] + 2 * via["met3_enclosure_um"]):
        raise TemplateError(f"{path}: bus_width_um of {width} um does not enclose a via2")
    return settings


# FINISHED SLICE
def read_slice(path, name):
    try:
        return lef.read_slice(path, name)
    except lef.LefError as error:
        raise TileError(str(error)) from None


def labels_of(path, layout, cell, spec):
    found = {}
    for shape in cell.shapes(layout.layer(*spec)).each():
        if not shape.is_text():
            continue
        name = shape.text.string
        if name in found:
            raise TileError(f"{path}: label {name} appears twice on {spec[0]}/{spec[1]}")
        found[name] = shape.text.trans
    return found


def _merged(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


# BUS GEOMETRY
def bus_drop(template, x, y):
    via = template["via2"]
    half = via["size_um"] / 2
    across, along = via["met2_enclosure_um"]
    cut = db.Box(x - _dbu(half), y - _dbu(half), x + _dbu(half), y + _dbu(half))
    landing = db.Box(x - _dbu(half + across), y - _dbu(half + along), x + _dbu(half + across), y + _dbu(half + along))
    return cut, landing


def check_drop(path, template, layout, cell, settings, width, landing, stripe):
    metal = _merged(layout, cell, MET2)
    others = metal.not_interacting(stripe)
    spacing = _dbu(2 * template["edge_keepout_um"]["met2"])  # m2.2
    pad = db.Region(landing)
    if not (pad & others).is_empty() or not pad.separation_check(others, spacing).is_empty():
        raise TileError(f"{path}: met2 of {cell.name} lies within {_um(spacing)} um of the via2 landing "
                        f"on pin {settings['bus_pin']}")
    margin = _dbu(template["edge_keepout_um"]["met2"])
    if landing.left < margin or landing.right > width - margin:
        raise TileError(f"{path}: the via2 landing on pin {settings['bus_pin']} crosses the met2 keep-out "
                        "of a side edge")


# TILE
def build_tile(name, slice_folder, template=None):
    template = template or load_template()
    settings = tile_settings(template, name)
    slice_name = settings["slice"]
    path = pathlib.Path(slice_folder) / f"{slice_name}.gds"
    source, cell = read_slice(path, slice_name)

    width_um, height_um = cell_geometry(template, slice_name)
    width, height = _dbu(width_um), _dbu(height_um)
    boundary = db.Region(cell.shapes(source.layer(*BOUNDARY)))
    if boundary.count() != 1 or boundary.bbox() != db.Box(0, 0, width, height) or not boundary.is_box():
        raise TileError(f"{path}: boundary of {slice_name} is not the {width_um:.3f} by {height_um:.3f} um "
                        "of its template")

    pins = labels_of(path, source, cell, MET2_LABEL)
    rails = labels_of(path, source, cell, MET1_LABEL)
    if set(rails) != {SUPPLY, GROUND}:
        raise TileError(f"{path}: {slice_name} labels {', '.join(sorted(rails)) or 'nothing'} on its rails, "
                        f"not {SUPPLY} and {GROUND}")
    bus_pin = settings["bus_pin"]
    if bus_pin not in pins:
        raise TileError(f"{path}: {slice_name} has no met2 label {bus_pin}")

    # Bus pin and its stripe
    x = _dbu(template["pin_tracks"][slice_name][bus_pin] * template["track_pitch_um"])
    y = _dbu(template["bus_tracks_um"][settings["bus_track"]])
    point = pins[bus_pin].disp
    if point.x != x:
        raise TileError(f"{path}: pin {bus_pin} of {slice_name} is at x = {_um(point.x)} um, "
                        f"not on its track at {_um(x)} um")
    stripe = db.Region([piece for piece in _merged(source, cell, MET2).each() if piece.inside(point)])
    if stripe.is_empty():
        raise TileError(f"{path}: label {bus_pin} of {slice_name} has no met2 under it")
    if stripe.bbox().bottom >= y:
        raise TileError(f"{path}: the met2 of pin {bus_pin} starts above the bus track at y = {_um(y)} um")

    bus_width = _dbu(template["bus_width_um"])
    bus_band = db.Box(0, y - bus_width // 2, width, y + bus_width - bus_width // 2)
    for spec in (MET3, VIA2):
        if not (_merged(source, cell, spec) & db.Region(bus_band)).is_empty():
            raise TileError(f"{path}: {slice_name} draws {spec[0]}/{spec[1]} on the bus track at y = {_um(y)} um")

    # The stripe ends short of the bus track, so the landing reaches down to it
    # where the enclosure alone would leave a gap.
    cut, landing = bus_drop(template, x, y)
    landing.bottom = min(landing.bottom, stripe.bbox().top)
    check_drop(path, template, source, cell, settings, width, landing, stripe)

    # Slices
    layout = db.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell(name)
    child = layout.create_cell(slice_name)
    child.copy_tree(cell)
    count = settings["count"]
    for index in range(count):
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(index * width, 0)))
    total = count * width

    # Bus
    bus = db.Box(0, bus_band.bottom, total, bus_band.top)
    top.shapes(layout.layer(*MET3)).insert(bus)
    top.shapes(layout.layer(*MET3_PIN)).insert(bus)
    top.shapes(layout.layer(*MET3_LABEL)).insert(db.Text(settings["bus_net"], db.Trans(total // 2, y)))
    for index in range(count):
        shift = db.Trans(index * width, 0)
        top.shapes(layout.layer(*VIA2)).insert(cut.transformed(shift))
        top.shapes(layout.layer(*MET2)).insert(landing.transformed(shift))

    # Pins
    for index in range(count):
        shift = db.Trans(index * width, 0)
        for pin, trans in sorted(pins.items()):
            if pin != bus_pin:
                top.shapes(layout.layer(*MET2_LABEL)).insert(db.Text(f"{pin}{index}", shift * trans))
    for rail, trans in sorted(rails.items()):
        top.shapes(layout.layer(*MET1_LABEL)).insert(db.Text(rail, db.Trans(total // 2, trans.disp.y)))

    top.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, total, height))
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place finished slices side by side into a tile on a met3 bus")
    parser.add_argument("tiles", nargs="*", help="tiles of tech/slice.toml (default every one)")
    parser.add_argument("--slices", default=str(ROOT / "build" / "gds"), help="folder of the finished slices")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"), help="folder of the tile GDS")
    args = parser.parse_args(argv)

    try:
        template = load_template()
        names = args.tiles or sorted(template.get("tile", {}))
        if not names:
            raise TemplateError(f"{SLICE_TOML}: no tile")
        layouts = {name: build_tile(name, args.slices, template) for name in names}
    except (TileError, TemplateError) as error:
        print(f"tile: {error}", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, layout in layouts.items():
        target = out / f"{name}.gds"
        layout.write(str(target))
        print(f"tile: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
