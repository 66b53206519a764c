import re
import shutil
from pathlib import Path

import pytest

from choxstack import spice
from choxstack.cdl import spice_number
from choxstack.study import late_input, penfield
from choxstack.study.late_input import LateInputError, Simulated
from choxstack.study.penfield import NFET, PFET, PenfieldError, Size, Stage

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "late_input"
STUDY = ROOT / "build" / "study" / "late_input_ss.txt"
SS = spice.find_corner("3v3", "ss")
AND4A = "chox_and4a"
AND4D = "chox_and4d"


def build_file(path):
    if not path.is_file():
        pytest.fail(f"{path} missing, run python -m choxstack.study.late_input after signoff extract")
    return path


def read_report(text, source):
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        name, separator, value = line.partition(" = ")
        if not separator or name in figures:
            pytest.fail(f"{source}:{number}: line not understood: {line!r}")
        try:
            figures[name] = float(value)
        except ValueError:
            pytest.fail(f"{source}:{number}: line not understood: {line!r}")
    return figures


def figure(report, name):
    if name not in report:
        pytest.fail(f"report lacks {name}")
    return report[name]


@pytest.fixture(scope="module")
def case_cells():
    return late_input.load_cells(CASES)


# PENFIELD-RUBENSTEIN SUM

STAGES = [Stage("s1", 1e3, 1e-15), Stage("s2", 2e3, 2e-15), Stage("s3", 3e3, 3e-15), Stage("nand", 4e3, 10e-15)]


def test_late_input_on_top_counts_the_output_only():
    # (1k + 2k + 3k + 4k) * 10f
    terms = late_input.charged_terms(("A", "B", "C", "D"), STAGES)
    assert [term.node for term in terms] == ["nand"]
    assert terms[0].resistance == pytest.approx(10e3)
    assert sum(term.delay for term in terms) == pytest.approx(100e-12)


def test_late_input_on_vgnd_counts_every_node_above_it():
    # 1k * 1f + 3k * 2f + 6k * 3f + 10k * 10f = 1 + 6 + 18 + 100 ps
    terms = late_input.charged_terms(("D", "C", "B", "A"), STAGES)
    assert [term.node for term in terms] == ["s1", "s2", "s3", "nand"]
    assert [term.resistance for term in terms] == pytest.approx([1e3, 3e3, 6e3, 10e3])
    assert sum(term.delay for term in terms) == pytest.approx(125e-12)


def test_late_input_in_the_middle_counts_from_its_drain_up():
    # 3k * 2f + 6k * 3f + 10k * 10f
    terms = late_input.charged_terms(("A", "D", "B", "C"), STAGES)
    assert [term.node for term in terms] == ["s2", "s3", "nand"]
    assert sum(term.delay for term in terms) == pytest.approx(124e-12)


def test_stage_count_other_than_gate_count_fails():
    with pytest.raises(LateInputError, match="4 stack gates for 3 stages"):
        late_input.charged_terms(("A", "B", "C", "D"), STAGES[:3])


# RANKING

@pytest.mark.parametrize("values, expected", [
    ({AND4A: 300.0, AND4D: 400.0}, {AND4A: 2, AND4D: 1}),
    ({AND4A: 400.0, AND4D: 300.0}, {AND4A: 1, AND4D: 2}),
    ({AND4A: 300.0, AND4D: 300.0}, {AND4A: 1, AND4D: 1}),
    ({"x": 5.0, "y": 5.0, "z": 3.0}, {"x": 1, "y": 1, "z": 3}),
])
def test_ranks_slower_first(values, expected):
    assert late_input.ranks(values) == expected


# SMALL CASE

