import argparse
import math
import pathlib
import sys
from dataclasses import dataclass

import klayout.db as db

from choxstack.layout.layers import BOUNDARY, DIFF, LI1, LICON, MCON, MET1, MET1_LABEL, NSDM, POLY, PSDM
from choxstack.layout.lcnetlist import MODELS, NetlistError, fingers
from choxstack.layout.schematic import SchematicError, read_subcircuit
from choxstack.layout.template import ROOT, TemplateError, generator_of, load_tech, load_template

SUPPLY = "VPWR"
GROUND = "VGND"
GRID = 5  # nm
IMPLANT_ENCLOSURE = 125  # nm; Magic draws nsdm and psdm this far around diffusion (nsd.5a, psd.5a)
OVERHANG = 250  # nm; diffusion past either side of a gate (poly.7)
PAD = 290  # nm; met1 over an mcon, 0.06 um around it, as lclayout draws its pins


class FallbackError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    device: str
    length: int  # nm
    widths: tuple  # nm, one per finger


@dataclass(frozen=True)
class Stage:
    cell: str
    input: str
    output: str
    nmos: Row
    pmos: Row


@dataclass(frozen=True)
class Plan:
    tracks: int
    columns: tuple  # x of every contact column, nm
    gates: tuple  # (x, nmos length or None, pmos length or None) of every gate, nm
    left: int  # diffusion start, nm
    right: int  # diffusion end, nm


def _nm(value_um):
    return int(round(value_um * 1000))


def _snap(value):
    return value // GRID * GRID


def _box(layout, cell, spec, x1, y1, x2, y2):
    cell.shapes(layout.layer(*spec)).insert(db.Box(x1, y1, x2, y2))


# SCHEMATIC
def inverter(subcircuit, template, tech):
    """The one NMOS and one PMOS of an inverter stage, split into fingers as lcnetlist splits them."""
    name = subcircuit.name
    signals = [port for port in subcircuit.ports if port not in (SUPPLY, GROUND)]
    if {SUPPLY, GROUND} - set(subcircuit.ports) or len(signals) != 2:
        raise FallbackError(f"{name}: ports {' '.join(subcircuit.ports)} are not an input, an output, "
                            f"{SUPPLY} and {GROUND}")

    found = {}
    for device in subcircuit.devices:
        kind = MODELS.get(device.model)
        if kind is None:
            raise FallbackError(f"{name}: {device.name} uses {device.model}, not a 5 V device of the kit")
        if kind in found:
            raise FallbackError(f"{name}: {found[kind].name} and {device.name} are both {kind}; "
                                "the fallback draws one device of each type")
        found[kind] = device
    if set(found) != {"nmos", "pmos"}:
        raise FallbackError(f"{name}: needs one nmos and one pmos device, has {', '.join(sorted(found)) or 'none'}")

    limits = {"nmos": template["lclayout"]["nmos_row_um"], "pmos": template["lclayout"]["pmos_row_um"]}
    minimum = {"nmos": tech.minimum_gate_width_nfet, "pmos": tech.minimum_gate_width_pfet}
    rails = {"nmos": GROUND, "pmos": SUPPLY}
    rows = {}
    outputs = set()
    for kind, device in found.items():
        ends = {device.drain, device.source}
        if device.body != rails[kind] or rails[kind] not in ends:
            raise FallbackError(f"{name}: {device.name} needs its source and body on {rails[kind]}")
        outputs |= ends - {rails[kind]}
        try:
            widths = tuple(_nm(width) for width in fingers(device.w, limits[kind]))
        except NetlistError as error:
            raise FallbackError(f"{name}: {device.name}: {error}") from None
        if min(widths) < minimum[kind]:
            raise FallbackError(f"{name}: {device.name} gives a finger of {min(widths) / 1000:.3f} um, "
                                "under the minimum width")
        rows[kind] = Row(device.name, _nm(device.l), widths)

    gates = {found["nmos"].gate, found["pmos"].gate}
    if len(gates) != 1 or len(outputs) != 1 or gates == outputs or set(signals) != gates | outputs:
        raise FallbackError(f"{name}: {found['nmos'].name} and {found['pmos'].name} do not form an inverter "
                            f"from one port to the other")
    return Stage(name, gates.pop(), outputs.pop(), rows["nmos"], rows["pmos"])


