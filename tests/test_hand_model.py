import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from choxstack import spice
from choxstack.cdl import Device, read_cdl
from choxstack.layout.template import SLICE_TOML, TECH_FILE
from choxstack.study import hand_model
from choxstack.study.hand_model import (Capacitance, CapacitanceFigures, DelayFigures, HandModelError, Leak,
                                        LeakageFigures, Lift, SliceStyle, Technology)
from choxstack.study.mobility import NFET, PFET

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "hand_model"
STUDY = ROOT / "build" / "study"
BUILT = STUDY / "hand_model.txt"
SS = spice.find_corner("3v3", "ss")
TT = spice.find_corner("3v3", "tt")
FF = spice.find_corner("3v3", "ff")
AND4A, AND4B, AND4C, AND4D = hand_model.CELLS
CASE_CELLS = (AND4A, AND4B, AND4D)
FF_PER_UM = 1e-15

# STAND-IN FIGURES
# At ss every driven gate is 1.5 + 0.5 = 2 fF per um, at tt 2 + 1 = 3 fF per um.
SS_CAPACITANCE = Capacitance(area=1e-15, perimeter=0.1e-15, overlap=0.5e-15, gate=1.5e-15)
TT_CAPACITANCE = Capacitance(area=2e-15, perimeter=0.2e-15, overlap=1e-15, gate=2e-15)
LIFT = Lift(4, 0)
NFET_SINGLE = Leak(NFET, 1.0, 0.5, (0.5, 0.5, 2.0, 2.0), 1)
AND4A_PFET = Leak(PFET, 2.0, 0.5, (1.0, 0.0, 0.0, 0.0), 1)
AND4B_PFET = Leak(PFET, 2.0, 0.5, (1.0, 0.5, 0.0, 0.0), 1)
CURRENTS = {
    NFET_SINGLE: 2e-12,
    Leak(NFET, 1.0, 0.5, (0.5, 0.5, 2.0, 2.0), 4): 0.08e-12,  # factor 0.04
    Leak(NFET, 1.0, 0.5, (0.5, 0.5, 2.0, 2.0), 2): 0.2e-12,  # factor 0.1
    AND4A_PFET: 0.01e-12,
    AND4B_PFET: 0.01e-12,
    Leak(PFET, 2.0, 0.5, (1.0, 0.5, 0.0, 0.0), 2): 0.005e-12,  # factor 0.5
}
STYLE = SliceStyle(track_pitch=0.5, column_pitch=1.0, height=5.6, rows={"nfet": 1.3, "pfet": 2.0})


def stand_in(lifted=None, currents=None):
    delay = DelayFigures(
        corner=SS,
        resistance={"nfet": 10e3, "pfet": 20e3},  # ohm um
        capacitance={"nfet": SS_CAPACITANCE, "pfet": SS_CAPACITANCE},
        lifted={LIFT: (2.0, 2.1, 2.2)} if lifted is None else lifted,
        body={(LIFT, 1): 12.5e3, (LIFT, 2): 15e3, (LIFT, 3): 17.5e3},
    )
    return Technology(
        delay=delay,
        capacitance=CapacitanceFigures(TT, {"nfet": TT_CAPACITANCE, "pfet": TT_CAPACITANCE}),
        leakage=LeakageFigures(FF, CURRENTS if currents is None else currents),
        style=STYLE,
    )


@pytest.fixture(scope="module")
def cells():
    return {name: hand_model.load_cell(name, CASES, CASES) for name in CASE_CELLS}


@pytest.fixture(scope="module")
def small(cells):
    technology = stand_in()
    return {name: hand_model.hand_figures(cell, technology) for name, cell in cells.items()}


def read_report(text, source):
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = spice.FIGURE.match(line)
        if match is None or match["name"] in figures:
            pytest.fail(f"{source}:{number}: line not understood: {line!r}")
        figures[match["name"]] = float(match["value"])
    return figures


def figure(report, name):
    if name not in report:
        pytest.fail(f"report lacks {name}")
    return report[name]


# NODE CAPACITANCE

def test_node_capacitance_of_the_small_case(cells):
    # s1: 0.1 wire, two junctions of 0.5 * 1 + 2 * 0.1, two overlaps of 0.5.
    # nand: 0.4 wire, junctions 0.7 + 4 * 0.35, overlaps 0.5 + 4 * 0.5, gates 1 * 2 + 2 * 2.
    # X: 0.6 wire, junctions 1 + 1, overlaps 0.5 + 1, 10 load.
    cell = cells[AND4A]
    capacitance = stand_in().delay.capacitance
    parts = hand_model.node_parts(cell, "nand", capacitance)
    assert parts["wire"] == pytest.approx(0.4e-15)
    assert parts["junction"] == pytest.approx(2.1e-15)
    assert parts["overlap"] == pytest.approx(2.5e-15)
    assert parts["gate"] == pytest.approx(6e-15)
    expected = {"s1": 2.5, "s2": 2.5, "s3": 2.5, "nand": 11.0, "X": 14.1}
    for net, value in expected.items():
        assert hand_model.node_capacitance(cell, net, capacitance) == pytest.approx(value * FF_PER_UM), net


