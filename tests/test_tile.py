import copy
import itertools
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from choxstack.cdl import CdlError, subcircuit_ports
from choxstack.layout import tile as tiling
from choxstack.layout.abutment import block_nets, build_layout, pair_sequence, ports_of, schematic, verilog
from choxstack.layout.layers import (
    BOUNDARY,
    MET1,
    MET1_LABEL,
    MET2,
    MET2_LABEL,
    MET3,
    MET3_LABEL,
    VIA2,
)
from choxstack.layout.lef import abstract, read_ports
from choxstack.layout.template import ROOT, TemplateError, cell_geometry, load_template
from choxstack.layout.tile import TileError, build_tile, tile_settings

TILE = "chox_and4a_tile4"
SLICES = ROOT / "build" / "gds"
LABEL_LAYERS = {MET1_LABEL: MET1, MET2_LABEL: MET2, MET3_LABEL: MET3}


@pytest.fixture(scope="module")
def template():
    return load_template()


@pytest.fixture(scope="module")
def settings(template):
    return tile_settings(template, TILE)


@pytest.fixture(scope="module")
def layout(template, settings):
    path = SLICES / f"{settings['slice']}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    return build_tile(TILE, SLICES, template)


def _dbu(value):
    return int(round(value * 1000))


def _merged(layout, spec):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*spec))).merged()


def _own(layout, spec):
    return list(db.Region(layout.top_cell().shapes(layout.layer(*spec))).each())


def _labels(layout):
    top = layout.top_cell()
    return [(shape.text.string, spec, shape.text.trans.disp)
            for spec in LABEL_LAYERS
            for shape in top.shapes(layout.layer(*spec)).each() if shape.is_text()]


# PLACEMENT
def test_slices_sit_at_the_pitch_of_the_template(layout, template, settings):
    width, height = cell_geometry(template, settings["slice"])
    top = layout.top_cell()
    placed = sorted((layout.cell(instance.cell_index).name, instance.trans.disp.x, instance.trans.disp.y)
                    for instance in top.each_inst())
    assert placed == [(settings["slice"], index * _dbu(width), 0) for index in range(settings["count"])]
    assert all(instance.trans.rot == 0 and not instance.trans.is_mirror() for instance in top.each_inst())
    assert [cell.name for cell in layout.each_cell()] == [TILE, settings["slice"]]


def test_boundary_is_four_pitches(layout, template, settings):
    width, height = cell_geometry(template, settings["slice"])
    assert settings["count"] == 4
    assert _own(layout, BOUNDARY) == [db.Polygon(db.Box(0, 0, 4 * _dbu(width), _dbu(height)))]


def test_slices_are_not_redrawn(layout, settings):
    source = db.Layout()
    source.read(str(SLICES / f"{settings['slice']}.gds"))
    original = source.cell(settings["slice"])
    copied = layout.cell(settings["slice"])
    for index in source.layer_indexes():
        info = source.get_info(index)
        theirs = db.Region(original.shapes(index))
        ours = db.Region(copied.shapes(layout.layer(info)))
        assert (theirs ^ ours).is_empty(), info


# BUS
def test_bus_runs_on_its_track_across_the_tile(layout, template, settings):
    y = _dbu(template["bus_tracks_um"][settings["bus_track"]])
    half = _dbu(template["bus_width_um"]) // 2
    total = _own(layout, BOUNDARY)[0].bbox().width()
    assert _own(layout, MET3) == [db.Polygon(db.Box(0, y - half, total, y + half))]
    assert _merged(layout, MET3).count() == 1


def test_every_bus_pin_gets_a_via2_joined_to_its_stripe(layout, template, settings):
    width, _ = cell_geometry(template, settings["slice"])
    pitch = template["track_pitch_um"]
    track = template["pin_tracks"][settings["slice"]][settings["bus_pin"]]
    y = _dbu(template["bus_tracks_um"][settings["bus_track"]])
    size = _dbu(template["via2"]["size_um"])
    across, along = (_dbu(value) for value in template["via2"]["met2_enclosure_um"])
    met3_enclosure = _dbu(template["via2"]["met3_enclosure_um"])

    source = db.Layout()
    source.read(str(SLICES / f"{settings['slice']}.gds"))
    slice_cell = source.cell(settings["slice"])
    pin = next(shape.text.trans.disp for shape in slice_cell.shapes(source.layer(*MET2_LABEL)).each()
               if shape.is_text() and shape.text.string == settings["bus_pin"])

    cuts = sorted((polygon.bbox() for polygon in _own(layout, VIA2)), key=lambda box: box.left)
    assert len(cuts) == settings["count"]
    met2 = _merged(layout, MET2)
    met3 = _merged(layout, MET3)
    for index, cut in enumerate(cuts):
        x = index * _dbu(width) + _dbu(track * pitch)
        assert cut == db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)

        landing = [piece for piece in met2.each() if piece.bbox().contains(cut.center())]
        assert len(landing) == 1
        assert landing[0].inside(pin + db.Vector(index * _dbu(width), 0)), f"via2 {index} is not on the stripe"
        assert db.Region(cut.enlarged(across, along)).inside(db.Region(landing[0])).count() == 1
        assert db.Region(cut.enlarged(met3_enclosure, met3_enclosure)).inside(met3).count() == 1