# Each NMOS side is 0.5 um2 and 2 um, 1 fF, and each PMOS side 0.25 um2 and
# 1 um, also 1 fF. A stack node holds 0.1 fF of wire, two junctions and two
# NMOS overlaps, 3.1 fF. The NAND4 output holds 0.5 fF of wire, five
# junctions, one NMOS and four PMOS overlaps and 5 fF of gates, 12 fF.
ROUND_FIGURES = penfield.DeviceFigures(
    points=((3.0, 3e-4), (1.5, 1.5e-4)),
    r_eq=10e3,
    junction={NFET: (1e-15, 0.25e-15), PFET: (2e-15, 0.5e-15)},  # per um2, per um
    overlap={Size(NFET, 1.24, 0.5): 0.5e-15, Size(PFET, 0.68, 0.5): 0.25e-15},
    gate={"XMNX": 2e-15, "XMPX": 3e-15},
)
AT_VGND = ((3.0, 3e-4), (1.5, 1.5e-4))  # 10 k
RAISED = ((3.0, 2.4e-4), (1.5, 1.2e-4))  # 12.5 k
ROUND_VOLTAGES = {
    AND4A: {"s1": 0.0, "s2": 0.0, "s3": 0.0, "nand": 3.0},
    AND4D: {"s1": 2.2, "s2": 2.25, "s3": 2.3, "nand": 3.0},
}


def round_simulated(cell, late, fall):
    voltages = ROUND_VOLTAGES[cell.name]
    sources = {}
    for index, link in enumerate(cell.identified.links):
        node = late_input.lower_node(cell, index)
        vsb = 0.0 if node == "VGND" else voltages[node]
        sources[link.name] = (vsb, AT_VGND if vsb < 1.0 else RAISED)
    return Simulated(late, fall, voltages, sources, AT_VGND)


def round_report(case_cells, timings):
    results = [
        late_input.cell_result(cell, ROUND_FIGURES, round_simulated(cell, *timings[cell.name]))
        for cell in case_cells
    ]
    return read_report(late_input.report_text(SS, results), "small case")


@pytest.fixture(scope="module")
def small(case_cells):
    return round_report(case_cells, {AND4A: (600e-12, 400e-12), AND4D: (700e-12, 500e-12)})


def test_small_case_by_hand(small):
    # A: 40k * 12f. D: 10k * 3.1f + 22.5k * 3.1f + 35k * 3.1f + 47.5k * 12f.
    assert figure(small, "chox_and4a.node.nand.r_ohm") == pytest.approx(40e3)
    assert figure(small, "chox_and4a.estimate_ps") == pytest.approx(480.0)
    assert figure(small, "chox_and4a.estimate_over_simulated") == pytest.approx(1.2)
    expected = {"s1": (10e3, 3.1), "s2": (22.5e3, 3.1), "s3": (35e3, 3.1), "nand": (47.5e3, 12.0)}
    for node, (resistance, capacitance) in expected.items():
        assert figure(small, f"chox_and4d.node.{node}.r_ohm") == pytest.approx(resistance)
        assert figure(small, f"chox_and4d.node.{node}.c_ff") == pytest.approx(capacitance)
    assert figure(small, "chox_and4d.estimate_ps") == pytest.approx(31 + 69.75 + 108.5 + 570)
    assert figure(small, "chox_and4d.XMNA.req_over_vsb0") == pytest.approx(1.25)
    assert figure(small, "wire_resistance_included") == 0


def test_small_case_counts_charged_nodes_only(small):
    assert sorted(name for name in small if name.startswith("chox_and4a.node.")
                  and name.endswith(".c_ff")) == ["chox_and4a.node.nand.c_ff"]
    assert len([name for name in small if name.startswith("chox_and4d.node.") and name.endswith(".c_ff")]) == 4


def test_small_case_capacitance_follows_each_stack_order(case_cells):
    for cell in case_cells:
        bottom = cell.identified.links[0].name
        assert bottom == f"XMN{cell.gates[0]}"
        parts = penfield.node_parts(cell.identified, ROUND_FIGURES, "s1")
        assert sorted(parts["junction"]) == sorted([bottom, cell.identified.links[1].name])


@pytest.mark.parametrize("timings, late, fall, estimate, matches", [
    ({AND4A: (600e-12, 400e-12), AND4D: (700e-12, 500e-12)}, (2, 1), (2, 1), (2, 1), 1),
    ({AND4A: (700e-12, 550e-12), AND4D: (600e-12, 500e-12)}, (1, 2), (1, 2), (2, 1), 0),
    ({AND4A: (600e-12, 500e-12), AND4D: (600e-12, 500e-12)}, (1, 1), (1, 1), (2, 1), 0),
    # equal once printed to six digits
    ({AND4A: (600.0000001e-12, 500e-12), AND4D: (600.0000002e-12, 500e-12)}, (1, 1), (1, 1), (2, 1), 0),
])
def test_small_case_ranks(case_cells, timings, late, fall, estimate, matches):
    report = round_report(case_cells, timings)
    for kind, expected in (("late_simulated", late), ("fall_simulated", fall), ("estimate", estimate)):
        assert (report[f"chox_and4a.rank.{kind}"], report[f"chox_and4d.rank.{kind}"]) == expected, kind
    assert report["ranking.estimate_matches_fall"] == matches