# DELAY

def test_delay_worst_arc_first_in_order(small):
    # A rising: 10k * 2.5f + 20k * 2.5f + 30k * 2.5f + 40k * 11f = 590 ps, then the
    # inverter PMOS of 2 um, 10k * 14.1f = 141 ps.
    result = small[AND4A]
    parts = result.parts["tpd_ns"]
    assert parts["a_rise_stage1"] == pytest.approx(0.590)
    assert parts["a_rise_stage2"] == pytest.approx(0.141)
    assert result.figures["tpd_ns"] == pytest.approx(0.731)


def test_delay_falling_input_recharges_the_stack_above_it(small):
    # A falling: its PMOS charges nand and, through D, C and B, s3, s2 and s1:
    # 20k * 11f + 30k * 2.5f + 40k * 2.5f + 50k * 2.5f = 520 ps, then 10k * 14.1f.
    parts = small[AND4A].parts["tpd_ns"]
    assert parts["a_fall_stage1"] == pytest.approx(0.520)
    assert parts["a_fall"] == pytest.approx(0.661)
    assert parts["d_fall_stage1"] == pytest.approx(0.220)
    assert parts["d_rise"] == pytest.approx(0.581)


def test_delay_worst_arc_late_in_order(small):
    # The reversed stack puts the slow arc on D.
    result = small[AND4D]
    assert result.parts["tpd_ns"]["d_rise"] == pytest.approx(0.731)
    assert result.parts["tpd_ns"]["a_rise"] == pytest.approx(0.581)
    assert result.figures["tpd_ns"] == pytest.approx(0.731)


def test_delay_nor2_charges_and_drains_p1(small):
    # n1 = s1 + junctions 0.7 + 0.35 + 0.35 + overlaps 1.5 + gates 2 + 4 + 4 = 13.4 fF,
    # p1 = 0.1 + 4 * 0.5 + 4 * 1 = 6.1 fF, X = 0.5 + 4 + 3 + 10 = 17.5 fF; each NOR2
    # PMOS position is 4 um, 5k.
    parts = small[AND4B].parts["tpd_ns"]
    assert parts["c_n1_ff"] == pytest.approx(13.4)
    assert parts["c_p1_ff"] == pytest.approx(6.1)
    assert parts["c_X_ff"] == pytest.approx(17.5)
    # A rising: 10k * 2.5f + 20k * 13.4f, then p1 and X from VPWR: 5k * 6.1f + 10k * 17.5f.
    assert parts["a_rise_stage1"] == pytest.approx(0.293)
    assert parts["a_rise_stage2"] == pytest.approx(0.2055)
    # C rising finds p1 charged already: 10k * 17.5f.
    assert parts["c_rise_stage2"] == pytest.approx(0.175)
    # A falling: 20k * 13.4f + 30k * 2.5f, then X and p1 to VGND: 10k * 17.5f + 15k * 6.1f.
    assert parts["a_fall_stage1"] == pytest.approx(0.343)
    assert parts["a_fall_stage2"] == pytest.approx(0.2665)
    assert small[AND4B].figures["tpd_ns"] == pytest.approx(0.6095)


@pytest.mark.parametrize("values, expected", [
    ({"first": 2.0, "second": 1.0}, ("first", 2.0)),
    ({"first": 1.0, "second": 2.0}, ("second", 2.0)),
    ({"first": 2.0, "second": 2.0}, ("first", 2.0)),
])
def test_worst_in_both_orders(values, expected):
    assert hand_model.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(HandModelError, match="nothing to choose"):
        hand_model.worst({})


# LATE INPUT

def test_late_input_on_top_is_the_arc_of_d(small):
    # 40k * 11f + 10k * 14.1f, no stack node charged.
    result = small[AND4A]
    assert result.figures["tpd_late_ns"] == pytest.approx(0.581)
    assert result.parts["tpd_late_ns"]["stage1"] == pytest.approx(0.440)
    assert result.parts["tpd_late_ns"]["vsb_d_v"] == 0.0


def test_late_input_at_vgnd_with_body_effect(small):
    # D at VGND keeps 10k. C, B and A sit on s1, s2 and s3 at 2.0, 2.1 and 2.2 V, with
    # 12.5k, 15k and 17.5k: 10k * 2.5f + 22.5k * 2.5f + 37.5k * 2.5f + 55k * 11f = 780 ps.
    parts = small[AND4D].parts["tpd_late_ns"]
    assert [parts[f"vsb_{gate}_v"] for gate in "dcba"] == [0.0, 2.0, 2.1, 2.2]
    assert [parts[f"r_{gate}_ohm"] for gate in "dcba"] == pytest.approx([10e3, 12.5e3, 15e3, 17.5e3])
    assert [parts[f"{node}_r_ohm"] for node in ("s1", "s2", "s3", "nand")] == pytest.approx(
        [10e3, 22.5e3, 37.5e3, 55e3])
    assert parts["stage1"] == pytest.approx(0.780)
    assert small[AND4D].figures["tpd_late_ns"] == pytest.approx(0.921)


