import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

from choxstack import spice
from choxstack.cdl import read_cdl, read_netlist
from choxstack.layout.lcnetlist import fingers
from choxstack.layout.template import load_template
from choxstack.study import sizing
from choxstack.study.sizing import Balanced, Evaluation, Limit, Sizing, SizingError, Start

ROOT = Path(__file__).resolve().parents[1]
TOPOLOGY = sizing.TOPOLOGIES["chox_and4a"]
ROLES = TOPOLOGY.roles
SCHEMATIC = ROOT / "cells" / "chox_and4a.cdl"
CASES = Path(__file__).parent / "cases" / "sizing"
SIGNOFF_CASES = Path(__file__).parent / "cases" / "signoff"
ROWS = {"nmos": 1.3, "pmos": 1.7}
INPUTS = sizing.INPUTS
FIGURES = {"r": 2.0, "k4_n": 0.36, "cg": 1.6}


def read_study(path):
    if not path.is_file():
        pytest.fail(f"{path} missing, run make study")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        name, _, value = line.partition(" = ")
        try:
            figures[name] = float(value)
        except ValueError:
            pytest.fail(f"{path}:{number}: line not understood: {line!r}")
    return figures


def figure(study, name):
    if name not in study:
        pytest.fail(f"the sizing study lacks {name}")
    return study[name]


def arcs(value):
    return {(pin, edge): value for pin in INPUTS for edge in sizing.EDGES}


def limits():
    return sizing.read_limits()


def evaluations_at(tpd=0.5, cin=4.0, ratio=1.0, tpd_5v0=0.4):
    found = {}
    for key in [("3v3", "tt"), ("3v3", "ss"), ("5v0", "tt"), ("5v0", "ss")]:
        worst = tpd if key[0] == "3v3" else tpd_5v0
        delays = arcs(worst * 0.9)
        delays["A", "fall"] = worst
        delays["D", "fall"] = 0.3
        delays["D", "rise"] = 0.3 * ratio
        found[key] = Evaluation(delays, cin)
    return found


def balanced(width=1.0, pmos=0.9, rise=0.5, fall=0.5, bound=None):
    return Balanced(Start(width, 0.8, 1.7, 0.72 * width), pmos, 3, rise, fall, bound)


# WIDTH RULES

@pytest.mark.parametrize("width, rounded", [(0.8401, 0.85), (0.84, 0.84), (4 * 0.21, 0.84), (0.4201, 0.43)])
def test_hundredths_up(width, rounded):
    assert sizing.hundredths_up(width) == rounded


def test_inverter_width_by_hand():
    # sqrt(0.36 * 1 um * 10 fF / (1.6 fF/um * (1 + 2))) = sqrt(0.75) um
    assert sizing.second_stage_width(1.0, 2.0, 0.36, 1.0, 1.6, 10.0) == pytest.approx(math.sqrt(0.75))


def test_nor2_width_by_hand():
    # sqrt(0.64 * 1 um * 10 fF / (1.6 fF/um * (1 + 2 / 0.5))) = sqrt(0.8) um
    assert sizing.second_stage_width(1.0, 2.0, 0.64, 0.5, 1.6, 10.0) == pytest.approx(math.sqrt(0.8))


def test_start_widths_by_hand():
    start = sizing.start_widths(TOPOLOGY, 1.0, FIGURES, ROWS)
    assert start.second_nmos == 0.87  # sqrt(0.75) = 0.866 up to the hundredth
    assert start.second_pmos == 1.7  # r times 0.87 is 1.74, held to one finger
    assert start.first_pmos == pytest.approx(0.72)  # r k_4 W


def test_start_widths_of_b_by_hand():
    figures = {"r": 2.0, "k2_n": 0.64, "k2_p": 0.5, "cg": 1.6}
    start = sizing.start_widths(sizing.TOPOLOGIES["chox_and4b"], 0.5, figures, ROWS)
    assert start.second_nmos == 0.64  # sqrt(0.4) = 0.632 up to the hundredth
    assert start.second_pmos == 2.56  # r / k_2 = 4 times 0.64, two fingers of the 1.7 um row
    assert start.first_pmos == pytest.approx(0.64)  # r k_2 W
    assert sizing.start_widths(sizing.TOPOLOGIES["chox_and4b"], 1.0, figures, ROWS).second_pmos == 3.4


def test_start_widths_stay_inside_their_rows():
    narrow = sizing.start_widths(TOPOLOGY, 0.42, FIGURES, ROWS)
    assert narrow.first_pmos == 0.42  # r k_4 W is 0.30
    assert sizing.start_widths(TOPOLOGY, 0.5, FIGURES, {"nmos": 1.3, "pmos": 1.0}).second_pmos == 1.0


@pytest.mark.parametrize("role, width, fails", [
    ("nand4_nmos", 1.30, False), ("nand4_nmos", 1.31, True),
    ("inv_pmos", 1.70, False), ("inv_pmos", 1.71, True),
    ("nand4_pmos", 0.42, False), ("nand4_pmos", 0.41, True), ("nand4_nmos", 0.41, True),
])
def test_bounds_just_inside_and_just_past(role, width, fails):
    widths = {"nand4_nmos": 1.0, "nand4_pmos": 0.9, "inv_nmos": 0.8, "inv_pmos": 1.7}
    widths[role] = width
    problems = sizing.out_of_bounds(TOPOLOGY, Sizing(*widths.values()), ROWS)
    assert bool(problems) == fails
    if fails:
        assert role in problems[0]


def test_finger_counts_follow_the_rows():
    counts = sizing.finger_counts(TOPOLOGY, Sizing(1.3, 1.71, 0.8, 1.7), ROWS)
    assert counts == {"nand4_nmos": 1, "nand4_pmos": 2, "inv_nmos": 1, "inv_pmos": 1}


