import copy
from pathlib import Path

import klayout.db as db
import pytest

from choxstack.layout import finish as finishing
from choxstack.layout.finish import FinishError, check_keepout, draw_pins, finish, read_generated
from choxstack.layout.layers import DIFF, LI1, MET1, MET1_LABEL, MET2
from choxstack.layout.lcnetlist import NetlistError, fingers, lclayout_netlist
from choxstack.layout.template import (
    ROOT,
    SLICE_TOML,
    TemplateError,
    cell_geometry,
    generator_of,
    lclayout_settings,
    load_tech,
    load_template,
)



@pytest.fixture(scope="module")
def template():
    return load_template()


@pytest.fixture(scope="module")
def tech():
    return load_tech()


def _slice_layout(width, height):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("slice")
    return layout, cell


def _um(layout, *values):
    return [int(round(value / layout.dbu)) for value in values]


# TEMPLATE

def test_template_holds_every_field_of_the_plan(template):
    for field in ("track_pitch_um", "height_um", "pitch_tracks", "rail_width_um", "pin_tracks",
                  "bus_tracks_um", "nwell_edge_um", "hvi_margin_um", "tap", "generator", "lclayout"):
        assert field in template
    assert generator_of(template, "chox_and4a")["path"] == "lclayout"
    assert {"placer", "route_max_iter"} <= template["lclayout"]["chox_and4a"].keys()


def test_missing_template_names_the_file(tmp_path):
    with pytest.raises(TemplateError, match="slice.toml: missing"):
        load_template(tmp_path / "slice.toml")


def test_garbled_template_names_the_file(tmp_path):
    garbled = tmp_path / "slice.toml"
    garbled.write_text("track_pitch_um = = 0.5\n")
    with pytest.raises(TemplateError, match=str(garbled)):
        load_template(garbled)


def test_template_without_a_field_fails(tmp_path):
    text = SLICE_TOML.read_text().replace("hvi_margin_um", "hvi_margin_typo_um")
    broken = tmp_path / "slice.toml"
    broken.write_text(text)
    with pytest.raises(TemplateError, match="no field hvi_margin_um"):
        load_template(broken)


def test_fallback_needs_a_reason(template):
    edited = copy.deepcopy(template)
    edited["generator"]["chox_and4a"] = {"path": "fallback", "reason": " "}
    with pytest.raises(TemplateError, match="without a reason"):
        generator_of(edited, "chox_and4a")
    edited["generator"]["chox_and4a"] = {"path": "fallback", "reason": "lclayout did not route it"}
    assert generator_of(edited, "chox_and4a")["path"] == "fallback"
    edited["generator"]["chox_and4a"] = "nokit"
    with pytest.raises(TemplateError, match="neither lclayout nor fallback"):
        generator_of(edited, "chox_and4a")


def test_unknown_lclayout_key_fails(tmp_path):
    text = SLICE_TOML.read_text().replace('placer = "smt"', 'placer = "smt"\nplacment = "tech/chox_and4b.json"')
    broken = tmp_path / "slice.toml"
    broken.write_text(text)
    with pytest.raises(TemplateError, match="lclayout.chox_and4b has unknown keys placment"):
        load_template(broken)


def test_placement_outside_tech_fails_on_load(tmp_path):
    text = SLICE_TOML.read_text().replace('"tech/chox_and4b.placement.json"', '"build/chox_and4b.placement.json"')
    broken = tmp_path / "slice.toml"
    broken.write_text(text)
    with pytest.raises(TemplateError, match="lclayout.chox_and4b.placement must be a .json path under tech/"):
        load_template(broken)


@pytest.mark.parametrize("placement, good", [
    ("tech/chox_and4b.placement.json", True),
    ("tech/placements/chox_and4b.json", True),
    ("build/chox_and4b.placement.json", False),
    ("/work/main/tech/chox_and4b.placement.json", False),
    ("tech/../cells/chox_and4b.json", False),
    ("tech/chox_and4b.placement.toml", False),
    ("tech/chox_and4b.placement.json.bak", False),
    ("tech/.json", False),
    ("tech", False),
    ("", False),
    (5, False),
])
def test_placement_path_must_be_json_under_tech(template, placement, good):
    edited = copy.deepcopy(template)
    edited["lclayout"]["chox_and4b"]["placement"] = placement
    if good:
        assert lclayout_settings(edited, "chox_and4b")["placement"] == placement
    else:
        with pytest.raises(TemplateError, match="placement must be a .json path under tech/"):
            lclayout_settings(edited, "chox_and4b")


