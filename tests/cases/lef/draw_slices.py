import pathlib
import sys

import klayout.db as db

from choxstack.layout.layers import (
    BOUNDARY,
    HVI,
    LI1,
    MCON,
    MET1,
    MET1_LABEL,
    MET1_PIN,
    MET2,
    MET2_LABEL,
    MET2_PIN,
    VIA1,
)

CELL = "lef_pair"
WIDTH = 3000  # dbu
HEIGHT = 5600  # dbu
RAIL = 600  # dbu

VERILOG = """// Functional model of lef_pair, a two-pin slice for the LEF writer tests.
module lef_pair (
    input A,
    output X
`ifdef USE_POWER_PINS
  , inout VPWR
  , inout VGND
`endif
);

    assign X = A;

endmodule
"""


def polygon(*points):
    return db.Polygon([db.Point(x, y) for x, y in points])


def well_formed():
    bottom_rail = db.Box(0, 0, WIDTH, RAIL)
    top_rail = db.Box(0, HEIGHT - RAIL, WIDTH, HEIGHT)
    stripe_a = db.Box(870, 2180, 1130, 3180)
    stripe_x = db.Box(2370, 1025, 2630, 2025)
    return {
        BOUNDARY: [db.Box(0, 0, WIDTH, HEIGHT)],
        HVI: [db.Box(-350, 0, WIDTH + 350, HEIGHT)],

        # LI1
        LI1: [
            bottom_rail,
            top_rail,
            db.Box(1415, RAIL, 1585, 900),
            polygon((500, 1000), (670, 1000), (670, 2830), (2200, 2830), (2200, 3000), (500, 3000)),
            db.Box(2415, 1360, 2585, 1690),
        ],
        MCON: [db.Box(2415, 1440, 2585, 1610)],

        # MET1
        MET1: [
            bottom_rail,
            top_rail,
            db.Box(2300, RAIL, 2560, 1200),
            db.Box(870, 2520, 1130, 2840),
            db.Box(2370, 1365, 2630, 1685),
        ],
        MET1_PIN: [bottom_rail, top_rail],
        MET1_LABEL: [db.Text("VGND", db.Trans(WIDTH // 2, RAIL // 2)),
                     db.Text("VPWR", db.Trans(WIDTH // 2, HEIGHT - RAIL // 2))],
        VIA1: [db.Box(925, 2605, 1075, 2755), db.Box(2425, 1450, 2575, 1600)],

        # MET2
        MET2: [stripe_a, stripe_x, db.Box(1500, 3600, 2600, 3860)],
        MET2_PIN: [stripe_a, stripe_x],
        MET2_LABEL: [db.Text("A", db.Trans(1000, 2680)), db.Text("X", db.Trans(2500, 1525))],
    }


def write_gds(path, drawing, cell_name=CELL, dbu=0.001, reverse=False):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(cell_name)
    specs = sorted(drawing, reverse=reverse)
    for spec in specs:
        shapes = drawing[spec]
        for shape in reversed(shapes) if reverse else shapes:
            cell.shapes(layout.layer(*spec)).insert(shape)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def write_verilog(path, text=VERILOG):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv):
    if len(argv) != 1:
        print("usage: draw_slices.py FOLDER", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[0])
    print(write_gds(folder / f"{CELL}.gds", well_formed()))
    print(write_verilog(folder / f"{CELL}.v"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