# PLAN
def _step(tech):
    """Width of a contact column where two fingers of one row differ in width."""
    # The diffusion steps inside the column, OVERHANG past the wider gate and
    # poly.4 short of the narrower one, so the column is wider than usual there.
    # It is kept to whole 10 nm, so that its centre stays on the grid.
    needed = OVERHANG + tech.min_spacing[(tech.l_poly, tech.l_ndiffusion)]
    return -(-needed // (2 * GRID)) * 2 * GRID


def plan(stage, template, tech):
    contact = tech.licon_size
    column = contact + 2 * tech.min_spacing[(tech.l_poly, tech.l_ndiff_contact)]
    end = contact // 2 + tech.diff_licon_enclosure
    keepout = template["edge_keepout_um"]
    # A slice is judged alone too, where its nwell ends at the side edge.
    margin = max(_nm(keepout["diff"]), _nm(max(keepout["nsdm"], keepout["psdm"])) + IMPLANT_ENCLOSURE,
                 tech.nwell_pdiff_enclosure)
    pitch = _nm(template["track_pitch_um"])

    rows = (stage.nmos.widths, stage.pmos.widths)
    count = max(len(widths) for widths in rows)
    lengths = [(stage.nmos.length if index < len(stage.nmos.widths) else None,
                stage.pmos.length if index < len(stage.pmos.widths) else None) for index in range(count)]
    gaps = [column] * (count + 1)
    for index in range(1, count):
        if any(index < len(widths) and widths[index - 1] != widths[index] for widths in rows):
            gaps[index] = max(column, _step(tech))

    columns = [0]
    for index, (nmos, pmos) in enumerate(lengths):
        longest = max(length for length in (nmos, pmos) if length)
        columns.append(columns[-1] + gaps[index] // 2 + longest + gaps[index + 1] // 2)
    extent = columns[-1] + 2 * end

    # Input on track 1 and output on the last, at least two tracks apart so that
    # the straps to either side of the stage clear each other.
    tracks = max(4, math.ceil((extent + 2 * margin) / pitch))
    left = _snap((tracks * pitch - extent) // 2)
    shift = left + end
    columns = tuple(x + shift for x in columns)
    gates = tuple(((columns[index] + gaps[index] // 2 + columns[index + 1] - gaps[index + 1] // 2) // 2, nmos, pmos)
                  for index, (nmos, pmos) in enumerate(lengths))
    return Plan(tracks, columns, gates, left, left + extent)


def pin_tracks(stage, tracks):
    return {stage.input: 1, stage.output: tracks - 1}


# DRAWING
def _contacts(low, high, tech):
    """Centres of the licons that fit a column of diffusion from low to high."""
    size = tech.licon_size
    space = tech.min_spacing[(tech.l_ndiff_contact, tech.l_ndiff_contact)]
    enclosure = tech.diff_licon_enclosure
    count = (high - low - 2 * enclosure + space) // (size + space)
    if count < 1:
        raise FallbackError(f"diffusion of {(high - low) / 1000:.3f} um holds no contact")
    span = count * size + (count - 1) * space
    first = _snap(low + (high - low - span) // 2) + size // 2
    return [first + index * (size + space) for index in range(count)]


def _row(layout, cell, tech, row, plan, kind, span, rail_y, bar_y, implant):
    """One row of fingers: diffusion, contact columns, li1 and the mcon of every drain."""
    size = tech.licon_size
    li_enclosure = tech.minimum_enclosure[(tech.l_metal1, tech.l_ndiff_contact)]
    end = size // 2 + tech.diff_licon_enclosure
    widths = row.widths
    count = len(widths)
    columns = plan.columns

    # Where two fingers differ in width, the diffusion steps OVERHANG past the
    # edge of the wider gate, inside a column that plan widened for it.
    edges = [columns[0] - end]
    for index in range(1, count):
        left, right = widths[index - 1], widths[index]
        if left == right:
            edges.append(columns[index])
            continue
        wide = index - 1 if left > right else index
        x, lengths = plan.gates[wide][0], plan.gates[wide][1:]
        half = lengths[kind] // 2
        step = x + half + OVERHANG if wide == index - 1 else x - half - OVERHANG
        narrow = plan.gates[index if wide == index - 1 else index - 1][0]
        if abs(narrow - step) - lengths[kind] // 2 < tech.min_spacing[(tech.l_poly, tech.l_ndiffusion)]:
            raise FallbackError(f"{row.device}: no room for the diffusion step beside finger {wide}")
        edges.append(step)
    edges.append(columns[count] + end)

    diffusion = db.Region()
    for index, width in enumerate(widths):
        low, high = span(width)
        diffusion.insert(db.Box(edges[index], low, edges[index + 1], high))
    diffusion.merge()
    cell.shapes(layout.layer(*DIFF)).insert(diffusion)
    cell.shapes(layout.layer(*implant)).insert(diffusion)

    for index in range(count + 1):
        near = [widths[side] for side in (index - 1, index) if 0 <= side < count]
        low, high = span(min(near))
        x = columns[index]
        centres = _contacts(low, high, tech)
        for y in centres:
            _box(layout, cell, LICON, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
        bottom = centres[0] - size // 2 - li_enclosure
        top = centres[-1] + size // 2 + li_enclosure
        if index % 2 == 0:
            bottom, top = min(bottom, rail_y), max(top, rail_y)
        else:
            if not bottom + tech.mcon_size // 2 <= bar_y <= top - tech.mcon_size // 2:
                raise FallbackError(f"{row.device}: the drain bar at y = {bar_y / 1000:.3f} um misses the contacts "
                                    f"of column {index}")
            half = tech.mcon_size // 2
            _box(layout, cell, MCON, x - half, bar_y - half, x + half, bar_y + half)
        _box(layout, cell, LI1, x - tech.li1_width // 2, bottom, x + tech.li1_width // 2, top)


def draw(stage, template, tech):
    """The stage in lclayout's frame: rail centres at y = 0 and at the slice height."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(stage.cell)
    layout_plan = plan(stage, template, tech)
    pitch = _nm(template["track_pitch_um"])
    width = layout_plan.tracks * pitch
    height = _nm(template["height_um"])
    rail = _nm(template["rail_width_um"])
    offset = _nm(template["lclayout"]["transistor_offset_um"])
    strap_um = template.get("fallback", {}).get("gate_strap_um")
    if type(strap_um) not in (int, float):
        raise FallbackError("tech/slice.toml: fallback.gate_strap_um is missing or not a number")
    strap = _nm(strap_um) - rail // 2
    contact = tech.licon_size
    half_contact = contact // 2
    half_mcon = tech.mcon_size // 2

    def nmos_span(finger):
        return offset, offset + finger

    def pmos_span(finger):
        return height - offset - finger, height - offset

    nmos_top = offset + max(stage.nmos.widths)
    pmos_bottom = height - offset - max(stage.pmos.widths)
    nmos_bar = _snap(offset + min(stage.nmos.widths) // 2)
    pmos_bar = _snap(height - offset - min(stage.pmos.widths) // 2)

    # Gate strap between the rows
    li_space = tech.min_spacing[(tech.l_metal1, tech.l_metal1)]
    li_enclosure = tech.minimum_enclosure[(tech.l_metal1, tech.l_ndiff_contact)]
    stripe_overshoot = li_enclosure - tech.diff_licon_enclosure
    low = max(nmos_top + tech.min_spacing[(tech.l_ndiffusion, tech.l_poly_contact)],
              nmos_top + stripe_overshoot + li_space) + half_contact
    high = min(pmos_bottom - tech.min_spacing[(tech.l_pdiffusion, tech.l_poly_contact)],
               pmos_bottom - stripe_overshoot - li_space) - half_contact
    if not low <= strap <= high:
        raise FallbackError(f"{stage.cell}: fallback.gate_strap_um puts the gate contacts at "
                            f"y = {(strap + rail // 2) / 1000:.3f} um, outside {(low + rail // 2) / 1000:.3f} "
                            f"to {(high + rail // 2) / 1000:.3f} um between the rows")
    met1_space = tech.min_spacing[(tech.l_metal2, tech.l_metal2)]
    pad_reach = max(PAD, tech.via1_size + 2 * tech.met1_via1_enclosure[1]) // 2
    if nmos_bar + PAD // 2 + met1_space > strap - pad_reach or pmos_bar - PAD // 2 - met1_space < strap + pad_reach:
        raise FallbackError(f"{stage.cell}: the drain bars come within {met1_space / 1000:.3f} um of the input pad")

    # Rails, as lclayout draws them
    for y in (0, height):
        for spec in (LI1, MET1):
            _box(layout, cell, spec, 0, y - rail // 2, width, y + rail // 2)
        for x in range(pitch, width, 2 * pitch):
            _box(layout, cell, MCON, x - half_mcon, y - half_mcon, x + half_mcon, y + half_mcon)

    # Gates, each contacted on the strap
    enclosure = tech.minimum_enclosure[(tech.l_poly, tech.l_poly_contact)]
    reach = half_contact + enclosure
    for x, nmos, pmos in layout_plan.gates:
        if nmos:
            top = strap if pmos else strap + reach
            _box(layout, cell, POLY, x - nmos // 2, offset - tech.gate_extension, x + nmos // 2, top)
        if pmos:
            bottom = strap if nmos else strap - reach
            _box(layout, cell, POLY, x - pmos // 2, bottom, x + pmos // 2, height - offset + tech.gate_extension)
        _box(layout, cell, LICON, x - half_contact, strap - half_contact, x + half_contact, strap + half_contact)

    # Rows
    _row(layout, cell, tech, stage.nmos, layout_plan, 0, nmos_span, 0, nmos_bar, NSDM)
    _row(layout, cell, tech, stage.pmos, layout_plan, 1, pmos_span, height, pmos_bar, PSDM)

    # Input pin on the strap
    tracks = pin_tracks(stage, layout_plan.tracks)
    x_in = tracks[stage.input] * pitch
    x_out = tracks[stage.output] * pitch
    first, last = layout_plan.gates[0][0], layout_plan.gates[-1][0]
    _box(layout, cell, LI1, min(first - reach, x_in - half_mcon), strap - half_contact,
         max(last + reach, x_in + half_mcon), strap + half_contact)
    _box(layout, cell, MCON, x_in - half_mcon, strap - half_mcon, x_in + half_mcon, strap + half_mcon)
    _box(layout, cell, MET1, x_in - PAD // 2, strap - PAD // 2, x_in + PAD // 2, strap + PAD // 2)

    # Output: a drain bar on each row, joined on the output track
    for count, bar in ((len(stage.nmos.widths), nmos_bar), (len(stage.pmos.widths), pmos_bar)):
        drains = layout_plan.columns[1:count + 1:2]
        _box(layout, cell, MET1, min(drains[0], x_out) - PAD // 2, bar - PAD // 2,
             max(drains[-1], x_out) + PAD // 2, bar + PAD // 2)
    _box(layout, cell, MET1, x_out - PAD // 2, nmos_bar - PAD // 2, x_out + PAD // 2, pmos_bar + PAD // 2)
    if x_out - PAD // 2 - (x_in + pad_reach) < met1_space:
        raise FallbackError(f"{stage.cell}: input and output pads come within {met1_space / 1000:.3f} um")

    for name, x in ((stage.input, x_in), (stage.output, x_out)):
        cell.shapes(layout.layer(*MET1_LABEL)).insert(db.Text(name, db.Trans(x, strap)))
    _box(layout, cell, BOUNDARY, 0, 0, width, height)
    return layout, tracks, layout_plan.tracks


# FLOW
def generate(cell, template, tech, build, root=ROOT):
    """Draws a fallback cell into build/fallback/CELL and returns its GDS, stage, pitch and pin tracks."""
    entry = generator_of(template, cell)
    if entry["path"] != "fallback":
        raise FallbackError(f"{cell}: slice.toml names {entry['path']}, not the fallback generator")
    for table in ("pitch_tracks", "pin_tracks"):
        if cell in template[table]:
            raise FallbackError(f"tech/slice.toml: {table}.{cell} is given, but a fallback cell's pitch and "
                                "pins follow from its fingers")
    try:
        subcircuit = read_subcircuit(cell, template, build, root)
    except SchematicError as error:
        raise FallbackError(str(error)) from None
    stage = inverter(subcircuit, template, tech)
    layout, tracks, pitch = draw(stage, template, tech)

    folder = pathlib.Path(build) / "fallback" / cell
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{cell}.gds"
    layout.write(str(target))
    return target, stage, pitch, tracks


def describe(stage, pitch):
    rows = []
    for kind, row in (("NMOS", stage.nmos), ("PMOS", stage.pmos)):
        widths = sorted(set(row.widths), reverse=True)
        shown = " and ".join(f"{width / 1000:.3f}" for width in widths)
        count = len(row.widths)
        rows.append(f"{kind} {sum(row.widths) / 1000:g} um at L = {row.length / 1000:g} um "
                    f"in {count} finger{'s' if count > 1 else ''} of {shown} um")
    return f"{stage.cell}: {', '.join(rows)}, {pitch} tracks"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a fallback cell, an inverter of parallel fingers")
    parser.add_argument("cell")
    parser.add_argument("--build", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    try:
        template = load_template()
        tech = load_tech()
        target, stage, pitch, tracks = generate(args.cell, template, tech, pathlib.Path(args.build))
    except (FallbackError, TemplateError) as error:
        print(f"fallback: {error}", file=sys.stderr)
        return 1
    print(f"fallback: wrote {target}")
    print(f"fallback: {describe(stage, pitch)}, pins "
          + ", ".join(f"{pin} on track {track}" for pin, track in sorted(tracks.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