@pytest.mark.parametrize("width, problem", [
    (3.4, None), (3.41, "nor2_pmos 3.41 um takes 3 fingers of the 1.7 um row, not 2"),
    (1.71, None), (1.7, "nor2_pmos 1.70 um takes 1 fingers of the 1.7 um row, not 2"),
])
def test_nor2_pmos_takes_exactly_two_fingers(width, problem):
    topology = sizing.TOPOLOGIES["chox_and4b"]
    problems = sizing.out_of_bounds(topology, Sizing(1.0, 1.0, 0.8, width), ROWS)
    assert problems == ([problem] if problem else [])


def test_standin_splits_fingers_as_the_layout(nand2):
    schematic, extracted = nand2
    topology = sizing.Topology("chox_and4a", "nand4", "inv", ("nand",), "k4_n", fingers=(("inv_pmos", 2),))
    roles = sizing.device_roles(topology, schematic)
    lines = sizing.standin_subckt(schematic, sizing.layout_load(schematic, extracted), roles, topology)
    fingers = [line for line in lines if line.startswith("XMPX")]
    assert [line.split()[0] for line in fingers] == ["XMPX_f0", "XMPX_f1"]
    assert " w={inv_pmos/2} " in fingers[0] and " ad={0.25*inv_pmos/2} " in fingers[0]


# LIMITS

def test_limits_come_from_both_locked_files():
    found = {(limit.row, limit.supply, limit.corner): limit for limit in limits()}
    for supply, path in spice.LIMITS.items():
        with open(path, "rb") as handle:
            specs = {spec["name"]: spec for spec in tomllib.load(handle)["spec"]}
        for row in sizing.ROWS:
            for corner in specs[row]["corners"]:
                limit = found[row, supply, corner]
                assert (limit.low, limit.high) == (specs[row].get("min"), specs[row].get("max"))
    assert found["and4a_delay", "5v0", "ss"].high == 0.45
    assert found["and4a_edge_balance", "3v3", "tt"].low == 0.8


def test_limits_without_file_fail(tmp_path):
    with pytest.raises(SizingError, match="nokit.limits.toml: file not found"):
        sizing.read_limits({"3v3": tmp_path / "nokit.limits.toml"})


def test_limits_without_row_fail():
    with pytest.raises(SizingError, match="no spec and4a_delay"):
        sizing.read_limits({"3v3": SIGNOFF_CASES / "corner_without_vdd.limits.toml"})


def test_limits_row_without_bound_fails(tmp_path):
    path = tmp_path / "nokit.limits.toml"
    path.write_text('[[spec]]\nname = "and4a_delay"\nfigure = "and4a.tpd_ns"\ncorners = ["ss"]\n')
    with pytest.raises(SizingError, match="neither min nor max"):
        sizing.read_limits({"3v3": path}, rows=("and4a_delay",))


def test_limits_row_of_unmeasured_figure_fails(tmp_path):
    path = tmp_path / "nokit.limits.toml"
    path.write_text('[[spec]]\nname = "and4a_delay"\nfigure = "and4a.sleep_pa"\nmax = 1\ncorners = ["ss"]\n')
    with pytest.raises(SizingError, match="does not measure"):
        sizing.read_limits({"3v3": path}, rows=("and4a_delay",))


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "nokit.limits.toml"
    path.write_text("[[spec]\n")
    with pytest.raises(SizingError, match="nokit.limits.toml"):
        sizing.read_limits({"3v3": path})


@pytest.mark.parametrize("value, missed", [(0.576, False), (0.5761, True), (0.5, False)])
def test_max_with_margin_just_past(value, missed):
    limit = Limit("and4a_delay", "3v3", "ss", "tpd_ns", high=0.6, unit="ns")
    problem = limit.miss(value, 0.04)
    assert bool(problem) == missed
    if missed:
        assert "and4a_delay at ss 3v3" in problem and "0.576" in problem


@pytest.mark.parametrize("value, missed", [(0.832, False), (0.8319, True), (1.2, False), (1.2001, True)])
def test_window_with_margin_just_past_both_ends(value, missed):
    limit = Limit("and4a_edge_balance", "3v3", "tt", "rise_fall_ratio", low=0.8, high=1.25)
    assert bool(limit.miss(value, 0.04)) == missed


# LAYOUT LOAD

@pytest.fixture(scope="module")
def nand2():
    return read_cdl(CASES / "nand2.cdl")["chox_and4a"], read_netlist(CASES / "nand2.spice", "chox_and4a")


def test_layout_load_per_um_by_hand(nand2):
    load = sizing.layout_load(*nand2)
    expected = {
        "XMNA": (0.25, 0.30, 1.5, 1.6),  # drain and source swapped in the extraction
        "XMNB": (0.40, 0.25, 2.0, 1.5),
        "XMPA": (0.25, 0.40, 1.5, 2.5),
        "XMNX": (0.30, 0.40, 3.0, 4.0),
        "XMPX": (0.25, 0.25, 2.2 / 1.2, 2.0 / 1.2),  # two fingers, one of them turned
    }
    for name, values in expected.items():
        assert load.junctions[name] == pytest.approx(values), name
    assert [capacitor.value for capacitor in load.capacitors] == [1e-16, 5e-16, 2.5e-16]


def rewritten(tmp_path, old, new):
    text = (CASES / "nand2.spice").read_text()
    assert old in text
    path = tmp_path / "nand2.spice"
    path.write_text(text.replace(old, new))
    return read_netlist(path, "chox_and4a")


def test_layout_load_without_a_device_fails(tmp_path, nand2):
    extracted = rewritten(tmp_path, "X3 X nand VGND", "* X3 X nand VGND")
    with pytest.raises(SizingError, match="no extracted device matches XMNX"):
        sizing.layout_load(nand2[0], extracted)


