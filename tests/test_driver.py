import copy
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from choxstack.cdl import Device, Subcircuit, read_cdl
from choxstack.layout import fallback, generate
from choxstack.layout.driver import DriverError, build_driver, driver_settings, read_chain
from choxstack.layout.fallback import FallbackError, OVERHANG, inverter, plan
from choxstack.layout.finish import finish, tap_places
from choxstack.layout.layers import (
    BOUNDARY,
    DIFF,
    MET1_LABEL,
    MET2,
    MET2_LABEL,
    MET3,
    MET3_LABEL,
    POLY,
    TAP,
    VIA2,
)
from choxstack.layout.lcnetlist import fingers
from choxstack.layout.lef import abstract
from choxstack.layout.schematic import SchematicError, check_gate_lengths, read_subcircuit, schematic_path
from choxstack.layout.template import ROOT, TemplateError, generator_of, load_tech, load_template

CASES = ROOT / "tests" / "cases" / "driver"
DRIVER = "chox_busdrv4s"
BUILT = ROOT / "build" / "gds" / f"{DRIVER}.gds"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


@pytest.fixture(scope="module")
def template():
    return load_template()


@pytest.fixture(scope="module")
def tech():
    return load_tech()


def _inverter(name, nmos_l=0.5, pmos_l=0.5, nmos_w=0.65, pmos_w=0.84):
    return Subcircuit(name, ("A", "Y", "VPWR", "VGND"), [
        Device("XMN", "Y", "A", "VGND", "VGND", NFET, nmos_w, nmos_l),
        Device("XMP", "Y", "A", "VPWR", "VPWR", PFET, pmos_w, pmos_l),
    ])


def _small_template(template, root, generators=None):
    edited = copy.deepcopy(template)
    for stage in ("small_s1", "small_s2"):
        edited["generator"][stage] = {"path": "fallback", "reason": "a test stage"}
    edited["generator"].update(generators or {})
    edited["driver"] = {"small": {"stages": ["small_s1", "small_s2"], "straps_um": [2.2], "bus_track": 0}}
    (root / "cells").mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "small.cdl", root / "cells" / "small.cdl")
    return edited


def _finished(layout_path, cell):
    layout = db.Layout()
    layout.read(str(layout_path))
    return layout, layout.cell(cell)


def _own(layout, cell, spec):
    return db.Region(cell.shapes(layout.layer(*spec)))


def _texts(layout, cell, spec):
    return {shape.text.string: shape.text.trans.disp
            for shape in cell.shapes(layout.layer(*spec)).each() if shape.is_text()}


@pytest.fixture(scope="module")
def small(template, tech, tmp_path_factory):
    """The two stages of tests/cases/driver/small.cdl, drawn, finished and abutted."""
    root = tmp_path_factory.mktemp("small")
    build = root / "build"
    edited = _small_template(template, root)
    gds = build / "gds"
    stages = {}
    for stage in ("small_s1", "small_s2"):
        source, drawn, pitch, tracks = fallback.generate(stage, edited, tech, build, root)
        finished = copy.deepcopy(edited)
        finished["pitch_tracks"][stage] = pitch
        finished["pin_tracks"][stage] = tracks
        finish(stage, source, gds / f"{stage}.gds", build / "finish" / stage, template=finished, tech=tech)
        stages[stage] = (source, drawn, pitch, tracks)
    layout, placed = build_driver("small", gds, edited, build, root)
    return {"root": root, "build": build, "template": edited, "stages": stages, "layout": layout, "placed": placed}


# GATE LENGTH (REVIEW ROW U1)
def test_lclayout_is_refused_for_a_gate_just_past_its_length(template, tech):
    edited = copy.deepcopy(template)
    edited["generator"]["stage"] = "lclayout"
    check_gate_lengths(edited, "stage", _inverter("stage", nmos_l=0.5), tech)
    for length in (0.505, 0.8):
        with pytest.raises(TemplateError, match=rf"lclayout, which draws every gate at L = 0.5 um, "
                                                rf"but stage holds XMN \(L = {length:g} um\)"):
            check_gate_lengths(edited, "stage", _inverter("stage", nmos_l=length), tech)


def test_the_same_stage_named_fallback_passes(template, tech):
    edited = copy.deepcopy(template)
    edited["generator"]["stage"] = {"path": "fallback", "reason": "an L = 0.8 um sleep device"}
    assert check_gate_lengths(edited, "stage", _inverter("stage", nmos_l=0.8), tech)["path"] == "fallback"