@pytest.mark.parametrize("limit, good", [(1, True), (0, False), (-14, False), (14.0, False), ("14", False), (True, False)])
def test_route_limit_is_a_count_of_at_least_one(template, limit, good):
    edited = copy.deepcopy(template)
    edited["lclayout"]["chox_and4a"]["route_max_iter"] = limit
    if good:
        assert lclayout_settings(edited, "chox_and4a")["route_max_iter"] == limit
    else:
        with pytest.raises(TemplateError, match="route_max_iter must be a whole count"):
            lclayout_settings(edited, "chox_and4a")


def test_placer_must_be_one_of_lclayout(template):
    edited = copy.deepcopy(template)
    edited["lclayout"]["chox_and4a"]["placer"] = "annealing"
    with pytest.raises(TemplateError, match="placer must be one of meta, flat, hierarchical, smt"):
        lclayout_settings(edited, "chox_and4a")
    del edited["lclayout"]["chox_and4a"]["placer"]
    with pytest.raises(TemplateError, match="placer must be one of"):
        lclayout_settings(edited, "chox_and4a")


def test_cell_without_an_lclayout_table_fails(template):
    with pytest.raises(TemplateError, match="no table lclayout.chox_nand2"):
        lclayout_settings(template, "chox_nand2")


def test_pin_track_outside_the_slice_fails(template):
    edited = copy.deepcopy(template)
    tracks = edited["pitch_tracks"]["chox_and4a"]
    edited["pin_tracks"]["chox_and4a"]["A"] = tracks - 1
    cell_geometry(edited, "chox_and4a")
    edited["pin_tracks"]["chox_and4a"]["A"] = tracks
    with pytest.raises(TemplateError, match="pin A"):
        cell_geometry(edited, "chox_and4a")


def test_tech_file_reads_the_template(template, tech):
    assert tech.unit_cell_height == round(template["height_um"] * 1000)
    assert tech.routing_grid_pitch_x == round(template["track_pitch_um"] * 1000)
    assert tech.power_rail_width == round(template["rail_width_um"] * 1000)


# LCLAYOUT NETLIST

def test_fingers_split_just_past_the_row():
    assert fingers(1.30, 1.3) == [1.3]
    assert fingers(1.305, 1.3) == [0.655, 0.65]
    assert fingers(2.61, 1.3) == [0.87, 0.87, 0.87]
    assert sum(fingers(3.905, 1.3)) == pytest.approx(3.905)


def test_width_off_the_grid_fails():
    with pytest.raises(NetlistError, match="grid"):
        fingers(1.302, 1.3)


def test_netlist_uses_m_lines_with_nmos_and_pmos(template, tech):
    text = lclayout_netlist("chox_and4a", ROOT / "cells" / "chox_and4a.cdl", template, tech)
    lines = text.splitlines()
    assert lines[0] == ".subckt chox_and4a A B C D X VPWR VGND"
    assert lines[-1] == ".ends"
    devices = [line.split() for line in lines[1:-1]]
    assert all(words[0].startswith("M") for words in devices)
    assert {words[5] for words in devices} == {"nmos", "pmos"}
    stack = {words[0]: words[1:5] for words in devices}
    assert stack["MNB"] == ["s2", "B", "s1", "VGND"]
    assert stack["MNC"] == ["s3", "C", "s2", "VGND"]


def test_wide_device_becomes_fingers(template, tech, tmp_path):
    cdl = tmp_path / "wide.cdl"
    cdl.write_text(
        ".SUBCKT wide A Y VPWR VGND\n"
        "XMN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5\n"
        "XMP Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5\n"
        ".ENDS\n")
    lines = lclayout_netlist("wide", cdl, template, tech).splitlines()
    assert [line.split()[0] for line in lines[1:-1]] == ["MN_f0", "MN_f1", "MP"]
    assert "W=1.000u" in lines[1] and "W=1.000u" in lines[2]


def test_thin_oxide_device_is_refused(template, tech, tmp_path):
    cdl = tmp_path / "thin.cdl"
    cdl.write_text(
        ".SUBCKT thin A Y VPWR VGND\n"
        "XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.15\n"
        ".ENDS\n")
    with pytest.raises(NetlistError, match="not a 5 V device"):
        lclayout_netlist("thin", cdl, template, tech)


def test_missing_cdl_names_the_file(template, tech, tmp_path):
    with pytest.raises(NetlistError, match="absent.cdl"):
        lclayout_netlist("chox_and4a", tmp_path / "absent.cdl", template, tech)


def test_garbled_cdl_names_the_file(template, tech, tmp_path):
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(".SUBCKT chox_and4a A B C D X VPWR VGND\nXMNA s1 A VGND\n.ENDS\n")
    with pytest.raises(NetlistError, match="garbled.cdl"):
        lclayout_netlist("chox_and4a", garbled, template, tech)


# FINISHING

def test_missing_generator_output_names_the_file(tmp_path):
    with pytest.raises(FinishError, match="chox_and4a.gds: missing"):
        read_generated(tmp_path / "chox_and4a.gds", "chox_and4a")