def test_late_input_of_nand2_and_nor2(small):
    # (10k + 10k) * 13.4f, then X with p1 already charged, 10k * 17.5f.
    assert small[AND4B].figures["tpd_late_ns"] == pytest.approx(0.443)


def test_late_input_without_its_probe_stack_fails(cells):
    with pytest.raises(HandModelError, match="no probe stack of 4 with the late input at 0"):
        hand_model.late_figure(cells[AND4D], stand_in(lifted={}).delay)


# SLEEP

def test_sleep_four_stack_and_inverter_pmos(small):
    # 2 pA * 0.04 for the NAND4 stack and 0.01 pA for the inverter PMOS.
    result = small[AND4A]
    parts = result.parts["sleep_pa"]
    assert parts["nfet_nand_ABCD_factor"] == pytest.approx(0.04)
    assert parts["pfet_X_nand"] == pytest.approx(0.01)
    assert result.figures["sleep_pa"] == pytest.approx(0.09)


def test_sleep_counts_fingers_of_the_nor2_pmos(small):
    # Two NAND2 stacks of 2 pA * 0.1 and the NOR2 PMOS stack of two fingers of
    # 0.01 pA times 0.5.
    result = small[AND4B]
    parts = result.parts["sleep_pa"]
    assert sorted(name for name in parts if not name.endswith(("_off", "_factor"))) == [
        "nfet_n1_AB", "nfet_n2_CD", "pfet_X_n1n2"]
    assert parts["pfet_X_n1n2_off"] == pytest.approx(0.02)
    assert result.figures["sleep_pa"] == pytest.approx(0.41)


def test_sleep_without_an_off_current_fails(cells):
    currents = dict(CURRENTS)
    del currents[AND4A_PFET]
    with pytest.raises(HandModelError, match="no off-current measured for pfet_w2_l0p5_n1"):
        hand_model.sleep_figure(cells[AND4A], LeakageFigures(FF, currents))


# INPUT CAPACITANCE

def test_cin_is_gate_and_overlap_without_pin_wiring(small):
    # 1 um NMOS and 1 um PMOS at 3 fF per um. The 0.5 fF of wiring on A is not counted.
    result = small[AND4A]
    assert result.parts["cin_ff"] == pytest.approx({"a": 6.0, "b": 6.0, "c": 6.0, "d": 6.0})
    assert result.figures["cin_ff"] == pytest.approx(6.0)


def pin_devices(wide):
    devices = []
    for pin in "ABCD":
        width = 2.0 if pin == wide else 1.0
        devices += [Device(f"XN{pin}", "n", pin, "VGND", "VGND", NFET, width, 0.5),
                    Device(f"XP{pin}", "n", pin, "VPWR", "VPWR", PFET, width, 0.5)]
    return devices


@pytest.mark.parametrize("wide", ["A", "D"])
def test_cin_takes_the_largest_pin_in_both_orders(wide):
    # 2 um of NMOS and 2 um of PMOS at 3 fF per um on the wide pin, 6 fF on the others.
    cell = SimpleNamespace(name="chox_pins", devices=pin_devices(wide))
    value, parts = hand_model.cin_figure(cell, stand_in().capacitance)
    assert value == pytest.approx(12.0)
    assert parts[wide.lower()] == pytest.approx(12.0)
    assert sorted(parts.values()) == pytest.approx([6.0, 6.0, 6.0, 12.0])


def test_cin_of_a_pin_with_no_gate_fails():
    devices = [device for device in pin_devices("A") if device.gate != "C"]
    with pytest.raises(HandModelError, match="chox_pins: no device has its gate on C"):
        hand_model.cin_figure(SimpleNamespace(name="chox_pins", devices=devices), stand_in().capacitance)


# AREA

def test_area_rows_tie(small):
    # Five NMOS and five PMOS columns in one strip each, one more column at the
    # edges: 6 um by 5.6 um.
    result = small[AND4A]
    assert result.parts["area_um2"]["columns"] == 5
    assert result.parts["area_um2"]["tracks"] == 12
    assert result.figures["area_um2"] == pytest.approx(33.6)


def test_area_pmos_row_larger(small):
    # Six NMOS columns; the NOR2 PMOS of 4 um take two fingers each on a 2 um row,
    # 4 + 4 = 8 PMOS columns: 9 um by 5.6 um.
    parts = small[AND4B].parts["area_um2"]
    assert (parts["nmos_columns"], parts["pmos_columns"]) == (6, 8)
    assert parts["tracks"] == 18
    assert small[AND4B].figures["area_um2"] == pytest.approx(50.4)