def test_layout_load_with_an_extra_device_fails(tmp_path, nand2):
    extracted = rewritten(tmp_path, "Cw0 A B", "X9 B C VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\nCw0 A B")
    with pytest.raises(SizingError, match="X9 match no schematic device"):
        sizing.layout_load(nand2[0], extracted)


def test_layout_load_with_another_width_fails(tmp_path, nand2):
    extracted = rewritten(tmp_path, "ps=1.5 w=1 l=0.5\nX1", "ps=1.5 w=1.02 l=0.5\nX1")
    with pytest.raises(SizingError, match="XMNA is 1.02 um wide"):
        sizing.layout_load(nand2[0], extracted)


def test_layout_load_without_geometry_fails(tmp_path, nand2):
    extracted = rewritten(tmp_path, "ad=0.18 pd=1.8 as=0.24 ps=2.4 ", "")
    with pytest.raises(SizingError, match="X3 lacks ad, as, pd or ps"):
        sizing.layout_load(nand2[0], extracted)


def test_layout_load_with_capacitor_on_unknown_net_fails(tmp_path, nand2):
    extracted = rewritten(tmp_path, "Cw2 X VGND", "Cw2 X s9")
    with pytest.raises(SizingError, match="Cw2 is on s9"):
        sizing.layout_load(nand2[0], extracted)


def test_standin_scales_junctions_with_the_role_width(nand2):
    schematic, extracted = nand2
    lines = sizing.standin_subckt(schematic, sizing.layout_load(schematic, extracted), sizing.device_roles(TOPOLOGY, schematic), TOPOLOGY)
    assert lines[0] == ".subckt chox_and4a A B C D X VPWR VGND"
    assert ("XMNA s1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w={nand4_nmos} l=0.5 ad={0.25*nand4_nmos}"
            " as={0.3*nand4_nmos} pd={1.5*nand4_nmos} ps={1.6*nand4_nmos}") in lines
    assert "Cw1 nand VGND 5e-16" in lines
    assert lines[-1] == ".ends"


def test_roles_by_hand(nand2):
    schematic = nand2[0]
    assert sizing.device_roles(TOPOLOGY, schematic) == {
        "XMNA": "nand4_nmos", "XMNB": "nand4_nmos", "XMPA": "nand4_pmos", "XMNX": "inv_nmos", "XMPX": "inv_pmos"}


def test_roles_of_committed_cell_cover_every_device():
    schematic = read_cdl(SCHEMATIC)["chox_and4a"]
    roles = sizing.device_roles(TOPOLOGY, schematic)
    assert sorted(roles) == sorted(device.name for device in schematic.devices)


def test_roles_of_b_cover_every_device():
    topology = sizing.TOPOLOGIES["chox_and4b"]
    schematic = read_cdl(ROOT / "cells" / "chox_and4b.cdl")["chox_and4b"]
    roles = sizing.device_roles(topology, schematic)
    assert roles["XMNB"] == "nand2_nmos" and roles["XMPD"] == "nand2_pmos"
    assert roles["XMNX1"] == "nor2_nmos" and roles["XMPX2"] == "nor2_pmos"


def test_device_of_another_model_fails(tmp_path):
    path = tmp_path / "nokit.cdl"
    path.write_text((CASES / "nand2.cdl").read_text().replace(
        "XMNX X nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5", "XMNX X nand VGND VGND nokit_nfet"))
    with pytest.raises(SizingError, match="XMNX is a nokit_nfet"):
        sizing.device_roles(TOPOLOGY, read_cdl(path)["chox_and4a"])


def test_device_with_gate_on_stack_node_fails(tmp_path):
    path = tmp_path / "nokit.cdl"
    path.write_text((CASES / "nand2.cdl").read_text().replace("XMNX X nand VGND", "XMNX X s1 VGND"))
    with pytest.raises(SizingError, match="XMNX has its gate on s1"):
        sizing.device_roles(TOPOLOGY, read_cdl(path)["chox_and4a"])


def test_cell_without_inverter_pmos_fails(tmp_path):
    path = tmp_path / "nokit.cdl"
    path.write_text((CASES / "nand2.cdl").read_text().replace("XMPX X nand VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.20 l=0.5\n", ""))
    with pytest.raises(SizingError, match="not every role"):
        sizing.device_roles(TOPOLOGY, read_cdl(path)["chox_and4a"])


# DECKS

def test_evaluate_deck_steps_through_each_sizing(nand2):
    schematic, extracted = nand2
    lines = sizing.standin_subckt(schematic, sizing.layout_load(schematic, extracted), sizing.device_roles(TOPOLOGY, schematic), TOPOLOGY)
    corner = spice.find_corner("3v3", "ss")
    deck = sizing.evaluate_deck(corner, TOPOLOGY, lines, [Sizing(1.0, 0.9, 0.8, 1.7), Sizing(1.1, 1.0, 0.85, 1.7)], "case")
    text = deck.splitlines()
    assert text[0] == "case at ss, 3 V, 125 C"
    assert ".param nand4_nmos=1.00 nand4_pmos=0.90 inv_nmos=0.80 inv_pmos=1.70" in text
    assert "Va in_a 0 PWL(0 0 1n 0 1.5n 3 6n 3 6.5n 0)" in text
    assert "Xa in_a vpwr vpwr vpwr x_a vpwr 0 chox_and4a" in text
    assert "Xd vpwr vpwr vpwr in_d x_d vpwr 0 chox_and4a" in text
    assert "Cload_d x_d 0 10f" in text
    # Both sizings are set before their own transient, and the second one last.
    assert [line for line in text if line.startswith("alterparam nand4_nmos")] == [
        "alterparam nand4_nmos = 1.00", "alterparam nand4_nmos = 1.10"]
    assert text.count("tran 20p 11n 0 2p") == 2 and text.count("tran 30p 11n 0 2p") == 2
    assert "meas tran fall_a trig v(in_a) val=1.5 fall=1 targ v(x_a) val=1.5 fall=1" in text
    assert "meas tran charge_d integ i(vd) from=0 to=5.9n" in text
    assert 'echo "c1_rise_b = $&rise_b"' in text


