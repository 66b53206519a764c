import re
import shutil
from pathlib import Path

import pytest

from choxstack import spice
from choxstack.cdl import Element, spice_number
from choxstack.study import penfield
from choxstack.study.penfield import PenfieldError, Stage

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "penfield"
STUDY = ROOT / "build" / "study" / "penfield_tt.txt"
EXTRACTED = penfield.EXTRACTED
LAYOUT = penfield.LAYOUT
NFET = penfield.NFET
PFET = penfield.PFET
TT = spice.find_corner("3v3", "tt")


def build_file(path):
    if not path.is_file():
        pytest.fail(f"{path} missing, run make study after signoff extract and the layout flow")
    return path


# STUDY OUTPUT

@pytest.fixture(scope="module")
def study():
    path = build_file(STUDY)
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
        pytest.fail(f"{STUDY} lacks {name}")
    return study[name]


@pytest.fixture(scope="module")
def extracted():
    return penfield.identify(penfield.read_netlist(build_file(EXTRACTED)), penfield.read_schematic())


def extracted_device(gate, nets):
    found = []
    for line in build_file(EXTRACTED).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[2] == gate and {words[1], words[3]} == set(nets):
            found.append(words)
    assert len(found) == 1, f"{len(found)} devices with gate {gate} on {nets}"
    words = found[0]
    sizes = {key: float(value) for key, value in (word.split("=") for word in words[6:])}
    return words[1], words[3], sizes


# PENFIELD-RUBENSTEIN SUM

LADDER = [Stage("n1", 1e3, 30e-15), Stage("n2", 2e3, 20e-15), Stage("n3", 3e3, 10e-15)]


def test_ladder_by_hand():
    # 1k * 30f + (1k + 2k) * 20f + (1k + 2k + 3k) * 10f = 30 + 60 + 60 ps
    terms = penfield.penfield_rubenstein(LADDER)
    assert [term.resistance for term in terms] == pytest.approx([1e3, 3e3, 6e3])
    assert [term.delay for term in terms] == pytest.approx([30e-12, 60e-12, 60e-12])
    assert sum(term.delay for term in terms) == pytest.approx(150e-12)


def test_ladder_reversed_puts_other_end_at_ground():
    # 3k * 10f + (3k + 2k) * 20f + (3k + 2k + 1k) * 30f = 30 + 100 + 180 ps
    terms = penfield.penfield_rubenstein(LADDER[::-1])
    assert [term.node for term in terms] == ["n3", "n2", "n1"]
    assert sum(term.delay for term in terms) == pytest.approx(310e-12)


# WIRE RESISTANCE

def resistor(name, first, second, value):
    return Element(name, (first, second), value)


def test_effective_resistance_by_hand():
    # 100 in series with two 200 in parallel, and a branch to nowhere
    network = [
        resistor("R0", "a", "b", 100.0),
        resistor("R1", "b", "c", 200.0),
        resistor("R2", "c", "b", 200.0),
        resistor("R3", "b", "d", 1e6),
    ]
    assert penfield.effective_resistance(network, "a", "c", "case") == pytest.approx(200.0)
    assert penfield.effective_resistance(network, "c", "a", "case") == pytest.approx(200.0)
    assert penfield.effective_resistance(network, "a", "a", "case") == 0.0


def test_effective_resistance_without_path_fails():
    network = [resistor("R0", "a", "b", 100.0), resistor("R1", "c", "d", 100.0)]
    with pytest.raises(PenfieldError, match="case: no resistor path from a to d"):
        penfield.effective_resistance(network, "a", "d", "case")


def round_values(path=CASES / "rc_round_values.spice"):
    return penfield.identify(penfield.read_netlist(path), penfield.read_schematic())


def test_round_values_named_by_nets():
    identified = round_values()
    assert identified.devices["XMNA"].name == "X7"
    assert identified.devices["XMND"].name == "X5"
    assert identified.devices["XMNX"].name == "X0"
    assert identified.devices["XMPX"].name == "X4"
    assert identified.nets == {
        "A": "A", "B": "B", "C": "C", "D": "D", "X": "X", "VPWR": "VPWR", "VGND": "VGND",
        "s1": "a_1", "s2": "a_2", "s3": "a_3", "nand": "a_9",
    }
    assert identified.nodes == ("s1", "s2", "s3", "nand")