def test_slice_toml_names_lclayout_only_where_every_gate_has_its_length(template, tech, tmp_path):
    cells = sorted(template["generator"])
    assert {"chox_busdrv4s_s1", "chox_busdrv4s_s3"} <= set(cells)
    for cell in cells:
        subcircuit = read_subcircuit(cell, template, tmp_path)
        check_gate_lengths(template, cell, subcircuit, tech)
    for stage in ("chox_busdrv4s_s1", "chox_busdrv4s_s3"):
        assert generator_of(template, stage)["path"] == "fallback"


def test_generate_stops_before_lclayout_on_another_length(template, monkeypatch, capsys):
    edited = copy.deepcopy(template)
    edited["generator"]["chox_busdrv4s_s1"] = "lclayout"
    edited["lclayout"]["chox_busdrv4s_s1"] = {"placer": "meta", "route_max_iter": 4}
    monkeypatch.setattr(generate, "load_template", lambda: edited)
    monkeypatch.setattr(generate, "run_lclayout", lambda *args: pytest.fail("lclayout ran"))
    assert generate.main(["chox_busdrv4s_s1"]) == 1
    assert "XMN (L = 0.8 um)" in capsys.readouterr().err


# SCHEMATIC OF A STAGE
def test_stage_is_copied_out_of_its_driver(template, tmp_path):
    path = schematic_path("chox_busdrv4s_s3", template, tmp_path)
    assert path == tmp_path / "stages" / "chox_busdrv4s_s3.cdl"
    stage = read_subcircuit("chox_busdrv4s_s3", template, tmp_path)
    assert stage.ports == ("A", "Y", "VPWR", "VGND")
    assert sorted((device.model, device.l) for device in stage.devices) == [(NFET, 0.8), (PFET, 0.5)]
    assert "chox_busdrv4s_s4" not in path.read_text()


def test_missing_driver_cdl_names_the_file(template, tmp_path):
    with pytest.raises(SchematicError, match=r"cells/chox_busdrv4s.cdl: file not found"):
        read_subcircuit("chox_busdrv4s_s1", template, tmp_path / "build", root=tmp_path)