def test_area_nmos_row_larger_with_a_break():
    # VGND meets three devices that go to three other nets, four ends of odd
    # degree, two strips: 3 fingers and one break, 4 columns, 5 um by 5.6 um.
    devices = read_cdl(CASES / "breaks.cdl")["chox_breaks"].devices
    value, parts = hand_model.area_figure(devices, STYLE)
    assert (parts["nmos_fingers"], parts["nmos_breaks"], parts["nmos_columns"]) == (3, 1, 4)
    assert parts["pmos_columns"] == 1
    assert value == pytest.approx(28.0)


def test_row_columns_separate_strips():
    devices = [Device("XM1", "a", "A", "b", "VGND", NFET, 1.0, 0.5),
               Device("XM2", "c", "B", "d", "VGND", NFET, 2.0, 0.5)]
    # a-b in one finger and c-d in two, two strips
    assert hand_model.row_columns(devices, 1.3) == (3, 1, 4)


@pytest.mark.xfail(strict=True, reason="fingers() rounds the width to whole nm first, so 1.0001 um counts as"
                                       " 1.000 um, which is on the 5 nm grid")
def test_row_width_off_grid_fails():
    devices = [Device("XM1", "a", "A", "b", "VGND", NFET, 1.0001, 0.5)]
    with pytest.raises(HandModelError, match="XM1: width 1.0001 um is off the"):
        hand_model.row_columns(devices, 1.3)


def test_row_width_off_the_5_nm_grid_fails():
    devices = [Device("XM1", "a", "A", "b", "VGND", NFET, 1.003, 0.5)]
    with pytest.raises(HandModelError, match="XM1: width 1.003 um is off the 5 nm grid"):
        hand_model.row_columns(devices, 1.3)


def test_slice_style_from_the_committed_files():
    style = hand_model.load_style()
    assert (style.track_pitch, style.column_pitch, style.height) == (0.5, 1.0, 5.6)
    assert style.rows == {"nfet": 1.3, "pfet": 1.7}


def test_slice_style_without_its_height_fails(tmp_path):
    path = tmp_path / "slice.toml"
    path.write_text(re.sub(r"(?m)^height_um.*\n", "", SLICE_TOML.read_text()))
    with pytest.raises(HandModelError, match="no field height_um"):
        hand_model.load_style(path, TECH_FILE)


# ENERGY

def test_energy_nand4_on_top(small):
    # nand at tt: 0.4 + 1.4 + 4 * 0.7 + 1 + 4 * 1 + 1 * 3 + 2 * 3 = 18.6 fF,
    # X: 0.6 + 2 + 2 + 1 + 2 + 10 = 17.6 fF; (18.6 + 17.6) * 3.3^2 / 2.
    result = small[AND4A]
    assert result.parts["energy_fj"]["c_nand_ff"] == pytest.approx(18.6)
    assert result.parts["energy_fj"]["c_X_ff"] == pytest.approx(17.6)
    assert result.parts["energy_fj"]["cycle"] == pytest.approx(394.218)
    assert result.figures["energy_fj"] == pytest.approx(197.109)


def test_energy_reversed_stack_switches_its_nodes(small):
    # Each stack node at tt: 0.1 + 2 * 1.4 + 2 * 1 = 4.9 fF, three of them besides
    # nand and X: (18.6 + 17.6 + 14.7) * 3.3^2 / 2.
    result = small[AND4D]
    assert sorted(name for name in result.parts["energy_fj"] if name.startswith("c_")) == [
        "c_X_ff", "c_nand_ff", "c_s1_ff", "c_s2_ff", "c_s3_ff"]
    assert result.figures["energy_fj"] == pytest.approx(277.1505)


def test_energy_nand2_and_nor2(small):
    # n2: 0.5 + 1.4 + 0.7 + 0.7 + 3 + 3 + 6 + 6 = 21.3 fF, X: 0.5 + 8 + 6 + 10 = 24.5 fF;
    # p1 stays charged through the n1 PMOS.
    result = small[AND4B]
    assert "c_p1_ff" not in result.parts["energy_fj"]
    assert result.figures["energy_fj"] == pytest.approx((21.3 + 24.5) * 3.3 ** 2 / 2)


# SWITCH LEVELS

def test_floating_stack_nodes_keep_their_charge(cells):
    cell = cells[AND4A]
    sleep = hand_model.settle(cell, {pin: 0 for pin in "ABCD"})
    assert (sleep["nand"], sleep["X"]) == (1, 0)
    assert [sleep[node] for node in ("s1", "s2", "s3")] == [None, None, None]
    held = hand_model.settle(cell, {pin: 0 for pin in "ABCD"}, {"s1": 0, "s2": 0, "s3": 1})
    assert [held[node] for node in ("s1", "s2", "s3")] == [0, 0, 1]


# CELL FILES

