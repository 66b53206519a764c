import argparse
import math
import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db

from choxstack.layout.layers import (
    BOUNDARY,
    DIFF,
    HVI,
    HVNTM,
    LI1,
    LI1_LABEL,
    LICON,
    MET1,
    MET1_LABEL,
    MET1_PIN,
    MET2,
    MET2_LABEL,
    MET2_PIN,
    NPC,
    NSDM,
    NWELL,
    POLY,
    PSDM,
    TAP,
    VIA1,
)
from choxstack.layout.template import ROOT, TemplateError, cell_geometry, load_tech, load_template

FROM_MAGIC = (NSDM, PSDM, NPC, HVNTM)
UNCHANGED_BY_MAGIC = (DIFF, TAP, POLY, LI1, MET1)
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
IMPLANTS_TCL = pathlib.Path(__file__).with_name("implants.tcl")
KEEPOUT_LAYERS = {
    "diff": DIFF, "tap": TAP, "poly": POLY, "li1": LI1, "met1": MET1, "met2": MET2,
    "nsdm": NSDM, "psdm": PSDM, "npc": NPC, "hvntm": HVNTM,
}
SUPPLY = "VPWR"
GROUND = "VGND"


class FinishError(Exception):
    pass


def _layer(layout, spec):
    return layout.layer(*spec)


def _region(cell, layout, spec):
    return db.Region(cell.begin_shapes_rec(_layer(layout, spec))).merged()


def _box(layout, x1, y1, x2, y2):
    return db.Box(*(int(round(v / layout.dbu)) for v in (x1, y1, x2, y2)))