def test_evaluate_deck_of_extracted_cell_sets_no_widths():
    corner = spice.find_corner("3v3", "tt")
    deck = sizing.evaluate_deck(corner, TOPOLOGY, ['.include "cell.spice"'], [None], "extracted")
    assert "alterparam" not in deck and ".param" not in deck
    assert deck.count("tran 20p 11n 0 2p") == 1


def test_balance_deck_updates_the_nand4_pmos(nand2):
    schematic, extracted = nand2
    lines = sizing.standin_subckt(schematic, sizing.layout_load(schematic, extracted), sizing.device_roles(TOPOLOGY, schematic), TOPOLOGY)
    corner = spice.find_corner("3v3", "ss")
    starts = [Start(1.0, 0.87, 1.7, 0.72), Start(1.1, 0.91, 1.7, 0.79)]
    text = sizing.balance_deck(corner, TOPOLOGY, lines, starts, ROWS).splitlines()
    assert "Xa in_a vpwr vpwr vpwr x_a vpwr 0 chox_and4a" in text
    assert "meas tran rise_a trig v(in_a) val=1.5 rise=1 targ v(x_a) val=1.5 rise=1" in text
    assert "let rise = vecmax(rises)" in text and "let fall = vecmax(falls)" in text
    assert [line for line in text if line.startswith("let pmos")] == ["let pmos = 0.72", "let pmos = 0.79"]
    assert text.count(f"while round < {sizing.ROUNDS}") == 2
    assert "alterparam nand4_pmos = $&const.pmos" in text
    assert "alterparam inv_nmos = 0.91" in text
    assert f"if abs(fall / rise - 1) le {sizing.BALANCE_TOLERANCE:g}" in text
    assert "let next = const.pmos * fall / rise" in text
    assert "let next = const.pmos * exp(-error / slope)" in text
    assert "if const.pmos > 1.7" in text and "let const.pmos = 1.7" in text
    assert "if const.pmos < 0.42" in text
    assert 'echo "b1_pmos_$&const.round = $&const.pmos"' in text


# READING RUNS

def evaluation_figures(number=0, end=11.0, charge=-1.2e-14, **changes):
    values = {}
    for pin in "abcd":
        values[f"c{number}_rise_{pin}"] = 5e-10
        values[f"c{number}_fall_{pin}"] = 4e-10
        values[f"c{number}_charge_{pin}"] = charge
    values[f"c{number}_end_ns"] = end
    values.update(changes)
    return spice.Figures(values, "deck")


def test_evaluation_by_hand():
    result = sizing.evaluation(evaluation_figures(c0_fall_a=6e-10, c0_charge_c=-1.5e-14, c0_rise_d=3e-10), 0, 3.0)
    assert result.tpd_ns == pytest.approx(0.6)
    assert result.cin_ff == pytest.approx(5.0)  # 15 fC over 3 V
    assert result.rise_fall_ratio == pytest.approx(0.75)  # D: 0.3 ns rise over 0.4 ns fall


def test_evaluation_of_short_transient_fails():
    with pytest.raises(SizingError, match="stopped at 5.5 ns"):
        sizing.evaluation(evaluation_figures(end=5.5), 0, 3.0)


def test_evaluation_with_missing_figure_fails():
    figures = evaluation_figures()
    del figures["c0_fall_b"]
    with pytest.raises(spice.SpiceError, match="c0_fall_b not printed"):
        sizing.evaluation(figures, 0, 3.0)


def test_evaluation_with_reversed_charge_fails():
    with pytest.raises(SizingError, match="no charge"):
        sizing.evaluation(evaluation_figures(charge=1e-14), 0, 3.0)


def test_evaluation_with_negative_delay_fails():
    with pytest.raises(SizingError, match="B rise delay"):
        sizing.evaluation(evaluation_figures(c0_rise_b=-1e-12), 0, 3.0)


def test_worst_arc_in_either_order():
    delays = arcs(0.3)
    delays["A", "rise"], delays["D", "fall"] = 0.5, 0.4
    assert sizing.worst_arc(delays) == (("A", "rise"), 0.5)
    delays["A", "rise"], delays["D", "fall"] = 0.4, 0.5
    assert sizing.worst_arc(delays) == (("D", "fall"), 0.5)


def test_worst_arc_with_missing_arc_fails():
    delays = arcs(0.3)
    del delays["C", "fall"]
    with pytest.raises(SizingError, match="C fall"):
        sizing.worst_arc(delays)


# BALANCE ROUNDS

def history_figures(rounds, end=11.0, start=0):
    values = {}
    for number, (width, rise, fall) in enumerate(rounds):
        values.update({f"b{start}_pmos_{number}": width, f"b{start}_rise_{number}": rise,
                       f"b{start}_fall_{number}": fall, f"b{start}_end_ns_{number}": end})
    return spice.Figures(values, "deck")


def test_balance_history_reads_every_round():
    rounds = [(0.8, 5.6e-10, 6.3e-10), (0.9, 5.7e-10, 5.8e-10)]
    assert sizing.balance_history(history_figures(rounds), 0) == rounds


def test_balance_history_without_rounds_fails():
    with pytest.raises(SizingError, match="no balance round printed"):
        sizing.balance_history(spice.Figures({}, "deck"), 0)


def test_balance_history_of_short_transient_fails():
    with pytest.raises(SizingError, match="stopped at 2e-05 ns"):
        sizing.balance_history(history_figures([(0.8, 5e-10, 5e-10)], end=2e-5), 0)