def test_stage_missing_from_the_cdl_fails(template, tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(CASES / "two_nmos.cdl", tmp_path / "cells" / f"{DRIVER}.cdl")
    with pytest.raises(SchematicError, match="no subcircuit chox_busdrv4s_s2"):
        read_subcircuit("chox_busdrv4s_s2", template, tmp_path / "build", root=tmp_path)


def test_stage_without_its_ends_fails(template, tmp_path):
    edited = copy.deepcopy(template)
    edited["driver"] = {"open": {"stages": ["open_s1"], "straps_um": [], "bus_track": 0}}
    (tmp_path / "cells").mkdir()
    shutil.copy(CASES / "open_stage.cdl", tmp_path / "cells" / "open.cdl")
    with pytest.raises(SchematicError, match=".subckt inside open_s1"):
        read_subcircuit("open_s1", edited, tmp_path / "build", root=tmp_path)


def test_two_devices_of_one_type_are_not_an_inverter(template, tech):
    subcircuit = read_cdl(CASES / "two_nmos.cdl")["two_nmos"]
    with pytest.raises(FallbackError, match="XMN1 and XMN2 are both nmos"):
        inverter(subcircuit, template, tech)


def test_device_off_its_rail_is_refused(template, tech):
    stage = _inverter("stage")
    stage.devices[0] = Device("XMN", "Y", "A", "VPWR", "VGND", NFET, 0.65, 0.5)
    with pytest.raises(FallbackError, match="XMN needs its source and body on VGND"):
        inverter(stage, template, tech)


# FINGERS
def test_fingers_follow_the_cdl_as_lcnetlist_splits_them(template, tech):
    stage = inverter(_inverter("stage", nmos_w=2.61, pmos_w=3.41), template, tech)
    assert stage.nmos.widths == (870, 870, 870)
    assert stage.pmos.widths == (1140, 1135, 1135)
    assert [width / 1000 for width in stage.pmos.widths] == fingers(3.41, template["lclayout"]["pmos_row_um"])
    assert (stage.input, stage.output) == ("A", "Y")


def _gates(layout, cell, low, high):
    """Channel of every gate between y = low and y = high, left to right."""
    band = db.Region(db.Box(-10 ** 6, low, 10 ** 6, high))
    channels = (_own(layout, cell, POLY) & _own(layout, cell, DIFF) & band).merged()
    return sorted((box.bbox() for box in channels.each()), key=lambda box: box.left)


def test_drawn_fingers_match_the_cdl(small):
    source, stage, pitch, tracks = small["stages"]["small_s2"]
    layout, cell = _finished(source, "small_s2")
    middle = 2500 - 300
    nmos = _gates(layout, cell, -10 ** 6, middle)
    pmos = _gates(layout, cell, middle, 10 ** 6)
    assert [(box.width(), box.height()) for box in nmos] == [(500, 870)] * 3
    assert [(box.width(), box.height()) for box in pmos] == [(500, 1140), (500, 1135), (500, 1135)]
    assert [box.center().x for box in nmos] == [box.center().x for box in pmos]

    layout, cell = _finished(small["stages"]["small_s1"][0], "small_s1")
    assert [(box.width(), box.height()) for box in _gates(layout, cell, -10 ** 6, middle)] == [(800, 650)]
    assert [(box.width(), box.height()) for box in _gates(layout, cell, middle, 10 ** 6)] == [(500, 840)]


def test_diffusion_steps_clear_of_both_gates(small, tech):
    source, stage, _, _ = small["stages"]["small_s2"]
    layout, cell = _finished(source, "small_s2")
    diffusion = _own(layout, cell, DIFF).merged()
    pmos = [piece for piece in diffusion.each() if piece.bbox().top > 2500]
    assert len(pmos) == 1
    points = sorted({point.x for point in pmos[0].each_point_hull()})
    gates = _gates(layout, cell, 2200, 10 ** 6)
    step = [x for x in points if gates[0].right < x < gates[1].left]
    assert step == [gates[0].right + OVERHANG]
    assert gates[1].left - step[0] >= tech.min_spacing[(tech.l_poly, tech.l_ndiffusion)]


def test_plan_is_as_wide_as_its_fingers_need(template, tech):
    one = plan(inverter(_inverter("one", nmos_l=0.8), template, tech), template, tech)
    assert one.tracks == 5
    assert one.left >= tech.nwell_pdiff_enclosure
    assert one.tracks * 500 - one.right >= tech.nwell_pdiff_enclosure
    wide = plan(inverter(_inverter("wide", nmos_w=18.9, pmos_w=37.8), template, tech), template, tech)
    assert len(wide.gates) == 23
    assert wide.tracks == 38


def test_fallback_cell_given_a_pitch_fails(template, tech, tmp_path):
    edited = _small_template(template, tmp_path)
    edited["pitch_tracks"]["small_s1"] = 4
    with pytest.raises(FallbackError, match="pitch_tracks.small_s1 is given"):
        fallback.generate("small_s1", edited, tech, tmp_path / "build", tmp_path)


def test_lclayout_cell_is_not_drawn_by_the_fallback(template, tech, tmp_path):
    with pytest.raises(FallbackError, match="names lclayout, not the fallback generator"):
        fallback.generate("chox_busdrv4s_s2", template, tech, tmp_path)


def test_strap_between_the_rows_is_checked(template, tech, tmp_path):
    edited = _small_template(template, tmp_path)
    edited["fallback"] = {"gate_strap_um": 1.9}
    with pytest.raises(FallbackError, match=r"puts the gate contacts at y = 1.900 um, outside 2.045 to 3.240 um"):
        fallback.generate("small_s2", edited, tech, tmp_path / "build", tmp_path)


def test_fallback_without_its_strap_height_fails(template, tech, tmp_path):
    edited = _small_template(template, tmp_path)
    del edited["fallback"]
    with pytest.raises(FallbackError, match="fallback.gate_strap_um is missing"):
        fallback.generate("small_s1", edited, tech, tmp_path / "build", tmp_path)


# TAPS
def test_a_wide_slice_gets_a_tap_every_pitch(template, tech):
    assert tap_places(template, tech, "substrate", 6.0) == [1.0]
    assert tap_places(template, tech, "well", 15.5) == [1.0, 15.0]
    assert tap_places(template, tech, "well", 15.3) == [1.0]
    assert tap_places(template, tech, "substrate", 33.0) == [1.0, 15.0, 29.0]


def test_tap_pitch_must_be_given(tmp_path):
    text = (ROOT / "tech" / "slice.toml").read_text().replace("pitch_um = 14.0", "pitch_um = 0")
    path = tmp_path / "slice.toml"
    path.write_text(text)
    with pytest.raises(TemplateError, match="tap.pitch_um must be a positive number"):
        load_template(path)


# DRIVER TABLE AND CHAIN
def test_driver_table_of_slice_toml(template):
    settings = driver_settings(template, DRIVER)
    assert settings["stages"] == [f"{DRIVER}_s{index}" for index in range(1, 5)]
    assert len(settings["straps_um"]) == 3


@pytest.mark.parametrize("key, value, message", [
    ("straps_um", [2.2, 1.5], "needs one height for each of the 3 joints"),
    ("stages", [], "must name each stage once"),
    ("stages", ["chox_busdrv4s_s1", "chox_busdrv4s_s1"], "must name each stage once"),
    ("bus_track", 1, "bus_track 1 is not in bus_tracks_um"),
    ("bus_track", "0", "bus_track is missing or not a int"),
])
def test_garbled_driver_table_fails(template, key, value, message):
    edited = copy.deepcopy(template)
    edited["driver"][DRIVER][key] = value
    with pytest.raises(TemplateError, match=message):
        driver_settings(edited, DRIVER)


def test_stage_without_a_generator_fails(template):
    edited = copy.deepcopy(template)
    del edited["generator"][f"{DRIVER}_s4"]
    with pytest.raises(TemplateError, match="no generator for chox_busdrv4s_s4"):
        driver_settings(edited, DRIVER)


def test_chain_of_the_committed_cdl(template, tmp_path):
    chain = read_chain(DRIVER, template, tmp_path)
    assert [(link.stage, link.net_in, link.net_out) for link in chain] == [
        (f"{DRIVER}_s1", "A", "y1"), (f"{DRIVER}_s2", "y1", "y2"),
        (f"{DRIVER}_s3", "y2", "y3"), (f"{DRIVER}_s4", "y3", "X")]
    assert {(link.input, link.output) for link in chain} == {("A", "Y")}


def test_chain_with_a_gap_fails(template, tmp_path):
    edited = _small_template(template, tmp_path)
    shutil.copy(CASES / "broken_chain.cdl", tmp_path / "cells" / "small.cdl")
    with pytest.raises(DriverError, match="small_s1 drives mid, but small_s2 reads other"):
        read_chain("small", edited, tmp_path / "build", tmp_path)


def test_chain_in_another_order_than_slice_toml_fails(template, tmp_path):
    edited = _small_template(template, tmp_path)
    edited["driver"]["small"]["stages"] = ["small_s2", "small_s1"]
    with pytest.raises(DriverError, match="instantiates small_s1 small_s2, but tech/slice.toml gives"):
        read_chain("small", edited, tmp_path / "build", tmp_path)


# ASSEMBLY
def _check_assembly(layout, template, widths, straps):
    top = layout.top_cell()
    total = sum(widths)
    assert _own(layout, top, BOUNDARY).bbox() == db.Box(0, 0, total, 5600)
    offsets = [sum(widths[:index]) for index in range(len(widths))]
    assert sorted(instance.trans.disp.x for instance in top.each_inst()) == offsets

    # Bus on its track from the last output to the right edge
    y = round(template["bus_tracks_um"][0] * 1000)
    half = round(template["bus_width_um"] * 1000) // 2
    bus = [piece.bbox() for piece in _own(layout, top, MET3).each() if piece.bbox().bottom == y - half]
    assert len(bus) == 1
    assert (bus[0].top, bus[0].right) == (y + half, total)
    assert bus[0].width() * bus[0].height() >= 240000
    labels = _texts(layout, top, MET3_LABEL)
    assert list(labels) == ["X"] and bus[0].contains(labels["X"])

    # One strap per joint, each at its height
    others = sorted(((piece.bbox().center().y, piece.bbox()) for piece in _own(layout, top, MET3).each()
                     if piece.bbox() != bus[0]), key=lambda item: item[1].left)
    assert [centre for centre, _ in others] == [round(value * 1000) for value in straps]

    # A via2 under each end of every strap and one under the bus
    cuts = [piece.bbox() for piece in _own(layout, top, VIA2).each()]
    assert len(cuts) == 2 * len(straps) + 1
    assert sum(1 for cut in cuts if cut.center().y == y) == 1
    met2 = db.Region(top.begin_shapes_rec(layout.layer(*MET2))).merged()
    for cut in cuts:
        assert db.Region(cut.enlarged(40, 40)).inside(met2).count() == 1

    # Ports in the top cell
    assert list(_texts(layout, top, MET2_LABEL)) == ["A"]
    assert _texts(layout, top, MET2_LABEL)["A"].x == 500
    assert sorted(_texts(layout, top, MET1_LABEL)) == ["VGND", "VPWR"]
    return bus[0]


def test_small_driver_abuts_its_stages_on_met3(small):
    widths = [small["stages"][stage][2] * 500 for stage in ("small_s1", "small_s2")]
    bus = _check_assembly(small["layout"], small["template"], widths, [2.2])
    stage = small["stages"]["small_s2"]
    assert bus.center().x >= sum(widths[:1]) + stage[3]["Y"] * 500
    assert small["placed"] == [("small_s1", 0), ("small_s2", widths[0])]


def test_straps_that_meet_fail(small, template, tmp_path):
    # Stage 2 of chox_busdrv4s has its output left of its input, so the straps
    # on either side of it overlap along x and need two heights. The built
    # stages are read here, and the small case has run their writers.
    assert small["placed"]
    stages = driver_settings(template, DRIVER)["stages"]
    for stage in stages:
        if not (ROOT / "build" / "gds" / f"{stage}.gds").is_file():
            pytest.fail(f"build/gds/{stage}.gds is missing; run make {DRIVER} first")
    edited = copy.deepcopy(template)
    edited["driver"][DRIVER]["straps_um"] = [2.2, 2.2, 2.2]
    with pytest.raises(DriverError, match="the strap from chox_busdrv4s_s1 and the strap from chox_busdrv4s_s2 "
                                          "of chox_busdrv4s come within 0.300 um"):
        build_driver(DRIVER, ROOT / "build" / "gds", edited, tmp_path)



def test_strap_below_the_pins_lands_on_a_longer_pad(small):
    edited = copy.deepcopy(small["template"])
    edited["driver"]["small"]["straps_um"] = [1.6]
    layout, _ = build_driver("small", small["build"] / "gds", edited, small["build"], small["root"])
    widths = [small["stages"][stage][2] * 500 for stage in ("small_s1", "small_s2")]
    _check_assembly(layout, edited, widths, [1.6])


def test_missing_stage_gds_fails(small, tmp_path):
    with pytest.raises(DriverError, match="small_s1.gds: missing"):
        build_driver("small", tmp_path, small["template"], small["build"], small["root"])


def test_built_driver(template, small):
    widths = [small["stages"][stage][2] * 500 for stage in ("small_s1", "small_s2")]
    _check_assembly(small["layout"], small["template"], widths, [2.2])
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; run make {DRIVER} first")
    layout = db.Layout()
    layout.read(str(BUILT))
    widths = []
    for stage in driver_settings(template, DRIVER)["stages"]:
        cell = layout.cell(stage)
        widths.append(_own(layout, cell, BOUNDARY).bbox().width())
    _check_assembly(layout, template, widths, driver_settings(template, DRIVER)["straps_um"])
    assert sum(widths) <= 44000

    # Every stage is at least as wide as its row of taps needs
    top = layout.top_cell()
    taps = db.Region(top.begin_shapes_rec(layout.layer(*TAP))).merged()
    assert taps.count() == 2 * sum(len(tap_places(template, load_tech(), "well", width / 1000)) for width in widths)


# LEF
def test_lef_of_the_small_driver(small, tmp_path):
    gds = tmp_path / "small.gds"
    small["layout"].write(str(gds))
    verilog = tmp_path / "small.v"
    verilog.write_text((ROOT / "cells" / f"{DRIVER}.v").read_text().replace(DRIVER, "small"))
    lines = [line.strip() for line in abstract("small", gds, verilog).splitlines()]
    total = small["layout"].top_cell().bbox().width() - 700
    assert f"SIZE {total / 1000:.3f} BY 5.600 ;" in lines
    start = lines.index("PIN X")
    assert lines[start:start + 5] == ["PIN X", "DIRECTION OUTPUT ;", "USE SIGNAL ;", "PORT", "LAYER met3 ;"]
    assert lines[start + 5].endswith(f"2.735 {total / 1000:.3f} 3.065 ;")
    start = lines.index("PIN A")
    assert lines[start + 4:start + 6] == ["LAYER met2 ;", "RECT 0.370 2.000 0.630 3.000 ;"]


def test_committed_lef_is_the_built_driver(small, tmp_path):
    gds = tmp_path / "small.gds"
    small["layout"].write(str(gds))
    verilog = tmp_path / "small.v"
    verilog.write_text((ROOT / "cells" / f"{DRIVER}.v").read_text().replace(DRIVER, "small"))
    assert "PIN X" in abstract("small", gds, verilog)
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; run make {DRIVER} first")
    text = abstract(DRIVER, BUILT, ROOT / "cells" / f"{DRIVER}.v")
    assert (ROOT / "lef" / f"{DRIVER}.lef").read_text() == text
    assert "PIN X" in text and "LAYER met3 ;" in text


def test_driver_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "choxstack.layout.driver", "nokit_driver", "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no table driver.nokit_driver" in result.stderr