def test_write_report_replaces_the_file(tmp_path):
    target = late_input.write_report("a = 1\n", "ss", tmp_path)
    assert target == tmp_path / "late_input_ss.txt"
    late_input.write_report("a = 2\n", "ss", tmp_path)
    assert target.read_text() == "a = 2\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["late_input_ss.txt"]


# FIGURES

def good_figures(cells):
    values = {}
    for name in late_input.figure_names(cells):
        values[name] = 1e-4 if "_i_" in name else 5e-10
    for cell in cells:
        for node, voltage in ROUND_VOLTAGES[cell.name].items():
            values[f"op_{cell.name}_{node}"] = voltage
    for probe in late_input.probes(cells):
        values[f"{probe.tag}_vs"] = 0.0 if probe.node is None else ROUND_VOLTAGES[probe.cell][probe.node]
    return values


def test_figures_read_by_name(case_cells):
    simulated = late_input.read_simulation(spice.Figures(good_figures(case_cells), "deck"), case_cells, 3.0)
    assert simulated[AND4D].voltages["s3"] == 2.3
    vsb, points = simulated[AND4D].sources["XMNA"]
    assert vsb == 2.3 and len(points) == penfield.REQ_STEPS + 1
    assert points[0][0] == pytest.approx(3.0) and points[-1][0] == pytest.approx(1.5)
    assert simulated[AND4A].sources["XMND"][0] == 0.0


@pytest.mark.parametrize("name", ["fall_chox_and4d", "op_chox_and4a_s2", "req_chox_and4d_xmnb_i_10", "ref_0_i_0"])
def test_missing_figure_fails_with_deck_named(case_cells, name):
    values = good_figures(case_cells)
    del values[name]
    with pytest.raises(spice.SpiceError, match=f"cells/deck.spice: figure {name} not printed"):
        late_input.read_simulation(spice.Figures(values, "cells/deck.spice"), case_cells, 3.0)


def test_probe_source_left_at_vgnd_fails(case_cells):
    values = good_figures(case_cells)
    values["req_chox_and4d_xmna_vs"] = 0.0
    with pytest.raises(LateInputError, match="probe of chox_and4d XMNA has its source at 0 V, not at 2.3 V"):
        late_input.read_simulation(spice.Figures(values, "deck"), case_cells, 3.0)


def test_output_falling_before_the_input_fails(case_cells):
    values = good_figures(case_cells)
    values["fall_chox_and4a"] = -2e-11
    with pytest.raises(LateInputError, match="chox_and4a the NAND4 output switched 2e-11 s before D rose"):
        late_input.read_simulation(spice.Figures(values, "deck"), case_cells, 3.0)


@pytest.mark.parametrize("script, message", [
    ("ngspice_garbled", "figure line not understood"),
    ("ngspice_silent", "figures not printed: late_chox_and4a"),
    ("ngspice_failed_measure", "measure  late_chox_and4a  trig.TARG. : out of interval"),
])
def test_bad_ngspice_output_fails(case_cells, fake_ngspice, tmp_path, script, message):
    fake_ngspice(CASES / script)
    with pytest.raises(spice.SpiceError, match=rf"cells/deck\.spice.*{message}"):
        late_input.simulate(SS, case_cells, tmp_path / "cells")


# FILES