def converging(last_ratio, rounds=sizing.ROUNDS):
    # fall over rise falls by a third each round and ends at last_ratio
    history = [(0.8 + 0.02 * number, 5e-10, 5e-10 * (1 + (last_ratio - 1) * 3 ** (rounds - 1 - number)))
               for number in range(rounds)]
    return history


def test_balance_converging_in_the_last_round_passes():
    outcome = sizing.balance_outcome(TOPOLOGY, Start(1.0, 0.8, 1.7, 0.72), converging(1.0099), ROWS)
    assert outcome.bound is None
    assert outcome.rounds == sizing.ROUNDS
    assert outcome.first_pmos == pytest.approx(0.8 + 0.02 * (sizing.ROUNDS - 1))


def test_balance_just_past_tolerance_after_the_last_round_fails():
    with pytest.raises(SizingError, match=f"did not converge in {sizing.ROUNDS} rounds: rise over fall 0.99"):
        sizing.balance_outcome(TOPOLOGY, Start(1.0, 0.8, 1.7, 0.72), converging(1.0101), ROWS)


def test_balance_that_stops_early_unbalanced_fails():
    with pytest.raises(SizingError, match="printed 3 of 8 rounds"):
        sizing.balance_outcome(TOPOLOGY, Start(1.0, 0.8, 1.7, 0.72), converging(1.05, rounds=3), ROWS)


def test_balance_held_at_the_row_edge_is_out_of_bounds():
    outcome = sizing.balance_outcome(TOPOLOGY, Start(1.0, 0.8, 1.7, 0.72), [(1.7, 5e-10, 6e-10), (1.7, 5e-10, 6e-10)], ROWS)
    assert outcome.bound == "nand4_pmos over 1.7 um, its bound"


def test_balance_held_at_the_minimum_is_out_of_bounds():
    outcome = sizing.balance_outcome(TOPOLOGY, Start(0.42, 0.8, 1.7, 0.42), [(0.42, 6e-10, 5e-10), (0.42, 6e-10, 5e-10)], ROWS)
    assert "under 0.42" in outcome.bound


def test_balanced_sizing_rounds_the_pmos():
    assert balanced(pmos=0.9149).sizing() == Sizing(1.0, 0.91, 0.8, 1.7)


# CHOICE

def test_candidate_just_past_delay_limit_fails_naming_it():
    at = evaluations_at(tpd=0.5761)
    problems = sizing.candidate_problems(TOPOLOGY, balanced(), at, limits(), ROWS)
    assert [row for row, _ in problems] == ["and4a_delay", "and4a_delay"]  # tt and ss of 3.3 V
    assert "0.5761 ns over 0.576 ns" in problems[0][1]
    assert sizing.candidate_problems(TOPOLOGY, balanced(), evaluations_at(tpd=0.576), limits(), ROWS) == []
    problems = sizing.candidate_problems(TOPOLOGY, balanced(), evaluations_at(tpd=0.5, tpd_5v0=0.4321), limits(), ROWS)
    assert [text.split(":")[0] for _, text in problems] == ["and4a_delay at tt 5v0", "and4a_delay at ss 5v0"]


def test_candidate_just_past_balance_limit_fails_naming_it():
    problems = sizing.candidate_problems(TOPOLOGY, balanced(), evaluations_at(ratio=1.2001), limits(), ROWS)
    assert [text.split(":")[0] for _, text in problems] == ["and4a_edge_balance at tt 3v3"]
    assert sizing.candidate_problems(TOPOLOGY, balanced(), evaluations_at(ratio=1.2), limits(), ROWS) == []


def test_candidate_just_past_capacitance_limit_fails_naming_it():
    problems = sizing.candidate_problems(TOPOLOGY, balanced(), evaluations_at(cin=4.8001), limits(), ROWS)
    assert {row for row, _ in problems} == {"and4a_input_capacitance"}


def test_candidate_out_of_bounds_fails_first():
    problems = sizing.candidate_problems(TOPOLOGY, balanced(bound="nand4_pmos over one finger"), evaluations_at(), limits(), ROWS)
    assert problems == [("bounds", "nand4_pmos over one finger")]


def test_narrowest_skips_early_misses_and_stops_at_the_first_pass():
    asked = []
    candidates = [(0.9, [("and4a_delay", "slow")]), (0.95, []), (0.96, []), (0.97, [])]
    table = {1: [("and4a_delay", "slow at 5 V")], 2: [], 3: []}

    def problems_of(index):
        asked.append(index)
        return table[index]

    assert sizing.narrowest(candidates, problems_of) == 2
    assert asked == [1, 2]


def test_narrowest_within_its_evaluations_passes():
    candidates = [(0.9 + 0.01 * step, []) for step in range(5)]
    assert sizing.narrowest(candidates, lambda index: [] if index == 3 else [("x", "miss")], evaluations=4) == 3


def test_narrowest_one_evaluation_short_fails():
    candidates = [(0.9 + 0.01 * step, []) for step in range(5)]
    with pytest.raises(SizingError, match="in 3 evaluations"):
        sizing.narrowest(candidates, lambda index: [] if index == 3 else [("x", "miss")], evaluations=3)


def test_no_sizing_names_the_limit_of_the_nearest():
    candidates = [(1.0, [("and4a_delay", "and4a_delay at ss 3v3: 0.5761 ns over 0.576 ns")]),
                  (1.1, [("and4a_input_capacitance", "cin over"), ("and4a_delay", "slow")])]
    with pytest.raises(SizingError, match=r"the nearest, 1.00 um, misses and4a_delay at ss 3v3: 0.5761"):
        sizing.narrowest(candidates, lambda index: pytest.fail("nothing to evaluate"))