def test_wire_resistance_by_hand():
    # The body resistors R3 to R5 would put 180 ohm beside the 20 ohm to
    # XMNA, and VGND would read 28 ohm.
    wires = penfield.wire_resistances(round_values())
    assert wires == pytest.approx({"VGND": 30.0, "s1": 40.0, "s2": 50.0, "s3": 50.0, "nand": 230.0})


def test_wire_resistance_takes_farthest_terminal_in_either_order(tmp_path):
    text = (CASES / "rc_round_values.spice").read_text()
    swapped = text.replace("a_9.n0 a_9.t1 200", "a_9.n0 a_9.t1 100").replace("a_9.n0 a_9.t6 100", "a_9.n0 a_9.t6 200")
    assert swapped != text
    path = tmp_path / "swapped.spice"
    path.write_text(swapped)
    assert penfield.wire_resistances(round_values(path))["nand"] == pytest.approx(230.0)


def test_magic_netlist_without_resistors_fails():
    identified = round_values(CASES / "no_resistors.spice")
    with pytest.raises(PenfieldError, match="no_resistors.spice: Magic wrote no resistors on net VGND"):
        penfield.wire_resistances(identified)


def test_magic_run_without_output_fails(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    shutil.copy(CASES / "magic_silent", bin_dir / "magic")
    (bin_dir / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_dir))
    with pytest.raises(PenfieldError, match=r"Magic wrote no .*chox_and4a\.rc\.spice"):
        penfield.extract_rc(build_file(LAYOUT), tmp_path / "rc")


def test_missing_magic_netlist_fails(tmp_path):
    with pytest.raises(PenfieldError, match="chox_and4a.rc.spice: file not found"):
        penfield.read_netlist(tmp_path / "chox_and4a.rc.spice")


def test_magic_run_on_layout_gives_report_wires(study, tmp_path):
    netlist = penfield.extract_rc(build_file(LAYOUT), tmp_path / "rc")
    wires = penfield.wire_resistances(penfield.identify(penfield.read_netlist(netlist), penfield.read_schematic()))
    for net in ("VGND", "s1", "s2", "s3", "nand"):
        assert wires[net] == pytest.approx(figure(study, f"wire.{net}_ohm"), rel=1e-5), net
        assert wires[net] > 0, net


# NETLIST READING

@pytest.mark.parametrize("case, message", [
    ("garbled_value", r"garbled_value.spice:4: Cw0 needs two nodes and a value"),
    ("no_area", r"no_area.spice:3: X7 needs exactly w, l, ad, as, pd, ps"),
    ("extra_key", r"extra_key\.spice:3: X7 needs exactly w, l, ad, as, pd, ps"),
    ("no_ends", r"no_ends\.spice:2: \.subckt chox_and4a has no \.ends"),
])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(PenfieldError, match=message):
        penfield.read_netlist(CASES / f"{case}.spice")