def test_missing_netlist_fails_before_any_run(tmp_path):
    shutil.copy(CASES / "chox_and4a.spice", tmp_path)
    missing = tmp_path / "chox_and4d.spice"
    with pytest.raises(LateInputError, match=f"{missing}: file not found"):
        late_input.run_study(SS, extracted=tmp_path, runs=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_garbled_netlist_fails(tmp_path):
    for cell in (AND4A, AND4D):
        shutil.copy(CASES / f"{cell}.spice", tmp_path)
    path = tmp_path / "chox_and4d.spice"
    path.write_text(path.read_text().replace("Cw2 s3 VGND 0.1f", "Cw2 s3 VGND"))
    with pytest.raises(PenfieldError, match=r"chox_and4d\.spice:15: Cw2 needs two nodes and a value"):
        late_input.load_cells(tmp_path)


def test_stack_order_is_checked():
    with pytest.raises(PenfieldError, match="chox_and4d.spice: 0 NMOS with gate A on net VGND"):
        late_input.load_cells(CASES, orders={AND4D: ("A", "B", "C", "D")})


def test_case_stacks_found_in_their_order(case_cells):
    a, d = case_cells
    assert [link.name for link in a.identified.links] == ["XMNA", "XMNB", "XMNC", "XMND"]
    assert [link.name for link in d.identified.links] == ["XMND", "XMNC", "XMNB", "XMNA"]
    assert a.identified.nodes == d.identified.nodes == ("s1", "s2", "s3", "nand")


# CELL DECK

def deck_lines(deck, start):
    return [line for line in deck.splitlines() if line.startswith(start)]


def deck_line(deck, start):
    found = deck_lines(deck, start)
    assert len(found) == 1, f"{len(found)} deck lines start with {start!r}"
    return found[0]


def pwl_points(text):
    match = re.fullmatch(r"PWL\((.*)\)", text)
    assert match, text
    values = [spice_number(word) for word in match[1].split()]
    return list(zip(values[::2], values[1::2]))


@pytest.fixture(scope="module")
def deck(case_cells):
    return late_input.cell_deck(SS, case_cells)


def test_deck_ramps_d_up_with_a_b_c_at_the_supply(case_cells, deck):
    vdd = SS.vdd
    _, supply, ground, level = deck_line(deck, "Vpwr ").split()
    assert (ground, float(level)) == ("0", vdd)
    _, ramp_node, ground, ramp = deck_line(deck, "Vd ").split(maxsplit=3)
    assert ground == "0"
    start = late_input.START_NS * 1e-9
    end = start + late_input.RAMP_NS * 1e-9
    assert late_input.RAMP_NS == 0.5
    assert pwl_points(ramp) == [(0, 0), (pytest.approx(start), 0), (pytest.approx(end), pytest.approx(vdd))]

    for cell in case_cells:
        words = deck_line(deck, f"X{cell.name} ").split()
        assert words[-1] == cell.name and len(words) == 9
        nodes = dict(zip(cell.identified.netlist.ports, words[1:-1]))
        assert nodes["D"] == ramp_node
        assert [nodes[port] for port in ("A", "B", "C", "VPWR")] == [supply] * 4
        assert nodes["VGND"] == "0"
        assert deck_line(deck, f"Cload_{cell.name} ").split() == [f"Cload_{cell.name}", nodes["X"], "0", "10f"]


def test_deck_measures_from_d_rising(case_cells, deck):
    half = f"{SS.vdd / 2:g}"
    for cell in case_cells:
        output = deck_line(deck, f"Cload_{cell.name} ").split()[1]
        assert deck_line(deck, f"meas tran late_{cell.name} ") == (
            f"meas tran late_{cell.name} trig v(d) val={half} rise=1 targ v({output}) val={half} rise=1")
        assert deck_line(deck, f"meas tran fall_{cell.name} ") == (
            f"meas tran fall_{cell.name} trig v(d) val={half} rise=1 targ v(x{cell.name}.nand) val={half} fall=1")
    assert deck.index("\nop\n") < deck.index("\ntran ")


MOVED = {
    ("chox_and4a", "xmnb"): "s1", ("chox_and4a", "xmnc"): "s2", ("chox_and4a", "xmnd"): "s3",
    ("chox_and4d", "xmnc"): "s1", ("chox_and4d", "xmnb"): "s2", ("chox_and4d", "xmna"): "s3",
}


@pytest.mark.xfail(strict=True, reason="the filter on 'let req_' also takes the probe source read-backs"
                                       " (let req_..._vs = v(req_..._src)), which are not moves")
def test_deck_moves_each_probe_source_to_its_stack_node(deck):
    moved = {}
    for line in deck_lines(deck, "let req_"):
        match = re.fullmatch(r"let req_(\w+)_(xmn[a-d])_vsb = v\((\w+)\.(\w+)\)", line)
        assert match, line
        assert match[3] == f"x{match[1]}"
        moved[(match[1], match[2])] = match[4]
        assert f"alter vreq_{match[1]}_{match[2]}_src dc = req_{match[1]}_{match[2]}_vsb" in deck
    assert moved == MOVED


def test_deck_moves_each_probe_source_to_its_stack_node_by_vsb_lines(deck):
    moved = {}
    for line in deck_lines(deck, "let req_"):
        if "_vsb = " not in line:
            continue
        match = re.fullmatch(r"let req_(\w+)_(xmn[a-d])_vsb = v\((\w+)\.(\w+)\)", line)
        assert match, line
        assert match[3] == f"x{match[1]}"
        moved[(match[1], match[2])] = match[4]
        assert f"alter vreq_{match[1]}_{match[2]}_src dc = req_{match[1]}_{match[2]}_vsb" in deck
    assert moved == MOVED
    assert len(deck_lines(deck, "alter ")) == len(MOVED)


def test_deck_probe_keeps_vgs_and_steps_vds_above_its_source(deck):
    vdd = SS.vdd
    tag = "req_chox_and4d_xmna"
    assert deck_line(deck, f"V{tag}_src ").split() == [f"V{tag}_src", f"{tag}_src", "0", "0"]
    assert deck_line(deck, f"V{tag}_gate ").split() == [f"V{tag}_gate", f"{tag}_gate", f"{tag}_src", f"{vdd:g}"]
    drains = []
    for step in range(penfield.REQ_STEPS + 1):
        _, drain, source, level = deck_line(deck, f"V{tag}_{step} ").split()
        assert source == f"{tag}_src"
        drains.append(float(level))
        words = deck_line(deck, f"X{tag}_{step} ").split()
        assert words[1:6] == [drain, f"{tag}_gate", f"{tag}_src", "0", NFET]
    assert drains[0] == pytest.approx(vdd) and drains[-1] == pytest.approx(vdd / 2)
    assert drains == sorted(drains, reverse=True)


# BUILT REPORT

@pytest.fixture(scope="module")
def built():
    path = build_file(STUDY)
    return read_report(path.read_text(), path)


@pytest.fixture(params=["small", "built"])
def report(request, small):
    return small if request.param == "small" else request.getfixturevalue("built")


def test_report_names_match_the_writer(small, built):
    assert sorted(built) == sorted(small)


def test_report_terms_add_up(report):
    for cell, gates in late_input.STACK_ORDERS.items():
        nodes = ("s1", "s2", "s3", "nand")
        path = 0.0
        estimate = 0.0
        for index, node in enumerate(nodes):
            path += figure(report, f"{cell}.XMN{gates[index]}.req_ohm")
            if index < gates.index("D"):
                assert f"{cell}.node.{node}.r_ohm" not in report
                continue
            assert figure(report, f"{cell}.node.{node}.r_ohm") == pytest.approx(path, rel=1e-5)
            parts = sum(figure(report, f"{cell}.node.{node}.c_{kind}_ff") for kind in ("wire", "junction", "overlap", "gate"))
            assert figure(report, f"{cell}.node.{node}.c_ff") == pytest.approx(parts, rel=1e-5)
            term = path * figure(report, f"{cell}.node.{node}.c_ff") * 1e-3
            assert figure(report, f"{cell}.node.{node}.term_ps") == pytest.approx(term, rel=1e-5)
            estimate += term
        assert figure(report, f"{cell}.estimate_ps") == pytest.approx(estimate, rel=1e-5)
        ratio = figure(report, f"{cell}.estimate_ps") / figure(report, f"{cell}.fall_ps")
        assert figure(report, f"{cell}.estimate_over_simulated") == pytest.approx(ratio, rel=1e-4)


def test_report_ranks_follow_the_printed_values(report):
    cells = list(late_input.STACK_ORDERS)
    found = {}
    for kind, value in (("late_simulated", "late_ps"), ("fall_simulated", "fall_ps"), ("estimate", "estimate_ps")):
        values = {cell: figure(report, f"{cell}.{value}") for cell in cells}
        found[kind] = {cell: figure(report, f"{cell}.rank.{kind}") for cell in cells}
        assert found[kind] == late_input.ranks(values), kind
    assert figure(report, "ranking.estimate_matches_fall") == int(found["estimate"] == found["fall_simulated"])


def test_report_body_effect_ratio(report):
    for cell, gates in late_input.STACK_ORDERS.items():
        for gate in gates:
            ratio = figure(report, f"{cell}.XMN{gate}.req_ohm") / figure(report, f"{cell}.req_vsb0_ohm")
            assert figure(report, f"{cell}.XMN{gate}.req_over_vsb0") == pytest.approx(ratio, rel=1e-4)


def test_built_operating_point_charges_d_stack_only(built):
    vdd = figure(built, "corner.vdd_v")
    assert vdd == SS.vdd and figure(built, "corner.temp_c") == SS.temp
    for node in ("s1", "s2", "s3"):
        assert abs(figure(built, f"chox_and4a.op.{node}_v")) < 0.01 * vdd, node
        assert figure(built, f"chox_and4d.op.{node}_v") > vdd / 2, node
    for cell in late_input.STACK_ORDERS:
        assert figure(built, f"{cell}.op.nand_v") == pytest.approx(vdd, rel=1e-3)


def test_built_sources_sit_on_the_stack_nodes_below(built):
    for cell, gates in late_input.STACK_ORDERS.items():
        below = ["VGND", "s1", "s2", "s3"]
        for gate, node in zip(gates, below):
            expected = 0.0 if node == "VGND" else figure(built, f"{cell}.op.{node}_v")
            assert figure(built, f"{cell}.XMN{gate}.vsb_v") == expected, (cell, gate)


def test_built_resistance_grows_with_vsb(built):
    devices = sorted((figure(built, f"chox_and4d.XMN{gate}.vsb_v"), figure(built, f"chox_and4d.XMN{gate}.req_ohm"))
                     for gate in "ABCD")
    assert [req for _, req in devices] == sorted(req for _, req in devices)
    assert devices[-1][1] > 1.1 * devices[0][1]
    for gate in "ABCD":
        assert figure(built, f"chox_and4a.XMN{gate}.req_over_vsb0") == pytest.approx(1.0, abs=1e-3)


def test_built_vsb0_probe_agrees_with_penfield_device_deck(built):
    for cell in late_input.STACK_ORDERS:
        assert figure(built, f"{cell}.req_vsb0_ohm") == pytest.approx(figure(built, f"{cell}.req_penfield_ohm"), rel=1e-4)


def test_built_wire_resistance_left_out(built):
    assert figure(built, "wire_resistance_included") == 0


# SECOND SIMULATION

SWEEP_STEP_V = 0.005


@pytest.fixture(scope="module")
def body_sweep(built, tmp_path_factory):
    vdd = SS.vdd
    gate = max("ABCD", key=lambda name: figure(built, f"chox_and4d.XMN{name}.vsb_v"))
    vsb = figure(built, f"chox_and4d.XMN{gate}.vsb_v")
    extracted = late_input.load_cells()[1]
    assert extracted.name == AND4D
    size = penfield.stack_size(extracted.identified)
    deck = "\n".join([
        spice.deck_header("stack NMOS with its source swept, gate and drain riding on it", SS),
        "Vs s 0 0",
        f"Vg g s {vdd:g}",
        f"Vd d s {0.75 * vdd:g}",
        f"Xm d g s 0 {size.model} w={size.w:g} l={size.l:g}",
        ".control",
        f"dc Vs 0 {vdd:g} {SWEEP_STEP_V:g}",
        "meas dc at_vgnd find i(vd) at=0",
        f"meas dc at_half find i(vd) at={vsb / 2:.6g}",
        f"meas dc at_node find i(vd) at={vsb:.6g}",
        spice.echo_figures({name: name for name in ("at_vgnd", "at_half", "at_node")}),
        "quit",
        ".endc",
        ".end",
    ])
    figures = spice.run(tmp_path_factory.mktemp("late_input_sweep"), deck, ["at_vgnd", "at_half", "at_node"])
    return gate, figures


def test_body_effect_against_source_sweep(built, body_sweep):
    gate, figures = body_sweep
    # ngspice's branch current runs into the drain source's positive node,
    # so the drain current is its negative.
    at_vgnd, at_half, at_node = (-figures[name] for name in ("at_vgnd", "at_half", "at_node"))
    assert at_vgnd > at_half > at_node > 0
    study = figure(built, f"chox_and4d.XMN{gate}.req_over_vsb0")
    assert study > 1.1
    assert study == pytest.approx(at_vgnd / at_node, rel=0.03)