def read_generated(path, cell_name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FinishError(f"{path}: missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FinishError(f"{path}: unreadable ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise FinishError(f"{path}: no cell {cell_name}")
    if cell.bbox().empty() or _region(cell, layout, DIFF).is_empty():
        raise FinishError(f"{path}: cell {cell_name} holds no diffusion")
    cell.flatten(True)
    return layout, cell


# TEMPLATE
# The generator may label nets on diffusion, poly and contacts too, and such a
# label on a piece that the router left apart or joined reads as an open or a
# short. Every text goes, and the ports are labelled again on metal below.
def drop_labels(layout, cell):
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        texts = [shape for shape in shapes.each() if shape.is_text()]
        for shape in texts:
            shapes.erase(shape)


def place_in_slice(layout, cell, template, width, height):
    rail = template["rail_width_um"]
    drawn = cell.bbox()
    limit = _box(layout, 0, -rail / 2, width, template["height_um"] + rail / 2)
    if drawn.right > limit.right:
        raise FinishError(f"{cell.name} is {drawn.width() * layout.dbu:.3f} um wide, over its pitch of {width:.3f} um")
    cell.transform(db.Trans(0, int(round(rail / 2 / layout.dbu))))

    cell.shapes(_layer(layout, BOUNDARY)).clear()
    cell.shapes(_layer(layout, BOUNDARY)).insert(_box(layout, 0, 0, width, height))

    for spec in (LI1, MET1):
        for y in (0, template["height_um"]):
            cell.shapes(_layer(layout, spec)).insert(_box(layout, 0, y, width, y + rail))

    for spec in (LI1_LABEL, MET1_LABEL, MET1_PIN):
        cell.shapes(_layer(layout, spec)).clear()


def draw_wells(layout, cell, template, width, height):
    cell.shapes(_layer(layout, NWELL)).clear()
    cell.shapes(_layer(layout, NWELL)).insert(_box(layout, 0, template["nwell_edge_um"], width, height))

    margin = template["hvi_margin_um"]
    cell.shapes(_layer(layout, HVI)).clear()
    cell.shapes(_layer(layout, HVI)).insert(_box(layout, -margin, 0, width + margin, height))


def tap_places(template, tech, side, width):
    half_x = tech.licon_size / 2000 + tech.tap_licon_enclosure / 1000
    first = template["tap"][side]["x_um"]
    pitch = template["tap"]["pitch_um"]
    last = width - template["edge_keepout_um"]["tap"] - half_x
    count = max(1, math.floor((last - first) / pitch + 1e-9) + 1)
    return [first + index * pitch for index in range(count)]


def draw_taps(layout, cell, template, tech, width):
    licon = tech.licon_size / 1000
    half_x = licon / 2 + tech.tap_licon_enclosure / 1000
    half_y = licon / 2 + tech.diff_licon_enclosure / 1000
    for side, implant in (("substrate", PSDM), ("well", NSDM)):
        y = template["tap"][side]["y_um"]
        for x in tap_places(template, tech, side, width):
            tap = _box(layout, x - half_x, y - half_y, x + half_x, y + half_y)
            cell.shapes(_layer(layout, TAP)).insert(tap)
            cell.shapes(_layer(layout, implant)).insert(tap)
            cell.shapes(_layer(layout, LICON)).insert(
                _box(layout, x - licon / 2, y - licon / 2, x + licon / 2, y + licon / 2))


# MAGIC PASS
def magic_implants(layout, cell, work):
    pdk_root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    magicrc = pdk_root / MAGICRC
    if not magicrc.is_file():
        raise FinishError(f"{magicrc}: missing")
    if shutil.which("magic") is None:
        raise FinishError("magic is not on PATH")

    work.mkdir(parents=True, exist_ok=True)
    before = work / f"{cell.name}.pre_magic.gds"
    after = work / f"{cell.name}.magic.gds"
    after.unlink(missing_ok=True)
    layout.write(str(before))

    env = dict(os.environ, CHOX_CELL=cell.name, CHOX_IN=str(before), CHOX_OUT=str(after))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(IMPLANTS_TCL)]
    with open(work / "magic.log", "w") as log:
        subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if not after.is_file():
        raise FinishError(f"Magic wrote no {after}; see {work / 'magic.log'}")

    magic = db.Layout()
    magic.read(str(after))
    magic_cell = magic.cell(cell.name)
    if magic_cell is None:
        raise FinishError(f"{after}: no cell {cell.name}")
    magic_cell.flatten(True)

    # Magic redraws contacts and may merge shapes differently, so only the
    # drawn layers that it must leave alone are compared.
    for spec in UNCHANGED_BY_MAGIC:
        ours = _region(cell, layout, spec)
        theirs = _region(magic_cell, magic, spec)
        if not (ours ^ theirs).is_empty():
            raise FinishError(f"Magic changed layer {spec[0]}/{spec[1]} of {cell.name}; see {work}")

    for spec in FROM_MAGIC:
        shapes = cell.shapes(_layer(layout, spec))
        shapes.clear()
        shapes.insert(_region(magic_cell, magic, spec))
    for spec in (NSDM, PSDM):
        if cell.shapes(_layer(layout, spec)).is_empty():
            raise FinishError(f"Magic drew no {spec[0]}/{spec[1]} in {cell.name}; see {work}")


def hvntm_band(layout, template, width):
    low, high = template["hvntm_band_um"]
    return db.Region(_box(layout, 0, low, width, high))


def draw_hvntm_band(layout, cell, template, width):
    shapes = cell.shapes(_layer(layout, HVNTM))
    merged = (db.Region(shapes) + hvntm_band(layout, template, width)).merged()
    shapes.clear()
    shapes.insert(merged)


# PINS
def pin_points(layout, cell):
    points = {}
    texts = cell.shapes(_layer(layout, MET1_LABEL))
    for shape in texts.each():
        if shape.is_text():
            points[shape.text.string] = shape.text.trans.disp
    return points


def draw_pins(layout, cell, template, tech, cell_name, signal_points):
    pitch = template["track_pitch_um"]
    dbu = layout.dbu
    via = tech.via1_size / 1000
    met1_x, met1_y = (value / 1000 for value in tech.met1_via1_enclosure)
    met2_x, met2_y = (value / 1000 for value in tech.met2_via1_enclosure)
    pin_length = 2 * pitch

    tracks = template["pin_tracks"][cell_name]
    if set(tracks) != set(signal_points):
        raise FinishError(f"{cell_name}: lclayout pins {sorted(signal_points)} differ from pin_tracks {sorted(tracks)}")

    for pin, track in sorted(tracks.items()):
        point = signal_points[pin]
        x = track * pitch
        y = point.y * dbu
        if abs(point.x * dbu - x) > dbu / 2:
            raise FinishError(
                f"{cell_name}: pin {pin} is at x = {point.x * dbu:.3f} um, not on its track {track} (x = {x:.3f} um)")

        cell.shapes(_layer(layout, VIA1)).insert(_box(layout, x - via / 2, y - via / 2, x + via / 2, y + via / 2))
        cell.shapes(_layer(layout, MET1)).insert(
            _box(layout, x - via / 2 - met1_x, y - via / 2 - met1_y, x + via / 2 + met1_x, y + via / 2 + met1_y))
        stripe = _box(layout, x - via / 2 - met2_x, y - pin_length / 2, x + via / 2 + met2_x, y + pin_length / 2)
        cell.shapes(_layer(layout, MET2)).insert(stripe)
        cell.shapes(_layer(layout, MET2_PIN)).insert(stripe)
        cell.shapes(_layer(layout, MET2_LABEL)).insert(db.Text(pin, db.Trans(int(round(x / dbu)), int(round(y / dbu)))))


def label_rails(layout, cell, template, width):
    rail = template["rail_width_um"]
    for net, y in ((GROUND, 0), (SUPPLY, template["height_um"])):
        box = _box(layout, 0, y, width, y + rail)
        cell.shapes(_layer(layout, MET1_PIN)).insert(box)
        centre = box.center()
        cell.shapes(_layer(layout, MET1_LABEL)).insert(db.Text(net, db.Trans(centre.x, centre.y)))


def check_keepout(layout, cell, template, width, height):
    rail = template["rail_width_um"]
    rails = db.Region()
    for y in (0, template["height_um"]):
        rails.insert(_box(layout, 0, y, width, y + rail))
    for name, spec in KEEPOUT_LAYERS.items():
        if name not in template["edge_keepout_um"]:
            raise TemplateError(f"tech/slice.toml: no edge_keepout_um.{name}")
        margin = template["edge_keepout_um"][name]
        shapes = _region(cell, layout, spec)
        if spec in (LI1, MET1):
            shapes -= rails
        if spec == HVNTM:
            shapes -= hvntm_band(layout, template, width)
        outside = shapes - db.Region(_box(layout, margin, -rail, width - margin, height + rail))
        if not outside.is_empty():
            box = outside.bbox()
            raise FinishError(
                f"{cell.name}: {name} lies within {margin} um of a side edge,"
                f" at x = {box.left * layout.dbu:.3f} to {box.right * layout.dbu:.3f} um")


def merge_metals(layout, cell):
    for spec in (LI1, MET1, MET2):
        shapes = cell.shapes(_layer(layout, spec))
        merged = db.Region(shapes).merged()
        shapes.clear()
        shapes.insert(merged)


# FLOW
def finish(cell_name, source, target, work, template=None, tech=None):
    template = template or load_template()
    tech = tech or load_tech()
    width, height = cell_geometry(template, cell_name)

    layout, cell = read_generated(source, cell_name)
    signal_points = {name: point for name, point in pin_points(layout, cell).items() if name not in (SUPPLY, GROUND)}
    drop_labels(layout, cell)

    place_in_slice(layout, cell, template, width, height)
    shift = int(round(template["rail_width_um"] / 2 / layout.dbu))
    signal_points = {name: db.Point(point.x, point.y + shift) for name, point in signal_points.items()}

    draw_wells(layout, cell, template, width, height)
    draw_taps(layout, cell, template, tech, width)
    magic_implants(layout, cell, pathlib.Path(work))
    draw_hvntm_band(layout, cell, template, width)
    draw_pins(layout, cell, template, tech, cell_name, signal_points)
    label_rails(layout, cell, template, width)
    merge_metals(layout, cell)
    check_keepout(layout, cell, template, width, height)

    for other in [c for c in layout.each_cell() if c.cell_index() != cell.cell_index()]:
        layout.delete_cell(other.cell_index())

    target = pathlib.Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    write_final(layout, target)


def write_final(layout, target):
    layout.write(str(target))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Finish a generated slice into build/gds")
    parser.add_argument("cell")
    parser.add_argument("source", help="GDS from lclayout or the fallback generator")
    parser.add_argument("--out", help="finished GDS (default build/gds/CELL.gds)")
    parser.add_argument("--work", help="run folder (default build/finish/CELL)")
    args = parser.parse_args(argv)

    target = args.out or ROOT / "build" / "gds" / f"{args.cell}.gds"
    work = args.work or ROOT / "build" / "finish" / args.cell
    try:
        finish(args.cell, args.source, target, work)
    except (FinishError, TemplateError) as error:
        print(f"finish: {error}", file=sys.stderr)
        return 1
    print(f"finish: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