def test_missing_extracted_netlist_fails_before_any_run(tmp_path):
    missing = tmp_path / "chox_and4a.spice"
    with pytest.raises(PenfieldError, match=f"{missing}: file not found"):
        penfield.run_study(TT, extracted=missing, runs=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_missing_layout_fails_before_any_run(tmp_path):
    missing = tmp_path / "chox_and4a.gds"
    with pytest.raises(PenfieldError, match=f"{missing}: file not found"):
        penfield.run_study(TT, extracted=build_file(EXTRACTED), layout=missing, runs=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_stack_in_wrong_order_fails():
    netlist = penfield.read_netlist(CASES / "swapped_gates.spice")
    with pytest.raises(PenfieldError, match="swapped_gates.spice: 0 NMOS with gate B on net s1"):
        penfield.identify(netlist, penfield.read_schematic())


def test_extracted_stack_found_by_nets(extracted):
    expected = {"XMNA": ("A", "VGND", "s1"), "XMNB": ("B", "s1", "s2"),
                "XMNC": ("C", "s2", "s3"), "XMND": ("D", "s3", "nand")}
    for name, (gate, lower, upper) in expected.items():
        device = extracted.devices[name]
        assert device.gate == gate
        assert {device.drain, device.source} == {lower, upper}
    assert [link.name for link in extracted.links] == list(expected)
    assert extracted.nodes == ("s1", "s2", "s3", "nand")


# NGSPICE OUTPUT

@pytest.mark.parametrize("script, message", [
    ("ngspice_garbled", "figure line not understood"),
    ("ngspice_silent", "not printed"),
])
def test_device_step_fails_on_bad_output(extracted, fake_ngspice, tmp_path, script, message):
    fake_ngspice(CASES / script)
    with pytest.raises(spice.SpiceError, match=rf"devices/deck\.spice.*{message}"):
        penfield.measure_devices(TT, extracted, tmp_path / "devices")


@pytest.mark.parametrize("script, message", [
    ("ngspice_garbled", "figure line not understood"),
    ("ngspice_silent", "not printed"),
])
def test_fall_step_fails_on_bad_output(extracted, fake_ngspice, tmp_path, script, message):
    fake_ngspice(CASES / script)
    with pytest.raises(spice.SpiceError, match=rf"fall/deck\.spice.*{message}"):
        penfield.simulate_fall(TT, extracted, tmp_path / "fall")


def good_device_figures(extracted):
    values = {f"req_i_{step}": 4e-4 for step in range(penfield.REQ_STEPS + 1)}
    for tag, sense in (("nfet", -1), ("pfet", 1)):
        values.update({f"junction_{tag}_base": sense * 4e-15, f"junction_{tag}_area": sense * 6e-15,
                       f"junction_{tag}_perimeter": sense * 5e-15})
    values.update({"overlap_0": 1.2e-15, "overlap_1": -0.5e-15, "gate_xmnx": 4.8e-15, "gate_xmpx": 8.6e-15})
    return values


def test_device_results_by_hand(extracted):
    results = penfield.device_results(spice.Figures(good_device_figures(extracted), "deck"), extracted, 3.3)
    # 2 fC more for 1 um2 more, 1 fC more for 4 um more, over 3.3 V
    assert results.junction[NFET] == pytest.approx((2e-15 / 3.3, 1e-15 / 4 / 3.3))
    assert results.junction[PFET] == pytest.approx((2e-15 / 3.3, 1e-15 / 4 / 3.3))
    nfet, pfet = penfield.overlap_sizes(extracted)
    assert (nfet.model, pfet.model) == (NFET, PFET)
    assert results.overlap[nfet] == pytest.approx(1.2e-15 / 3.3)
    assert results.overlap[pfet] == pytest.approx(0.5e-15 / 3.3)
    assert results.gate == pytest.approx({"XMNX": 4.8e-15 / 3.3, "XMPX": 8.6e-15 / 3.3})
    assert results.r_eq == pytest.approx(sum(penfield.req_points(3.3)) / 11 / 4e-4)


def test_missing_device_figure_fails_with_deck_named(extracted):
    values = good_device_figures(extracted)
    del values["gate_xmpx"]
    with pytest.raises(spice.SpiceError, match="devices/deck.spice: figure gate_xmpx not printed"):
        penfield.device_results(spice.Figures(values, "devices/deck.spice"), extracted, 3.3)


def test_gate_charge_of_wrong_sense_fails(extracted):
    values = good_device_figures(extracted)
    values["gate_xmnx"] = -4.8e-15
    with pytest.raises(PenfieldError, match="gate of XMNX"):
        penfield.device_results(spice.Figures(values, "deck"), extracted, 3.3)


def test_junction_with_area_step_reversed_fails(extracted):
    values = good_device_figures(extracted)
    values["junction_nfet_area"] = -3.9e-15
    with pytest.raises(PenfieldError, match="nfet junction area"):
        penfield.device_results(spice.Figures(values, "deck"), extracted, 3.3)


# EQUIVALENT RESISTANCE

def test_equivalent_resistance_by_hand():
    # 3.3 V / 0.33 mA = 10 k and 1.65 V / 0.33 mA = 5 k
    assert penfield.equivalent_resistance([(3.3, 3.3e-4), (1.65, 3.3e-4)]) == pytest.approx(7.5e3)


def test_equivalent_resistance_without_current_fails():
    with pytest.raises(PenfieldError, match="at 1.65 V is not positive"):
        penfield.equivalent_resistance([(3.3, 3.3e-4), (1.65, 0.0)])


def report_points(study):
    return [
        (figure(study, f"req.drain_v_{step}"), figure(study, f"req.current_ua_{step}") * 1e-6)
        for step in range(penfield.REQ_STEPS + 1)
    ]


def test_report_req_from_printed_points(study):
    points = report_points(study)
    assert points[0][0] == pytest.approx(TT.vdd)
    assert points[-1][0] == pytest.approx(TT.vdd / 2)
    mean = sum(drain / current for drain, current in points) / len(points)
    assert figure(study, "req.ohm") == pytest.approx(mean, rel=1e-4)


# JUNCTION CAPACITANCE

def test_junction_capacitance_by_hand():
    # 0.31 um2 * 0.6 fF/um2 + 1.74 um * 0.08 fF/um = 0.186 + 0.1392 fF
    assert penfield.junction_capacitance(0.31, 1.74, 0.6e-15, 0.08e-15) == pytest.approx(0.3252e-15)


def test_report_junction_of_xmnd_on_nand_by_hand(study):
    _, source, sizes = extracted_device("D", ("s3", "nand"))
    area, perimeter = ("as", "ps") if source == "nand" else ("ad", "pd")
    assert sizes["ad"] != sizes["as"]
    cj = figure(study, "junction.nfet.cj_ff_per_um2")
    cjsw = figure(study, "junction.nfet.cjsw_ff_per_um")
    hand = sizes[area] * cj + sizes[perimeter] * cjsw
    assert figure(study, "node.nand.junction.XMND_ff") == pytest.approx(hand, rel=1e-4)


def bias_average(cj, mj, pb, vdd):
    return cj * pb / ((1 - mj) * vdd) * ((1 + vdd / pb) ** (1 - mj) - 1)


# Zero-bias values, grading coefficients and built-in potentials of the kit's
# g5v0d10v5 model cards at tt, averaged over a reverse bias from 0 to VDD.
@pytest.mark.parametrize("name, zero_bias, grading, potential", [
    ("nfet.cj_ff_per_um2", 0.831, 0.295, 0.72468),
    ("nfet.cjsw_ff_per_um", 0.08643094, 0.037586, 0.29067),
    ("pfet.cj_ff_per_um2", 0.7408, 0.33956, 0.6587),
    ("pfet.cjsw_ff_per_um", 0.09960545, 0.24676, 1.0),
])
def test_report_junction_against_model_card(study, name, zero_bias, grading, potential):
    hand = bias_average(zero_bias, grading, potential, TT.vdd)
    assert figure(study, f"junction.{name}") == pytest.approx(hand, rel=0.03)


# WIRE CAPACITANCE AND SUM

@pytest.mark.parametrize("node", ["s1", "nand"])
def test_report_wire_capacitance_by_hand(study, node):
    total = 0.0
    for line in build_file(EXTRACTED).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C") and node in words[1:3]:
            total += float(words[3])
    assert total > 0
    assert figure(study, f"node.{node}.c_wire_ff") == pytest.approx(total * 1e15, rel=1e-4)


def test_report_terms_add_up(study):
    req = figure(study, "req.ohm")
    wire = figure(study, "wire.VGND_ohm")
    estimate = 0.0
    for count, node in enumerate(("s1", "s2", "s3", "nand"), start=1):
        wire += figure(study, f"wire.{node}_ohm")
        assert figure(study, f"node.{node}.r_ohm") == pytest.approx(count * req + wire, rel=1e-5)
        parts = [value for name, value in study.items()
                 if name.startswith(f"node.{node}.") and name.split(".")[2] in ("junction", "overlap", "gate")]
        capacitance = figure(study, f"node.{node}.c_wire_ff") + sum(parts)
        assert figure(study, f"node.{node}.c_ff") == pytest.approx(capacitance, rel=1e-5)
        term = figure(study, f"node.{node}.r_ohm") * figure(study, f"node.{node}.c_ff") * 1e-3
        assert figure(study, f"node.{node}.term_ps") == pytest.approx(term, rel=1e-5)
        estimate += term
    assert figure(study, "estimate_ps") == pytest.approx(estimate, rel=1e-5)
    ratio = figure(study, "estimate_ps") / figure(study, "simulated_ps")
    assert figure(study, "estimate_over_simulated") == pytest.approx(ratio, rel=1e-4)


def test_report_holds_inverter_gates_on_nand_only(study):
    gates = sorted(name for name in study if ".gate." in name)
    assert gates == ["node.nand.gate.XMNX_ff", "node.nand.gate.XMPX_ff"]


# FALL DECK

def deck_line(deck, start):
    found = [line for line in deck.splitlines() if line.startswith(start)]
    assert len(found) == 1, f"{len(found)} deck lines start with {start!r}"
    return found[0]


def pwl_points(text):
    match = re.fullmatch(r"PWL\((.*)\)", text)
    assert match, text
    values = [spice_number(word) for word in match[1].split()]
    return list(zip(values[::2], values[1::2]))


def test_fall_deck_ramps_a_up_with_the_other_gates_at_the_supply():
    identified = round_values()
    deck = penfield.fall_deck(TT, identified)
    vdd = TT.vdd

    _, supply, ground, level = deck_line(deck, "Vpwr ").split()
    assert (ground, float(level)) == ("0", vdd)

    _, node, ground, ramp = deck_line(deck, "Va ").split(maxsplit=3)
    assert ground == "0"
    start = penfield.START_NS * 1e-9
    end = (penfield.START_NS + penfield.RAMP_NS) * 1e-9
    assert pwl_points(ramp) == [(0, 0), (pytest.approx(start), 0), (pytest.approx(end), pytest.approx(vdd))]

    # rc_round_values.spice lists VGND and VPWR first
    words = deck_line(deck, "Xcell ").split()
    assert words[-1] == "chox_and4a" and len(words) == len(identified.netlist.ports) + 2
    nodes = dict(zip(identified.netlist.ports, words[1:-1]))
    assert nodes["A"] == node
    assert [nodes[port] for port in ("B", "C", "D", "VPWR")] == [supply] * 4
    assert nodes["VGND"] == "0"
    assert deck_line(deck, "Cload ").split() == ["Cload", nodes["X"], "0", "10f"]

    half = f"{vdd / 2:g}"
    assert deck_line(deck, "meas tran fall ") == (
        f"meas tran fall trig v({node}) val={half} rise=1 targ v(xcell.a_9) val={half} fall=1")


# REPORT

def round_report(fall):
    identified = penfield.identify(penfield.read_netlist(CASES / "round_figures.spice"), penfield.read_schematic())
    figures = penfield.DeviceFigures(
        points=((3.3, 3.3e-4), (1.65, 1.65e-4)),
        r_eq=10e3,
        junction={NFET: (1e-15, 0.25e-15), PFET: (2e-15, 0.5e-15)},  # per um2, per um
        overlap={penfield.Size(NFET, 1.24, 0.5): 0.5e-15, penfield.Size(PFET, 0.68, 0.5): 0.25e-15},
        gate={"XMNX": 2e-15, "XMPX": 3e-15},
    )
    wires = {"VGND": 100.0, "s1": 200.0, "s2": 300.0, "s3": 400.0, "nand": 500.0}
    report = {}
    for line in penfield.report_text(TT, identified, figures, wires, fall).splitlines():
        name, _, value = line.partition(" = ")
        report[name] = float(value)
    return report


# Each NMOS side is 0.5 um2 and 2 um, 1 fF, and each PMOS side 0.25 um2 and
# 1 um, also 1 fF. The stack nodes hold 0.1 fF of wire, two junctions and two
# NMOS overlaps, 3.1 fF. The NAND4 output holds 0.5 fF of wire, five
# junctions, one NMOS and four PMOS overlaps and 5 fF of gates, 12 fF.
ROUND_NODES = {"s1": (10.3e3, 3.1), "s2": (20.6e3, 3.1), "s3": (31e3, 3.1), "nand": (41.5e3, 12.0)}
ROUND_ESTIMATE_PS = 31.93 + 63.86 + 96.1 + 498.0


@pytest.mark.parametrize("fall_ps", [500.0, 1000.0])
def test_report_sum_and_ratio_by_hand(fall_ps):
    report = round_report(fall_ps * 1e-12)
    for node, (resistance, capacitance) in ROUND_NODES.items():
        assert report[f"node.{node}.r_ohm"] == pytest.approx(resistance, rel=1e-5)
        assert report[f"node.{node}.c_ff"] == pytest.approx(capacitance, rel=1e-5)
        assert report[f"node.{node}.term_ps"] == pytest.approx(resistance * capacitance * 1e-3, rel=1e-5)
    assert report["estimate_ps"] == pytest.approx(ROUND_ESTIMATE_PS, rel=1e-5)
    assert report["simulated_ps"] == pytest.approx(fall_ps, rel=1e-5)
    assert report["estimate_over_simulated"] == pytest.approx(ROUND_ESTIMATE_PS / fall_ps, rel=1e-5)


# SECOND SIMULATION

DISCHARGE_PF = 1.0
CHARGE_UA = 2.0
DIVIDER_PF = 1.0


@pytest.fixture(scope="module")
def second(extracted, tmp_path_factory):
    vdd = TT.vdd
    half = vdd / 2
    stack = extracted.devices["XMNA"]
    nmos = extracted.devices["XMNX"]
    pmos = extracted.devices["XMPX"]
    upper = extracted.devices["XMPA"]
    deck = "\n".join([
        spice.deck_header("stack discharge, gate charging, overlap dividers and the NAND4 fall", TT),
        f'.include "{EXTRACTED}"',
        "* DISCHARGE OF 1 PF THROUGH A STACK NMOS",
        f"Vdg dg 0 PWL(0 0 1n 0 1.001n {vdd:g})",
        f"Xdn dd dg 0 0 {NFET} w={stack.w:g} l={stack.l:g}",
        f"Cdd dd 0 {DISCHARGE_PF:g}p",
        f".ic v(dd)={vdd:g}",
        "* INVERTER GATES CHARGED BY A CURRENT",
        f"Vqpw qpw 0 {vdd:g}",
        f"Iq 0 gq PWL(0 0 1n 0 1.001n {CHARGE_UA:g}u)",
        "Rq gq 0 1e15",
        f"XQN qo gq 0 0 {NFET} w={nmos.w:g} l={nmos.l:g}",
        f"XQP qo gq qpw qpw {PFET} w={pmos.w:g} l={pmos.l:g}",
        "Cq qo 0 10f",
        "* OFF DEVICES WITH THEIR GATES ON 1 PF",
        f"Vnd nd 0 PWL(0 0 1n 0 1.5n {vdd:g})",
        f"Xon nd ng 0 0 {NFET} w={stack.w:g} l={stack.l:g}",
        f"Cng ng 0 {DIVIDER_PF:g}p",
        "Rng ng 0 1e15",
        f"Vppw ppw 0 {vdd:g}",
        f"Vpd pd 0 PWL(0 {vdd:g} 1n {vdd:g} 1.5n 0)",
        f"Xop pd pg ppw ppw {PFET} w={upper.w:g} l={upper.l:g}",
        f"Cpg pg ppw {DIVIDER_PF:g}p",
        "Rpg pg ppw 1e15",
        "* NAND4 FALL, A LAST",
        f"Vfpw fpw 0 {vdd:g}",
        f"Vfa fa 0 PULSE(0 {vdd:g} 1n 0.5n 0.5n 20n 40n)",
        "Xf fa fpw fpw fpw fx fpw 0 chox_and4a",
        "Cfx fx 0 10f",
        ".control",
        "tran 2p 12n",
        f"meas tran discharged when v(dd)={half:g} fall=1",
        f"meas tran charged when v(gq)={vdd:g} rise=1",
        "meas tran n_gate find v(ng) at=5n",
        "meas tran p_gate find v(pg) at=5n",
        f"meas tran a_half when v(fa)={half:g} rise=1",
        f"meas tran nand_half when v(xf.nand)={half:g} fall=1",
        spice.echo_figures({name: name for name in
                            ("discharged", "charged", "n_gate", "p_gate", "a_half", "nand_half")}),
        "quit",
        ".endc",
        ".end",
    ])
    return spice.run(tmp_path_factory.mktemp("penfield_second"), deck,
                     ["discharged", "charged", "n_gate", "p_gate", "a_half", "nand_half"])


def test_printed_points_against_discharge(study, second):
    # t = C * integral of dV / I from VDD/2 to VDD, by the trapezoid rule on
    # the printed points, after the gate has risen at 1.0005 ns on average.
    points = sorted(report_points(study))
    integral = sum(
        (high - low) * (1 / current_low + 1 / current_high) / 2
        for (low, current_low), (high, current_high) in zip(points, points[1:])
    )
    expected = DISCHARGE_PF * 1e-12 * integral
    assert second["discharged"] - 1.0005e-9 == pytest.approx(expected, rel=0.02)


def test_gates_against_current_charging(study, second):
    charge = CHARGE_UA * 1e-6 * (second["charged"] - 1.0005e-9)
    total_ff = charge / TT.vdd * 1e15
    report = figure(study, "node.nand.gate.XMNX_ff") + figure(study, "node.nand.gate.XMPX_ff")
    assert report == pytest.approx(total_ff, rel=0.03)


def test_overlap_against_divider(study, second):
    # The gate moves by C_overlap * VDD / 1 pF, a few millivolts.
    nmos = second["n_gate"] * DIVIDER_PF * 1e3 / TT.vdd
    pmos = (TT.vdd - second["p_gate"]) * DIVIDER_PF * 1e3 / TT.vdd
    assert figure(study, "node.s1.overlap.XMNA_ff") == pytest.approx(nmos, rel=0.02)
    assert figure(study, "node.nand.overlap.XMPA_ff") == pytest.approx(pmos, rel=0.02)


def test_fall_against_second_deck(study, second):
    fall_ps = (second["nand_half"] - second["a_half"]) * 1e12
    assert figure(study, "simulated_ps") == pytest.approx(fall_ps, rel=0.01)