def test_garbled_generator_output_names_the_file(tmp_path):
    garbled = tmp_path / "chox_and4a.gds"
    garbled.write_bytes(b"this is not a stream file" * 40)
    with pytest.raises(FinishError, match="chox_and4a.gds: unreadable"):
        read_generated(garbled, "chox_and4a")


def test_generator_output_without_the_cell_fails(tmp_path):
    layout, cell = _slice_layout(6, 5)
    cell.shapes(layout.layer(*DIFF)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "other.gds"
    layout.write(str(path))
    with pytest.raises(FinishError, match="no cell chox_and4a"):
        read_generated(path, "chox_and4a")


@pytest.mark.parametrize("name", ["diff", "poly", "li1", "met1", "met2", "tap"])
def test_keepout_just_inside_passes_and_just_past_fails(template, name):
    spec = finishing.KEEPOUT_LAYERS[name]
    margin = template["edge_keepout_um"][name]
    width, height = 6.0, template["height_um"] + template["rail_width_um"]

    for side in ("left", "right"):
        for step, allowed in ((0.0, True), (-0.005, False)):
            layout, cell = _slice_layout(width, height)
            edge = margin + step
            x1, x2 = (edge, edge + 0.3) if side == "left" else (width - edge - 0.3, width - edge)
            cell.shapes(layout.layer(*spec)).insert(db.Box(*_um(layout, x1, 2.0, x2, 2.5)))
            if allowed:
                check_keepout(layout, cell, template, width, height)
            else:
                with pytest.raises(FinishError, match=f"{name} lies within"):
                    check_keepout(layout, cell, template, width, height)


def test_rails_are_exempt_from_the_keepout(template):
    width, height = 6.0, template["height_um"] + template["rail_width_um"]
    layout, cell = _slice_layout(width, height)
    rail = template["rail_width_um"]
    for spec in (LI1, MET1):
        cell.shapes(layout.layer(*spec)).insert(db.Box(*_um(layout, 0, 0, width, rail)))
    check_keepout(layout, cell, template, width, height)

    cell.shapes(layout.layer(*MET1)).insert(db.Box(*_um(layout, 0, rail, 0.3, rail + 0.3)))
    with pytest.raises(FinishError, match="met1 lies within"):
        check_keepout(layout, cell, template, width, height)


def test_pin_off_its_track_fails(template, tech):
    layout, cell = _slice_layout(6, 5)
    pitch = template["track_pitch_um"]
    tracks = template["pin_tracks"]["chox_and4a"]
    points = {pin: db.Point(round(track * pitch * 1000), 2000) for pin, track in tracks.items()}
    draw_pins(layout, cell, template, tech, "chox_and4a", points)
    assert not db.Region(cell.shapes(layout.layer(*MET2))).is_empty()

    moved = dict(points)
    moved["A"] = db.Point(points["A"].x + round(pitch * 1000), 2000)
    layout, cell = _slice_layout(6, 5)
    with pytest.raises(FinishError, match="pin A .* not on its track"):
        draw_pins(layout, cell, template, tech, "chox_and4a", moved)


def test_missing_pin_fails(template, tech):
    layout, cell = _slice_layout(6, 5)
    pitch = template["track_pitch_um"]
    tracks = template["pin_tracks"]["chox_and4a"]
    points = {pin: db.Point(round(track * pitch * 1000), 2000) for pin, track in tracks.items() if pin != "D"}
    with pytest.raises(FinishError, match="differ from pin_tracks"):
        draw_pins(layout, cell, template, tech, "chox_and4a", points)


def test_slice_wider_than_its_pitch_fails(tmp_path, template):
    edited = copy.deepcopy(template)
    edited["pitch_tracks"]["chox_and4a"] = 6
    edited["pin_tracks"]["chox_and4a"] = {"A": 1, "B": 2, "C": 3, "D": 4, "X": 5}
    source = ROOT / "build" / "lclayout" / "chox_and4a" / "chox_and4a.gds"
    if not source.is_file():
        pytest.fail(f"{source} is missing; run make first")
    with pytest.raises(FinishError, match="over its pitch"):
        finish("chox_and4a", source, tmp_path / "out.gds", tmp_path / "work", template=edited)


# BUILT SLICE

def test_built_slice_matches_the_template(template):
    path = ROOT / "build" / "gds" / "chox_and4a.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("chox_and4a")
    width, height = cell_geometry(template, "chox_and4a")
    boundary = db.Region(cell.shapes(layout.layer(235, 4)))
    assert boundary.bbox() == db.Box(*_um(layout, 0, 0, width, height))
    check_keepout(layout, cell, template, width, height)

    labels = {shape.text.string for shape in cell.shapes(layout.layer(*MET1_LABEL)).each() if shape.is_text()}
    assert labels == {"VPWR", "VGND"}