def test_bus_pin_is_not_labelled(layout, settings):
    names = [name for name, _, _ in _labels(layout)]
    assert not [name for name in names if name.startswith(settings["bus_pin"])]


# PORTS
def test_every_port_is_labelled_once_on_its_metal(layout):
    ports = read_ports(ROOT / "cells" / f"{TILE}.v", TILE)
    labels = _labels(layout)
    names = [name for name, _, _ in labels]
    assert sorted(names) == sorted(ports)
    assert len(set(names)) == len(names)

    expected = {"EN": MET3_LABEL, "VPWR": MET1_LABEL, "VGND": MET1_LABEL}
    for name, spec, point in labels:
        assert spec == expected.get(name, MET2_LABEL), name
        pieces = [piece for piece in _merged(layout, LABEL_LAYERS[spec]).each() if piece.inside(point)]
        assert len(pieces) == 1, f"{name} has no metal under it"


def test_labels_of_the_slice_pins_follow_the_slices(layout, template, settings):
    width, _ = cell_geometry(template, settings["slice"])
    pitch = template["track_pitch_um"]
    for name, spec, point in _labels(layout):
        if spec != MET2_LABEL:
            continue
        pin, index = name[0], int(name[1:])
        assert point.x == index * _dbu(width) + _dbu(template["pin_tracks"][settings["slice"]][pin] * pitch)


def test_lef_has_the_bus_on_met3(layout, tmp_path):
    gds = tmp_path / f"{TILE}.gds"
    layout.write(str(gds))
    text = abstract(TILE, gds, ROOT / "cells" / f"{TILE}.v")
    lines = [line.strip() for line in text.splitlines()]
    assert "CLASS BLOCK ;" in lines
    assert "SIZE 24.000 BY 5.600 ;" in lines
    start = lines.index("PIN EN")
    assert lines[start:start + 7] == [
        "PIN EN", "DIRECTION INPUT ;", "USE SIGNAL ;", "PORT", "LAYER met3 ;",
        "RECT 0.000 2.735 24.000 3.065 ;", "END"]
    obstructions = lines[lines.index("OBS"):]
    assert "LAYER met2 ;" in obstructions