def test_missing_netlist_fails_before_any_run(tmp_path):
    for name in (f"{AND4A}.spice", f"{AND4A}.cdl"):
        shutil.copy(CASES / name, tmp_path)
    with pytest.raises(HandModelError, match=f"{tmp_path / (AND4B + '.spice')}: file not found"):
        hand_model.run_study((AND4A, AND4B), tmp_path, tmp_path, runs=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def garbled_case(tmp_path):
    shutil.copy(CASES / f"{AND4A}.cdl", tmp_path)
    text = (CASES / f"{AND4A}.spice").read_text().replace("Cw3 nand VGND 0.4f", "Cw3 nand VGND")
    (tmp_path / f"{AND4A}.spice").write_text(text)


@pytest.mark.xfail(strict=True, reason="the case netlist opens with a comment line, so Cw3 is on line 16, not 15")
def test_garbled_netlist_fails(tmp_path):
    garbled_case(tmp_path)
    with pytest.raises(HandModelError, match=r"chox_and4a\.spice:15: Cw3 needs two nodes and a value"):
        hand_model.load_cell(AND4A, tmp_path, tmp_path)


def test_garbled_netlist_fails_on_its_line(tmp_path):
    garbled_case(tmp_path)
    with pytest.raises(HandModelError, match=r"chox_and4a\.spice:16: Cw3 needs two nodes and a value"):
        hand_model.load_cell(AND4A, tmp_path, tmp_path)


def test_netlist_without_junction_sizes_fails(tmp_path):
    shutil.copy(CASES / f"{AND4A}.cdl", tmp_path)
    text = (CASES / f"{AND4A}.spice").read_text().replace("ad=1 pd=0 as=0 ps=0 w=2", "pd=0 as=0 ps=0 w=2")
    (tmp_path / f"{AND4A}.spice").write_text(text)
    with pytest.raises(HandModelError, match="X9 lacks ad, as, pd or ps"):
        hand_model.load_cell(AND4A, tmp_path, tmp_path)


# DECKS

def deck_lines(deck, start):
    return [line for line in deck.splitlines() if line.startswith(start)]


def test_delay_deck_lifts_the_stack_and_moves_each_probe(cells):
    deck = hand_model.delay_deck(SS, [LIFT])
    vdd = f"{SS.vdd:g}"
    stack = deck_lines(deck, "Xlift_4_0_")
    assert [line.split()[1:5] for line in stack] == [
        ["lift_4_0_n1", "0", "0", "0"],
        ["lift_4_0_n2", "lift_4_0_on", "lift_4_0_n1", "0"],
        ["lift_4_0_n3", "lift_4_0_on", "lift_4_0_n2", "0"],
        ["lift_4_0_top", "lift_4_0_on", "lift_4_0_n3", "0"],
    ]
    assert deck_lines(deck, "Vlift_4_0_top ")[0].split()[1:] == ["lift_4_0_top", "0", vdd]
    for position in (1, 2, 3):
        tag = f"body_4_0_{position}"
        assert f"let {tag}_vsb = v(lift_4_0_n{position})" in deck
        assert f"alter v{tag}_src dc = {tag}_vsb" in deck
    assert deck.index("alter ") < deck.rindex("\nop\n") < deck.index("\ntran ")
    assert hand_model.probe_requests(cells.values())[0] == [LIFT]


def test_probe_requests_name_each_probe_once(cells):
    lifts, leaks = hand_model.probe_requests([cells[name] for name in CASE_CELLS])
    assert lifts == [LIFT]
    assert leaks == [NFET_SINGLE, Leak(NFET, 1.0, 0.5, (0.5, 0.5, 2.0, 2.0), 4), AND4A_PFET,
                     Leak(NFET, 1.0, 0.5, (0.5, 0.5, 2.0, 2.0), 2), AND4B_PFET,
                     Leak(PFET, 2.0, 0.5, (1.0, 0.5, 0.0, 0.0), 2)]


def test_leakage_deck_puts_the_supply_across_each_stack():
    stacked = Leak(NFET, 1.0, 0.5, (0.5, 0.5, 2.0, 2.0), 4)
    deck = hand_model.leakage_deck(FF, [AND4B_PFET, stacked])
    assert deck_lines(deck, "Vleak0_rail ")[0].split()[1:] == ["leak0_rail", "0", f"{FF.vdd:g}"]
    assert deck_lines(deck, "Vleak0_drain ")[0].split()[1:] == ["leak0_drain", "0", "0"]
    devices = deck_lines(deck, "Xleak1_")
    assert len(devices) == 4
    assert all(line.split()[2] == "leak1_rail" and line.split()[4] == "leak1_rail" for line in devices)
    assert devices[-1].split()[1] == "leak1_drain" and devices[0].split()[3] == "leak1_rail"
    assert "let leak0_i = i(vleak0_drain)" in deck and "let leak1_i = -i(vleak1_drain)" in deck


# MEASURED FIGURES

def delay_values(lifts, vdd=3.0):
    values = {name: 1e-4 for name in hand_model.delay_values(lifts)}
    values.update({name: 1e-15 for name in hand_model.charge_sources()})
    for lift in lifts:
        for index in range(1, lift.count):
            values[f"{hand_model.lift_tag(lift)}_v{index}"] = 2.0 + index / 10
            values[f"{hand_model.body_tag(lift, index)}_vs"] = 2.0 + index / 10
    return values


@pytest.mark.xfail(strict=True, reason="a source delivers the negative of its integral, and the stand-in junction"
                                       " and overlap charges were given with the sign of the delivered charge")
def test_read_delay_by_name():
    values = delay_values([LIFT])
    for name in values:
        if name.startswith("junction_") and name.endswith(("_area", "_perimeter")):
            values[name] = 2e-15 if "_nfet_" in name else -2e-15
        if name.startswith("overlap_"):
            values[name] = -1e-15 if name.endswith("nfet") else 1e-15
        if name.startswith("gate_"):
            values[name] = -3e-15 if name.endswith("nfet") else 3e-15
    delay = hand_model.read_delay(spice.Figures(values, "deck"), SS, [LIFT])
    # 100 uA at every drain point from 3 V to 1.5 V: the mean of V / I is 22.5k.
    assert delay.resistance["nfet"] == pytest.approx(22.5e3)
    assert delay.lifted[LIFT] == (2.1, 2.2, 2.3)
    assert delay.capacitance["nfet"].gate == pytest.approx(1e-15)
    assert delay.capacitance["pfet"].overlap == pytest.approx(1e-15 / 3)


# Integrals as ngspice prints them, the negative of what each source delivers:
# NMOS junctions deliver 1, 4 and 2.2 fC over 3 V, PMOS junctions the same
# over -3 V, overlaps 1.5 fC and gates 4.5 fC over the swing.
SIGNED_CHARGES = {
    "junction_nfet_base": -1e-15, "junction_nfet_area": -4e-15, "junction_nfet_perimeter": -2.2e-15,
    "junction_pfet_base": 1e-15, "junction_pfet_area": 4e-15, "junction_pfet_perimeter": 2.2e-15,
    "overlap_nfet": 1.5e-15, "overlap_pfet": -1.5e-15, "gate_nfet": -4.5e-15, "gate_pfet": 4.5e-15,
}


def test_read_delay_by_name_with_signed_charges():
    values = {**delay_values([LIFT]), **SIGNED_CHARGES}
    delay = hand_model.read_delay(spice.Figures(values, "deck"), SS, [LIFT])
    # 100 uA at every drain point from 3 V to 1.5 V: the mean of V / I is 22.5k.
    assert delay.resistance["nfet"] == pytest.approx(22.5e3)
    assert delay.body[LIFT, 2] == pytest.approx(22.5e3)
    assert delay.lifted[LIFT] == (2.1, 2.2, 2.3)
    for kind in ("nfet", "pfet"):
        # 3 fC over 3 V and 1 um2, 1.2 fC over 3 V and 4 um, 1.5 fC and 4.5 fC over 3 V and 1 um
        figures = delay.capacitance[kind]
        assert figures.area == pytest.approx(1e-15)
        assert figures.perimeter == pytest.approx(0.1e-15)
        assert figures.overlap == pytest.approx(0.5e-15)
        assert figures.gate == pytest.approx(1.5e-15)


def test_probe_left_at_vgnd_fails():
    values = delay_values([LIFT])
    values["body_4_0_2_vs"] = 0.0
    with pytest.raises(HandModelError, match="probe body_4_0_2 has its source at 0 V, not at 2.2 V"):
        hand_model.read_delay(spice.Figures(values, "deck"), SS, [LIFT])


def test_stack_node_outside_the_supply_fails():
    values = delay_values([LIFT])
    values["lift_4_0_v3"] = 3.5
    with pytest.raises(HandModelError, match="node 3 of the probe stack sits at 3.5 V"):
        hand_model.read_delay(spice.Figures(values, "deck"), SS, [LIFT])


def test_missing_figure_fails_with_deck_named():
    values = delay_values([LIFT])
    del values["res_pfet_i_4"]
    with pytest.raises(spice.SpiceError, match="ss/deck.spice: figure res_pfet_i_4 not printed"):
        hand_model.read_delay(spice.Figures(values, "ss/deck.spice"), SS, [LIFT])


def test_non_positive_off_current_fails():
    figures = spice.Figures({"leak0_i": 2e-12, "leak1_i": -1e-15}, "ff/deck.spice")
    with pytest.raises(HandModelError, match="off-current of pfet_w2_l0p5_n1 is -1e-15"):
        hand_model.read_leakage(figures, FF, [NFET_SINGLE, AND4B_PFET])


@pytest.mark.parametrize("script, message", [
    ("ngspice_garbled", "figure line not understood"),
    ("ngspice_silent", "figures not printed: "),
    pytest.param("ngspice_failed", "TRAN:  Timestep too small", marks=pytest.mark.xfail(
        strict=True, reason="spice.read_figures names the first line that its fault pattern matches, and the"
                            " timestep line holds none of its words")),
    ("ngspice_failed", r"line 2: tran simulation\(s\) aborted"),
])
def test_bad_ngspice_output_fails(cells, fake_ngspice, tmp_path, script, message):
    fake_ngspice(CASES / script)
    with pytest.raises(spice.SpiceError, match=rf"hand_model_\w+/deck\.spice.*{message}"):
        hand_model.measure(list(cells.values()), tmp_path / "runs")


# REPORT

@pytest.fixture(scope="module")
def small_report(small, tmp_path_factory):
    text = hand_model.report_text(stand_in(), [small[name] for name in CASE_CELLS])
    target = hand_model.write_report(text, tmp_path_factory.mktemp("study"))
    assert target.name == "hand_model.txt"
    return read_report(target.read_text(), target)


def test_small_report_holds_each_figure_and_its_inputs(small_report):
    for cell in CASE_CELLS:
        for name in hand_model.FIGURES:
            figure(small_report, f"hand.{cell}.{name}")
    assert figure(small_report, "hand.chox_and4d.tpd_late_ns") == pytest.approx(0.921)
    assert figure(small_report, "measured.ss.nfet.r_ohm_um") == 10e3
    assert figure(small_report, "measured.ss.lift_4_0.node2_v") == 2.1
    assert figure(small_report, "measured.ff.off.nfet_w1_l0p5_n4_pa") == pytest.approx(0.08)
    assert figure(small_report, "measured.tt.pfet.gate_ff_per_um") == pytest.approx(2.0)


def test_small_report_names_each_off_current_once(small_report):
    # A's and B's 2 um PMOS differ in their source area only.
    assert figure(small_report, "measured.ff.off.pfet_w2_l0p5_n1_pa") == pytest.approx(0.01)
    assert figure(small_report, "measured.ff.off.pfet_w2_l0p5_n1_g2_pa") == pytest.approx(0.01)


def test_write_report_replaces_the_file(tmp_path):
    target = hand_model.write_report("a = 1\n", tmp_path)
    hand_model.write_report("a = 2\n", tmp_path)
    assert target.read_text() == "a = 2\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["hand_model.txt"]


# BUILT REPORT

def build_file(path, command):
    if not path.is_file():
        pytest.fail(f"{path} missing, run {command}")
    return path


@pytest.fixture(scope="module")
def built():
    path = build_file(BUILT, "python -m choxstack.study.hand_model")
    return read_report(path.read_text(), path)


def hand(report, cell, name):
    return figure(report, f"hand.{cell}.{name}")


def test_built_figure_lines_match_the_writer(built, small_report):
    pattern = re.compile(r"hand\.(\w+)\.(\w+)")
    found = {name for name in built if pattern.fullmatch(name)}
    assert found == {f"hand.{cell}.{name}" for cell in hand_model.CELLS for name in hand_model.FIGURES}
    for cell in CASE_CELLS:
        written = {name for name in small_report if pattern.fullmatch(name) and name.split(".")[1] == cell}
        assert written == {name for name in found if name.split(".")[1] == cell}


def test_built_parts_add_up(built):
    for cell in hand_model.CELLS:
        arcs = [hand(built, cell, f"tpd_ns.{pin}_{edge}") for pin in "abcd" for edge in ("rise", "fall")]
        assert hand(built, cell, "tpd_ns") == max(arcs)
        for name in (f"{pin}_{edge}" for pin in "abcd" for edge in ("rise", "fall")):
            stages = hand(built, cell, f"tpd_ns.{name}_stage1") + hand(built, cell, f"tpd_ns.{name}_stage2")
            assert hand(built, cell, f"tpd_ns.{name}") == pytest.approx(stages, rel=1e-5)
        late = hand(built, cell, "tpd_late_ns.stage1") + hand(built, cell, "tpd_late_ns.stage2")
        assert hand(built, cell, "tpd_late_ns") == pytest.approx(late, rel=1e-5)
        assert hand(built, cell, "cin_ff") == max(hand(built, cell, f"cin_ff.{pin}") for pin in "abcd")
        area = hand(built, cell, "area_um2.width_um") * hand(built, cell, "area_um2.height_um")
        assert hand(built, cell, "area_um2") == pytest.approx(area, rel=1e-5)
        assert hand(built, cell, "energy_fj") == pytest.approx(hand(built, cell, "energy_fj.cycle") / 2, rel=1e-5)
        holders = [name for name in built if name.startswith(f"hand.{cell}.sleep_pa.")
                   and not name.endswith(("_off", "_factor"))]
        assert holders
        assert hand(built, cell, "sleep_pa") == pytest.approx(sum(built[name] for name in holders), rel=1e-5)


def test_built_corners_are_the_limits_files(built):
    for corner in (SS, TT, FF):
        assert figure(built, f"measured.{corner.name}.vdd_v") == corner.vdd
        assert figure(built, f"measured.{corner.name}.temp_c") == corner.temp


def test_built_late_stage_agrees_with_the_late_input_study(built):
    path = build_file(STUDY / "late_input_ss.txt", "python -m choxstack.study.late_input")
    study = read_report(path.read_text(), path)
    for cell in (AND4A, AND4D):
        estimate = figure(study, f"{cell}.estimate_ps") * 1e-3
        assert hand(built, cell, "tpd_late_ns.stage1") == pytest.approx(estimate, rel=0.02), cell


# SENSE AGAINST THE EXTRACTION

def sizing_figure(cell, name):
    path = build_file(STUDY / f"sizing_{cell}.txt", f"python -m choxstack.study.sizing {cell}")
    return figure(read_report(path.read_text(), path), name)


def sleep_current(cell):
    path = build_file(STUDY / f"leakage_{cell}_ff.txt", f"python -m choxstack.study.leakage {cell}")
    for line in path.read_text().splitlines():
        if line.startswith("0000 "):
            return float(line.split()[1])
    pytest.fail(f"{path}: no 0000 row")


def lef_area(cell):
    path = build_file(ROOT / "lef" / f"{cell}.lef", "make views")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if match is None:
        pytest.fail(f"{path}: no SIZE")
    return float(match[1]) * float(match[2])


def test_sense_late_input_d_above_a(built):
    path = build_file(STUDY / "late_input_ss.txt", "python -m choxstack.study.late_input")
    study = read_report(path.read_text(), path)
    assert figure(study, f"{AND4D}.late_ps") > figure(study, f"{AND4A}.late_ps")
    assert hand(built, AND4D, "tpd_late_ns") > hand(built, AND4A, "tpd_late_ns")


def test_sense_area_b_above_a(built):
    assert lef_area(AND4B) > lef_area(AND4A)
    assert hand(built, AND4B, "area_um2") > hand(built, AND4A, "area_um2")
    assert hand(built, AND4A, "area_um2") == pytest.approx(lef_area(AND4A))


def test_sense_delay_c_above_a(built):
    name = "figure.3v3_ss.tpd_ns.extracted"
    assert sizing_figure(AND4C, name) > sizing_figure(AND4A, name)
    assert hand(built, AND4C, "tpd_ns") > hand(built, AND4A, "tpd_ns")


def test_sense_sleep_b_above_a(built):
    assert sleep_current(AND4B) > sleep_current(AND4A)
    assert hand(built, AND4B, "sleep_pa") > hand(built, AND4A, "sleep_pa")


def test_sense_input_capacitance_c_above_a(built):
    name = "figure.3v3_tt.cin_ff.extracted"
    assert sizing_figure(AND4C, name) > sizing_figure(AND4A, name)
    assert hand(built, AND4C, "cin_ff") > hand(built, AND4A, "cin_ff")


def unquoted(value):
    return str(value).strip('"')


def table_index(library, table, name):
    if table.get_attributes(name):
        return [float(value) for value in table.get_array(name)[0]]
    for group in library.get_groups("power_lut_template"):
        if unquoted(group.args[0]) == unquoted(table.args[0]):
            return [float(value) for value in group.get_array(name)[0]]
    pytest.fail(f"table {table.group_name} has no {name}")


# The D to X internal energy at 0.3 ns and 10 fF, rise plus fall, with the
# load's C V^2 added back and halved.
def liberty_energy(cell):
    path = build_file(ROOT / "build" / "lib" / "chox_tt_025C_3v30.lib", "python -m choxstack.characterise")
    library = parse_liberty(path.read_text())
    found = [group for group in library.get_groups("cell") if unquoted(group.args[0]) == cell]
    output = [pin for pin in found[0].get_groups("pin") if unquoted(pin.args[0]) == "X"] if found else []
    powers = [group for pin in output for group in pin.get_groups("internal_power")
              if unquoted(group["related_pin"]) == "D"]
    if len(powers) != 1:
        pytest.fail(f"{path}: {cell} has {len(powers)} D to X internal_power groups")
    total = 0.0
    for kind in ("rise_power", "fall_power"):
        table = powers[0].get_groups(kind)[0]
        row = table_index(library, table, "index_1").index(0.3)
        column = table_index(library, table, "index_2").index(10.0)
        total += float(table.get_array("values")[row][column])
    return (total + 10.0 * TT.vdd ** 2) / 2


def test_sense_energy_d_above_a(built):
    # D's stack nodes switch with D.
    assert liberty_energy(AND4D) > liberty_energy(AND4A)
    assert hand(built, AND4D, "energy_fj") > hand(built, AND4A, "energy_fj")
    assert hand(built, AND4D, "energy_fj.c_s1_ff") > 0
    assert f"hand.{AND4A}.energy_fj.c_s1_ff" not in built