def test_nearest_prefers_fewer_misses_in_either_order():
    one = (1.0, [("a", "one")])
    two = (1.1, [("a", "two"), ("b", "three")])
    assert "1.00 um" in sizing.nearest_miss([one, two])
    assert "1.00 um" in sizing.nearest_miss([(0.9, two[1]), one])
    assert "1.10 um" in sizing.nearest_miss([(1.0, [("a", "x")]), (1.1, [("a", "y")])])


def test_narrowest_refuses_unsorted_or_empty_candidates():
    with pytest.raises(SizingError, match="ascending"):
        sizing.narrowest([(1.0, []), (0.9, [])], lambda index: [])
    with pytest.raises(SizingError, match="no candidates"):
        sizing.narrowest([], lambda index: [])


def test_bracket_and_fine_widths_by_hand():
    coarse = [(0.9, [("and4a_delay", "slow")]), (1.0, [("and4a_input_capacitance", "cin")]), (1.1, [])]
    assert sizing.bracket(coarse) == 1
    assert sizing.fine_widths((0.9, 1.0, 1.1), 1) == [0.91, 0.92, 0.93, 0.94, 0.95, 0.96, 0.97, 0.98, 0.99]
    assert sizing.fine_widths((0.9, 1.0), 0) == []
    assert sizing.bracket([(0.9, [("bounds", "over")]), (1.0, [("and4a_delay", "slow")])]) is None


class FakeStudy:
    topology = TOPOLOGY
    corners = {("3v3", "ss"): None}
    limits = []
    rows = ROWS

    def __init__(self, fast_from):
        self.fast_from = fast_from
        self.evaluated = []

    def balance_pass(self, widths, figures, tag):
        return [(balanced(width), [] if width >= self.fast_from else [("and4a_delay", f"slow at {width:.2f}")])
                for width in widths]

    def evaluate(self, key, sizings, tag, pool):
        self.evaluated.append(sizings[0].first_nmos)
        return pool.submit(lambda: [Evaluation(arcs(0.3), 4.0)])


def test_search_takes_the_narrowest_hundredth_of_the_bracket():
    fake = FakeStudy(fast_from=0.955)
    with ThreadPoolExecutor(max_workers=1) as pool:
        chosen, _, candidates, evaluations = sizing.Study.search(fake, FIGURES, pool)
    assert chosen.start.first_nmos == 0.96
    assert (candidates, evaluations) == (len(sizing.COARSE_UM) + 9, 1)
    assert fake.evaluated == [0.96]


def test_search_with_no_fast_width_fails_naming_the_delay():
    fake = FakeStudy(fast_from=9.0)
    with ThreadPoolExecutor(max_workers=1) as pool:
        with pytest.raises(SizingError, match="no nand4_nmos width up to 1.30 um meets the delay limits; "
                                              "the nearest, 1.30 um, misses slow at 1.30"):
            sizing.Study.search(fake, FIGURES, pool)


# RUNS

STARTS = [Start(1.0, 0.87, 1.7, 0.72), Start(1.1, 0.91, 1.7, 0.79)]
SIZING = Sizing(1.0, 0.86, 0.87, 1.7)


@pytest.fixture()
def case_study(tmp_path):
    return sizing.Study("chox_and4a", CASES / "nand2.cdl", CASES / "nand2.spice", runs=tmp_path)


def standin_spice(monkeypatch, figures):
    calls = []

    def run(run_dir, deck, wanted=()):
        calls.append((run_dir, deck))
        return figures

    monkeypatch.setattr(spice, "run", run)
    return calls


def edited(figures, changes):
    for name, value in changes.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    return figures


def balance_figures(**changes):
    # Start 0 balances in its second round, start 1 in its first
    first = history_figures([(0.72, 5e-10, 6e-10), (0.864, 5.5e-10, 5.52e-10)])
    second = history_figures([(0.79, 4e-10, 4.02e-10)], start=1)
    return edited(spice.Figures({**first, **second}, "deck"), changes)


def test_balance_runs_its_deck_in_its_folder(case_study, monkeypatch, tmp_path):
    calls = standin_spice(monkeypatch, balance_figures())
    outcomes = case_study.balance(STARTS, "coarse")
    [(run_dir, deck)] = calls
    assert run_dir == tmp_path / "sizing_chox_and4a" / "balance_coarse"
    lines = deck.splitlines()
    assert lines[0] == "chox_and4a balance of input A at ss, 3 V, 125 C"
    assert ".control" in lines and lines[-1] == ".end"
    assert [outcome.rounds for outcome in outcomes] == [2, 1]
    assert [outcome.sizing() for outcome in outcomes] == [SIZING, Sizing(1.1, 0.79, 0.91, 1.7)]
    assert (outcomes[0].rise_ns, outcomes[0].fall_ns) == pytest.approx((0.55, 0.552))
    assert outcomes[0].bound is None and outcomes[1].bound is None


@pytest.mark.parametrize("changes, error, message", [
    ({"b0_fall_1": None}, spice.SpiceError, "figure b0_fall_1 not printed"),
    ({"b1_rise_0": None}, SizingError, "no balance round printed for start 1"),
    ({"b0_end_ns_1": 3.0}, SizingError, "b0_end_ns_1 stopped at 3 ns"),
    ({"b1_fall_0": -4e-10}, SizingError, "are not positive"),
])
def test_balance_with_a_bad_figure_fails(case_study, monkeypatch, changes, error, message):
    standin_spice(monkeypatch, balance_figures(**changes))
    with pytest.raises(error, match=message):
        case_study.balance(STARTS, "coarse")


