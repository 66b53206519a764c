import argparse
import math
import pathlib
import sys

from choxstack.cdl import CdlError, read_cdl
from choxstack.layout.template import ROOT, TemplateError, load_tech, load_template

# lclayout takes the channel type from the first letter of the model name.
MODELS = {
    "sky130_fd_pr__nfet_g5v0d10v5": "nmos",
    "sky130_fd_pr__pfet_g5v0d10v5": "pmos",
}
GRID_NM = 5


class NetlistError(Exception):
    pass


def fingers(width_um, limit_um):
    total = round(width_um * 1000)
    if total % GRID_NM:
        raise NetlistError(f"width {width_um} um is off the {GRID_NM} nm grid")
    count = math.ceil(total / round(limit_um * 1000))
    steps = total // GRID_NM
    base, extra = divmod(steps, count)
    return [(base + (1 if index < extra else 0)) * GRID_NM / 1000 for index in range(count)]


def lclayout_netlist(cell, cdl_path, template, tech):
    try:
        subcircuit = read_cdl(cdl_path)[cell]
    except CdlError as error:
        raise NetlistError(str(error)) from None

    limits = {
        "nmos": template["lclayout"]["nmos_row_um"],
        "pmos": template["lclayout"]["pmos_row_um"],
    }
    minimum = {
        "nmos": tech.minimum_gate_width_nfet / 1000,
        "pmos": tech.minimum_gate_width_pfet / 1000,
    }
    lines = [f".subckt {cell} {' '.join(subcircuit.ports)}"]
    for device in subcircuit.devices:
        model = MODELS.get(device.model)
        if model is None:
            raise NetlistError(f"{cdl_path}: {device.name} uses {device.model}, not a 5 V device of the kit")
        parts = fingers(device.w, limits[model])
        if min(parts) < minimum[model]:
            raise NetlistError(f"{cdl_path}: {device.name} gives a finger of {min(parts):.3f} um, under the minimum width")
        stem = device.name[1:] if device.name[0] in "Xx" else device.name
        if stem[0] not in "Mm":
            stem = "M" + stem
        for index, width in enumerate(parts):
            name = stem if len(parts) == 1 else f"{stem}_f{index}"
            lines.append(
                f"{name} {device.drain} {device.gate} {device.source} {device.body} {model}"
                f" W={width:.3f}u L={device.l:.3f}u")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the netlist that lclayout reads")
    parser.add_argument("cell")
    parser.add_argument("--cdl", help="schematic (default cells/CELL.cdl)")
    parser.add_argument("--out", help="default build/lclayout/CELL.sp")
    args = parser.parse_args(argv)

    cdl = pathlib.Path(args.cdl or ROOT / "cells" / f"{args.cell}.cdl")
    out = pathlib.Path(args.out or ROOT / "build" / "lclayout" / f"{args.cell}.sp")
    try:
        text = lclayout_netlist(args.cell, cdl, load_template(), load_tech())
    except (NetlistError, TemplateError) as error:
        print(f"lcnetlist: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"lcnetlist: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