def test_lef_from_the_command_line(layout, tmp_path):
    gds = tmp_path / f"{TILE}.gds"
    out = tmp_path / f"{TILE}.lef"
    layout.write(str(gds))
    result = subprocess.run(
        [sys.executable, "-m", "choxstack.layout.lef", TILE, "--gds", str(gds), "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "PIN EN" in out.read_text()


def test_module_entry_point(layout, tmp_path):
    result = subprocess.run([sys.executable, "-m", "choxstack.layout.tile", TILE, "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    written = db.Layout()
    written.read(str(tmp_path / f"{TILE}.gds"))
    assert written.top_cell().name == TILE
    for spec in (MET2, MET3, VIA2, BOUNDARY):
        assert (_merged(written, spec) ^ _merged(layout, spec)).is_empty(), spec


# FAULTS
def test_missing_slice_gds_fails(tmp_path):
    with pytest.raises(TileError, match="chox_and4a.gds: missing"):
        build_tile(TILE, tmp_path)


def test_missing_slice_gds_fails_from_the_command_line(tmp_path, capsys):
    assert tiling.main([TILE, "--slices", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "chox_and4a.gds: missing" in capsys.readouterr().err
    assert not (tmp_path / f"{TILE}.gds").exists()


def test_unknown_tile_fails(template):
    with pytest.raises(TemplateError, match="no table tile.nokit_tile"):
        tile_settings(template, "nokit_tile")


def test_bus_pin_that_the_slice_lacks_fails(template):
    edited = copy.deepcopy(template)
    edited["tile"][TILE]["bus_pin"] = "E"
    with pytest.raises(TemplateError, match="bus_pin E is no pin of chox_and4a"):
        tile_settings(edited, TILE)


def test_bus_narrower_than_its_via_fails(template):
    edited = copy.deepcopy(template)
    edited["bus_width_um"] = 0.3
    with pytest.raises(TemplateError, match="bus_width_um of 0.3 um does not enclose a via2"):
        tile_settings(edited, TILE)


def test_bus_track_outside_the_list_fails(template):
    edited = copy.deepcopy(template)
    edited["tile"][TILE]["bus_track"] = len(template["bus_tracks_um"])
    with pytest.raises(TemplateError, match="bus_track 1 is not in bus_tracks_um"):
        tile_settings(edited, TILE)


def test_metal_on_the_bus_track_fails(layout, template, settings, tmp_path):
    source = db.Layout()
    source.read(str(SLICES / f"{settings['slice']}.gds"))
    cell = source.cell(settings["slice"])
    y = _dbu(template["bus_tracks_um"][settings["bus_track"]])
    cell.shapes(source.layer(*MET3)).insert(db.Box(3000, y - 150, 4000, y + 150))
    source.write(str(tmp_path / f"{settings['slice']}.gds"))
    with pytest.raises(TileError, match="draws 70/20 on the bus track"):
        build_tile(TILE, tmp_path, template)


def test_met2_beside_the_landing_fails(layout, template, settings, tmp_path):
    source = db.Layout()
    source.read(str(SLICES / f"{settings['slice']}.gds"))
    cell = source.cell(settings["slice"])
    cell.shapes(source.layer(*MET2)).insert(db.Box(1200, 2800, 1400, 3400))
    source.write(str(tmp_path / f"{settings['slice']}.gds"))
    with pytest.raises(TileError, match="met2 of chox_and4a lies within 0.140 um of the via2 landing"):
        build_tile(TILE, tmp_path, template)


# ABUTMENT
CELLS = ["chox_and4a", "chox_and4b", "chox_and4c", "chox_and4d"]


def test_sequence_places_the_tile_between_two_a():
    sequence = pair_sequence(CELLS, [TILE])
    assert sequence.count(TILE) == 1
    where = sequence.index(TILE)
    assert sequence[where - 1] == sequence[where + 1] == "chox_and4a"

    slices = [cell for cell in sequence if cell != TILE]
    junctions = list(zip(sequence, sequence[1:]))
    pairs = [pair for pair in junctions if TILE not in pair]
    assert set(itertools.product(CELLS, repeat=2)) <= set(pairs)
    assert len(slices) == len(CELLS) ** 2 + 2


def test_sequence_without_a_tile_is_unchanged():
    assert pair_sequence(CELLS) == pair_sequence(CELLS, [])[:len(CELLS) ** 2 + 1]
    assert len(pair_sequence(CELLS)) == len(CELLS) ** 2 + 1


def test_tile_pins_in_the_block_have_their_own_names():
    assert block_nets(["A", "X"], 1) == {"A": "A1", "X": "X1"}
    assert block_nets(["A1", "EN"], 0) == {"A1": "A1_0", "EN": "EN_0"}


def test_block_holds_the_tile_between_two_a(layout, tmp_path):
    layout.write(str(tmp_path / f"{TILE}.gds"))
    shutil.copy(SLICES / "chox_and4a.gds", tmp_path / "chox_and4a.gds")
    block, instances = build_layout(["chox_and4a", TILE, "chox_and4a"], tmp_path)

    ports = ports_of(instances)
    assert ports[:5] == ["A0", "B0", "C0", "D0", "X0"]
    assert ports[-7:] == ["A2", "B2", "C2", "D2", "X2", "VPWR", "VGND"]
    assert "EN_1" in ports and "A3_1" in ports and "X0_1" in ports
    assert len(ports) == 5 + 17 + 5 + 2

    top = block.top_cell()
    en = [shape.text for shape in top.shapes(block.layer(*MET3_LABEL)).each() if shape.is_text()]
    assert [text.string for text in en] == ["EN_1"]
    assert en[0].trans.disp.x == 6000 + 12000

    text = schematic(instances, ROOT / "cells")
    assert ("X1 A0_1 B0_1 C0_1 A1_1 B1_1 C1_1 A2_1 B2_1 C2_1 A3_1 B3_1 C3_1 EN_1 X0_1 X1_1 X2_1 X3_1 "
            "VPWR VGND chox_and4a_tile4") in text
    assert text.count(".SUBCKT chox_and4a ") == 1
    model = verilog(instances, ROOT / "cells")
    assert "input EN_1" in model and ".EN(EN_1)" in model and "output X3_1" in model


def test_tile_schematic_ports_are_read_from_its_subckt_line():
    ports = subcircuit_ports(ROOT / "cells" / f"{TILE}.cdl", TILE)
    assert ports == tuple("A0 B0 C0 A1 B1 C1 A2 B2 C2 A3 B3 C3 EN X0 X1 X2 X3 VPWR VGND".split())
    with pytest.raises(CdlError, match="no subcircuit chox_and4a"):
        subcircuit_ports(ROOT / "cells" / f"{TILE}.cdl", "chox_and4a")