def test_evaluate_runs_its_deck_in_its_folder(case_study, monkeypatch, tmp_path):
    calls = standin_spice(monkeypatch, evaluation_figures(c0_fall_a=6e-10))
    with ThreadPoolExecutor(max_workers=1) as pool:
        [result] = case_study.evaluate(("3v3", "ss"), [SIZING], "1p00", pool).result()
    [(run_dir, deck)] = calls
    assert run_dir == tmp_path / "sizing_chox_and4a" / "1p00_3v3_ss"
    lines = deck.splitlines()
    assert lines[0] == "chox_and4a sizings at ss, 3 V, 125 C"
    assert "alterparam nand4_pmos = 0.86" in lines and lines[-1] == ".end"
    assert result.tpd_ns == pytest.approx(0.6)
    assert result.rise_fall_ratio == pytest.approx(1.25)
    assert result.cin_ff == pytest.approx(4.0)  # 12 fC over 3 V


def test_evaluate_of_the_extraction_includes_it(case_study, monkeypatch, tmp_path):
    calls = standin_spice(monkeypatch, evaluation_figures())
    with ThreadPoolExecutor(max_workers=1) as pool:
        [result] = case_study.evaluate(("5v0", "tt"), [None], "extracted", pool).result()
    [(run_dir, deck)] = calls
    assert run_dir == tmp_path / "sizing_chox_and4a" / "extracted_5v0_tt"
    lines = deck.splitlines()
    assert lines[0] == "chox_and4a extracted at tt, 5 V, 25 C"
    assert f'.include "{(CASES / "nand2.spice").resolve()}"' in lines
    assert result.cin_ff == pytest.approx(2.4)  # 12 fC over 5 V


@pytest.mark.parametrize("changes, error, message", [
    ({"c0_charge_c": None}, spice.SpiceError, "figure c0_charge_c not printed"),
    ({"c0_rise_b": -1e-10}, SizingError, "B rise delay -0.1 ns is not positive"),
    ({"c0_end_ns": 6.0}, SizingError, "c0_end_ns stopped at 6 ns"),
    ({"c0_charge_a": 1e-14}, SizingError, "draws no charge"),
])
def test_evaluate_with_a_bad_figure_fails(case_study, monkeypatch, changes, error, message):
    standin_spice(monkeypatch, edited(evaluation_figures(), changes))
    with ThreadPoolExecutor(max_workers=1) as pool:
        future = case_study.evaluate(("3v3", "ss"), [SIZING], "1p00", pool)
        with pytest.raises(error, match=message):
            future.result()


# REPORT

def test_report_lines_by_hand():
    limit = Limit("and4a_delay", "3v3", "ss", "tpd_ns", high=0.6, unit="ns")
    fake = SimpleNamespace(topology=TOPOLOGY, limits=[limit], rows=ROWS, pitch=12, corners={("3v3", "ss"): None})
    figures = {"idsat_n_ua_per_um": 300.0, "idsat_p_ua_per_um": 150.0, "r": 2.0, "cg_n_ff_per_um": 1.9,
               "cg_p_ff_per_um": 1.5, "cg": 1.6, "k2_n": 0.64, "k4_n": 0.36, "k2_p": 0.5}
    evaluation = Evaluation(arcs(0.5), 4.2)
    lines = sizing.report_lines(fake, figures, figures, balanced(0.97, 0.9149, 0.57, 0.572), {("3v3", "ss"): evaluation},
                                {("3v3", "ss"): Evaluation(arcs(0.51), 4.3)}, 19, 1)
    text = dict(line.split(" = ") for line in lines)
    assert text["mobility.r_3v3"] == "2"
    assert text["stack.k4_n_5v0"] == "0.36"
    assert text["limit.and4a_delay.3v3_ss.max"] == "0.576"
    assert text["chox_and4a.nand4_pmos_w_um"] == "0.91"
    assert text["chox_and4a.inv_pmos_fingers"] == "1"
    assert text["chox_and4a.pitch_tracks"] == "12"
    assert text["arc.3v3_ss.a_fall.predicted_ns"] == "0.5"
    assert text["arc.3v3_ss.a_fall.extracted_ns"] == "0.51"
    assert text["figure.3v3_ss.cin_ff.extracted"] == "4.3"
    assert text["sizing.balance_rise_over_fall"] == f"{0.57 / 0.572:.6g}"
    assert read_study_text(lines)["sizing.evaluations"] == 1


def read_study_text(lines):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines)}


# DERIVED CELLS

def test_derived_widths_by_hand():
    a = ROOT / "cells" / "chox_and4a.cdl"
    widths = dict(zip(TOPOLOGY.roles, (0.97, 0.92, 0.82, 1.7)))
    assert sizing.committed_widths(TOPOLOGY, read_cdl(a)["chox_and4a"]) == widths
    assert sizing.derived_sizing(sizing.TOPOLOGIES["chox_and4c"], a) == Sizing(0.97, 0.97, 0.82, 0.82)
    assert sizing.derived_sizing(sizing.TOPOLOGIES["chox_and4d"], a) == Sizing(0.97, 0.92, 0.82, 1.7)


def test_role_of_two_widths_fails(tmp_path):
    path = tmp_path / "chox_and4a.cdl"
    path.write_text((ROOT / "cells" / "chox_and4a.cdl").read_text().replace(
        "XMNC s3 C s2 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.97", "XMNC s3 C s2 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.98"))
    with pytest.raises(SizingError, match="nand4_nmos devices differ in width"):
        sizing.derived_sizing(sizing.TOPOLOGIES["chox_and4c"], path)


@pytest.mark.parametrize("cell", sorted(cell for cell, topology in sizing.TOPOLOGIES.items()
                                        if topology.derived_from))
def test_derived_cells_print_the_rule_on_committed_widths(cell):
    topology = sizing.TOPOLOGIES[cell]
    study = read_study(ROOT / "build" / "study" / f"sizing_{cell}.txt")
    expected = sizing.derived_sizing(topology).widths(topology.roles)
    for role, width in expected.items():
        assert figure(study, f"{topology.cell}.{role}_w_um") == width, role


# BUILT STUDY

