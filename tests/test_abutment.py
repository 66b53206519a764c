import itertools

import klayout.db as db
import pytest

from choxstack.layout.abutment import AbutmentError, build_layout, pair_sequence, ports_of, schematic, verilog
from choxstack.layout.layers import BOUNDARY, MET2_LABEL, MET3, MET3_LABEL
from choxstack.layout.template import ROOT, cell_geometry, load_template


@pytest.mark.parametrize("cells", [["a"], ["a", "b"], ["a", "b", "c"], ["c", "a", "b", "d"]])
def test_sequence_holds_every_ordered_pair_once(cells):
    sequence = pair_sequence(cells)
    junctions = list(zip(sequence, sequence[1:]))
    assert sorted(junctions) == sorted(itertools.product(cells, repeat=2))
    assert len(sequence) == len(cells) ** 2 + 1


def test_no_slice_fails():
    with pytest.raises(AbutmentError, match="no slice"):
        pair_sequence([])


def _slice(path, name, width, height):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, width, height))
    cell.shapes(layout.layer(*MET2_LABEL)).insert(db.Text("A", db.Trans(500, 1000)))
    layout.write(str(path / f"{name}.gds"))


def test_missing_slice_names_the_file(tmp_path):
    with pytest.raises(AbutmentError, match="absent.gds: missing"):
        build_layout(["absent", "absent"], tmp_path)


def test_slices_of_other_heights_are_refused(tmp_path):
    _slice(tmp_path, "short", 2000, 5000)
    _slice(tmp_path, "tall", 2000, 5600)
    with pytest.raises(AbutmentError, match="tall.gds: height"):
        build_layout(["short", "tall"], tmp_path)


def test_block_is_the_slices_side_by_side(tmp_path):
    _slice(tmp_path, "one", 2000, 5600)
    _slice(tmp_path, "two", 3000, 5600)
    layout, instances = build_layout(["one", "two", "one"], tmp_path)
    top = layout.top_cell()
    assert db.Region(top.shapes(layout.layer(*BOUNDARY))).bbox() == db.Box(0, 0, 7000, 5600)
    labels = sorted(
        (shape.text.string, shape.text.trans.disp.x)
        for shape in top.shapes(layout.layer(*MET2_LABEL)).each() if shape.is_text())
    assert labels == [("A0", 500), ("A1", 2500), ("A2", 5500)]
    assert ports_of(instances) == ["A0", "A1", "A2", "VPWR", "VGND"]


def test_block_views_of_the_library():
    template = load_template()
    width, height = cell_geometry(template, "chox_and4a")
    gds = ROOT / "build" / "gds"
    if not (gds / "chox_and4a.gds").is_file():
        pytest.fail(f"{gds / 'chox_and4a.gds'} is missing; run make first")
    layout, instances = build_layout(["chox_and4a", "chox_and4a"], gds)
    box = db.Region(layout.top_cell().shapes(layout.layer(*BOUNDARY))).bbox()
    assert (box.width(), box.height()) == (round(2 * width * 1000), round(height * 1000))

    text = schematic(instances, ROOT / "cells")
    assert "X1 A1 B1 C1 D1 X1 VPWR VGND chox_and4a" in text
    model = verilog(instances, ROOT / "cells")
    assert "output X1" in model and "input D0" in model


# DRIVER ON A BUS
def test_driver_follows_the_first_slice_and_drives_a_tile():
    sequence = pair_sequence(["a", "b"], ["tile"], ["driver"])
    assert sequence[-6:] == ["a", "tile", "a", "driver", "tile", "a"]
    assert pair_sequence(["a", "b"], [], ["driver"])[-3:] == ["a", "driver", "a"]
    assert pair_sequence(["a", "b"], ["tile"]) == sequence[:-3]


def _bus_block(path, name, width, bus, label, pins=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, width, 5600))
    cell.shapes(layout.layer(*MET3)).insert(db.Box(bus[0], 2735, bus[1], 3065))
    cell.shapes(layout.layer(*MET3_LABEL)).insert(db.Text(label, db.Trans((bus[0] + bus[1]) // 2, 2900)))
    for pin, x in pins:
        cell.shapes(layout.layer(*MET2_LABEL)).insert(db.Text(pin, db.Trans(x, 2500)))
    layout.write(str(path / f"{name}.gds"))


def test_bus_from_a_driver_into_a_tile_is_one_net(tmp_path):
    _bus_block(tmp_path, "driver", 3000, (2000, 3000), "X", [("A", 500)])
    _bus_block(tmp_path, "tile", 4000, (0, 4000), "EN", [("A0", 1000)])
    _bus_block(tmp_path, "plain", 2000, (500, 1500), "Y")
    layout, instances = build_layout(["driver", "tile", "tile", "plain"], tmp_path)
    assert ports_of(instances) == ["A0", "X0", "A0_1", "A0_2", "Y3", "VPWR", "VGND"]
    labels = sorted(shape.text.string for shape in layout.top_cell().shapes(layout.layer(*MET3_LABEL)).each()
                    if shape.is_text())
    assert labels == ["X0", "Y3"]

    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "driver.cdl").write_text(".SUBCKT driver A X VPWR VGND\n.ENDS driver\n")
    (cells / "tile.cdl").write_text(".SUBCKT tile A0 EN VPWR VGND\n.ENDS tile\n")
    (cells / "plain.cdl").write_text(".SUBCKT plain Y VPWR VGND\n.ENDS plain\n")
    text = schematic(instances, cells)
    assert "X1 A0_1 X0 VPWR VGND tile" in text and "X2 A0_2 X0 VPWR VGND tile" in text

    (cells / "driver.v").write_text("module driver (input A, output X);\nendmodule\n")
    (cells / "tile.v").write_text("module tile (input A0, input EN);\nendmodule\n")
    (cells / "plain.v").write_text("module plain (output Y);\nendmodule\n")
    model = verilog(instances, cells)
    assert ".EN(X0)" in model and "input EN" not in model.split("module chox_pairs")[1]