@pytest.fixture(scope="module", params=sorted(sizing.TOPOLOGIES))
def built(request):
    cell = request.param
    return sizing.TOPOLOGIES[cell], read_study(ROOT / "build" / "study" / f"sizing_{cell}.txt")


@pytest.fixture(scope="module", params=sorted(cell for cell, topology in sizing.TOPOLOGIES.items()
                                              if not topology.derived_from))
def searched(request):
    cell = request.param
    return sizing.TOPOLOGIES[cell], read_study(ROOT / "build" / "study" / f"sizing_{cell}.txt")


def test_fixed_point_committed_widths_equal_the_study(built):
    topology, study = built
    cell = topology.cell
    schematic = read_cdl(topology.schematic)[cell]
    roles = sizing.device_roles(topology, schematic)
    template = load_template()
    rows = {"nmos": template["lclayout"]["nmos_row_um"], "pmos": template["lclayout"]["pmos_row_um"]}
    for device in schematic.devices:
        role = roles[device.name]
        assert device.w == pytest.approx(figure(study, f"{cell}.{role}_w_um"), abs=0.02 + 1e-9), device.name
        assert device.l == sizing.LENGTH_UM
        row = rows["pmos" if role.endswith("pmos") else "nmos"]
        count = topology.finger_count(role)
        assert len(fingers(device.w, row)) == figure(study, f"{cell}.{role}_fingers") == count, device.name


def test_fixed_point_pitch_equals_template_and_lef(built):
    topology, study = built
    template = load_template()
    pitch = figure(study, f"{topology.cell}.pitch_tracks")
    assert pitch == template["pitch_tracks"][topology.cell]
    lef = ROOT / "lef" / f"{topology.cell}.lef"
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef.read_text(), re.MULTILINE)
    assert size is not None
    assert float(size[1]) == pytest.approx(pitch * template["track_pitch_um"])


def test_study_meets_every_limit_with_its_margin(searched):
    _, study = searched
    margin = figure(study, "sizing.margin")
    assert margin == sizing.MARGIN
    for limit in limits():
        stem = f"figure.{limit.supply}_{limit.corner}.{limit.figure}"
        assert limit.miss(figure(study, f"{stem}.predicted"), margin) is None, stem


def test_study_balances_the_worst_arc(searched):
    topology, study = searched
    assert abs(figure(study, "sizing.balance_rise_over_fall") - 1) <= sizing.BALANCE_TOLERANCE + 0.005
    assert figure(study, "sizing.rounds") <= sizing.ROUNDS
    stem = f"arc.{sizing.BALANCE[0]}_{sizing.BALANCE[1]}"
    delays = {(pin, edge): figure(study, f"{stem}.{pin.lower()}_{edge}.predicted_ns")
              for pin in INPUTS for edge in sizing.EDGES}
    assert sizing.worst_arc(delays)[0][0] in topology.balanced_pins


@pytest.mark.parametrize("key", [("3v3", "ss"), ("3v3", "tt"), ("5v0", "ss"), ("5v0", "tt")])
def test_predicted_delays_agree_with_the_extracted_cell(built, key):
    # At the fixed point the stand-in and the extraction differ in width by at
    # most 0.02 um, so every arc must agree to within 3 %.
    _, study = built
    stem = f"arc.{key[0]}_{key[1]}"
    for pin in INPUTS:
        for edge in sizing.EDGES:
            predicted = figure(study, f"{stem}.{pin.lower()}_{edge}.predicted_ns")
            extracted = figure(study, f"{stem}.{pin.lower()}_{edge}.extracted_ns")
            assert predicted == pytest.approx(extracted, rel=0.03), f"{stem} {pin} {edge}"


def test_study_of_the_extraction_agrees_with_the_bench(built, tmp_path):
    # The specification's bench on the same extraction is the second simulation
    # of the figures that the study reads as extracted.
    topology, study = built
    if not topology.extracted.is_file():
        pytest.fail(f"{topology.extracted} missing, run make study")
    corner = spice.find_corner("3v3", "ss")
    bench = ROOT / "benches" / f"{topology.cell.removeprefix('chox_')}.sp"
    title, *body = bench.read_text().splitlines()
    deck = "\n".join([spice.deck_header(title, corner), f'.include "{topology.extracted}"',
                      f".param vdd={corner.vdd:g}", *body])
    figures = spice.run(tmp_path / "bench_ss", deck, ["tpd_ns", "cin_ff", "rise_fall_ratio"])
    assert figure(study, "figure.3v3_ss.tpd_ns.extracted") == pytest.approx(figures["tpd_ns"], rel=0.005)
    assert figure(study, "figure.3v3_ss.cin_ff.extracted") == pytest.approx(figures["cin_ff"], rel=0.01)
    assert figure(study, "figure.3v3_ss.rise_fall_ratio.extracted") == pytest.approx(
        figures["rise_fall_ratio"], rel=0.005)


def test_balance_deck_of_b_takes_the_worst_of_a_and_b(nand2):
    schematic, extracted = nand2
    lines = sizing.standin_subckt(schematic, sizing.layout_load(schematic, extracted),
                                  sizing.device_roles(TOPOLOGY, schematic), TOPOLOGY)
    topology = sizing.TOPOLOGIES["chox_and4b"]
    text = sizing.balance_deck(spice.find_corner("3v3", "ss"), topology, lines, [Start(0.6, 0.65, 2.8, 0.8)],
                               ROWS).splitlines()
    assert "Xa in_a vpwr vpwr vpwr x_a vpwr 0 chox_and4b" in text
    assert "Xb vpwr in_b vpwr vpwr x_b vpwr 0 chox_and4b" in text
    assert "compose rises values $&rise_a $&rise_b" in text
    assert "compose falls values $&fall_a $&fall_b" in text
    assert "alterparam nand2_pmos = $&const.pmos" in text
    assert "if const.pmos > 1.7" in text
