import math
import tomllib
from pathlib import Path

import pytest

from choxstack import spice
from choxstack.cdl import read_cdl
from choxstack.study import mobility

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "build" / "study" / "mobility.txt"
CELL = ROOT / "cells" / "chox_and4a.cdl"
CASES = Path(__file__).parent / "cases" / "signoff"
NFET = mobility.NFET
PFET = mobility.PFET


# STUDY OUTPUT

@pytest.fixture(scope="module")
def study():
    if not STUDY.is_file():
        pytest.fail(f"{STUDY} missing, run python -m choxstack.study.mobility > {STUDY}")
    figures = {}
    for number, line in enumerate(STUDY.read_text().splitlines(), start=1):
        name, _, value = line.partition(" = ")
        try:
            figures[name] = float(value)
        except ValueError:
            pytest.fail(f"{STUDY}:{number}: line not understood: {line!r}")
    return figures


def figure(study, name):
    if name not in study:
        pytest.fail(f"{STUDY} lacks {name}")
    return study[name]


def delay_limit_from_file():
    with open(spice.LIMITS["3v3"], "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    return next(spec["max"] for spec in specs if spec["name"] == "and4a_delay")


# WIDTH RULES

@pytest.mark.parametrize("width, rounded", [
    (0.8401, 0.85), (0.84, 0.84), (4 * 0.21, 0.84),
    (0.4199, 0.42), (0.42, 0.42), (0.4201, 0.43), (0.1, 0.42),
])
def test_round_width(width, rounded):
    assert mobility.round_width(width) == rounded


@pytest.mark.parametrize("r, first", [(2.1, 0.20), (2.0999, 0.21), (2.0, 0.21), (2.2, 0.20)])
def test_first_unit_width_just_meets_pmos_minimum(r, first):
    assert mobility.first_unit_width(r) == first
    assert r * first >= 0.42
    assert r * (first - 0.01) < 0.42


def test_unit_widths_step_by_hundredths():
    widths = mobility.unit_widths(0.2, 200)
    assert len(widths) == 200
    assert (widths[0], widths[1], widths[-1]) == (0.2, 0.21, 2.19)


def test_inverter_width_by_hand():
    # sqrt(2 um * 8 fF / (1 fF/um * (1 + 1))) = sqrt(8) um
    assert mobility.inverter_width(2.0, 1.0, 1.0, 8.0) == pytest.approx(math.sqrt(8))


def test_size_cell_by_hand():
    sizing = mobility.size_cell(0.31, 2.0, 2.0, 10.0)
    assert sizing.w1 == pytest.approx(math.sqrt(0.31 * 10 / (2.0 * 3)))  # 0.7188 um
    assert (sizing.nand4_nmos, sizing.nand4_pmos) == (1.24, 0.62)
    assert (sizing.inv_nmos, sizing.inv_pmos) == (0.72, 1.44)


def test_gate_capacitance_weights_pmos_by_r():
    assert mobility.gate_capacitance(2.0, 1.0, 2.0) == pytest.approx(4 / 3)


# WORST ARC

def arcs(value):
    return {(pin, edge): value for pin in mobility.INPUTS for edge in mobility.EDGES}


def test_worst_delay_picks_greatest_in_either_order():
    delays = arcs(0.3)
    delays["a", "rise"], delays["d", "fall"] = 0.5, 0.4
    assert mobility.worst_delay(delays) == (("a", "rise"), 0.5)
    delays["a", "rise"], delays["d", "fall"] = 0.4, 0.5
    assert mobility.worst_delay(delays) == (("d", "fall"), 0.5)


def test_worst_delay_with_missing_arc_fails():
    delays = arcs(0.3)
    del delays["c", "fall"]
    with pytest.raises(mobility.SizingError, match="c fall"):
        mobility.worst_delay(delays)


def test_missing_step_figure_is_an_error_not_zero():
    values = {f"tpd_{edge}_{pin}_4": 3e-10 for pin in mobility.INPUTS for edge in mobility.EDGES}
    del values["tpd_rise_b_4"]
    figures = spice.Figures(values, "search deck")
    with pytest.raises(spice.SpiceError, match="tpd_rise_b_4 not printed"):
        mobility.step_delays(figures, 4)


# UNIT WIDTH SEARCH

def test_search_picks_first_width_under_limit():
    candidates = mobility.unit_widths(0.2, 10)
    table = [0.7, 0.65, 0.62, 0.6 + 1e-9, 0.6 - 1e-9, 0.55, 0.5, 0.5, 0.5, 0.5]
    asked = []

    def delay_of(step):
        asked.append(step)
        return table[step]

    assert mobility.search_unit_width(candidates, 0.6, delay_of) == (4, 0.6 - 1e-9)
    assert candidates[4] == 0.24
    assert asked == [0, 1, 2, 3, 4]


def test_search_accepts_delay_equal_to_limit():
    table = [0.61, 0.6]
    assert mobility.search_unit_width([0.2, 0.21], 0.6, table.__getitem__) == (1, 0.6)


def test_search_that_runs_out_of_steps_fails():
    candidates = mobility.unit_widths(0.2, 5)
    with pytest.raises(mobility.SizingError, match="0.20 to 0.24 um meets 0.6 ns in 5 steps"):
        mobility.search_unit_width(candidates, 0.6, lambda step: 0.6 + 1e-9)


# MOBILITY FIGURES

def test_mobility_result_by_hand():
    figures = spice.Figures(
        {"idsat_n": 4e-4, "idsat_p": 2e-4, "charge_n": 6.6e-15, "charge_p": 3.3e-15}, "deck")
    result = mobility.mobility_result(figures, 3.3, True)
    assert result["r"] == pytest.approx(2.0)
    assert result["idsat_n_ua_per_um"] == pytest.approx(400 / mobility.PROBE_WIDTH_UM)
    assert result["cg_n_ff_per_um"] == pytest.approx(2.0 / mobility.PROBE_WIDTH_UM)
    assert result["cg_p_ff_per_um"] == pytest.approx(1.0 / mobility.PROBE_WIDTH_UM)


def test_missing_mobility_figure_is_an_error_not_zero():
    figures = spice.Figures({"idsat_n": 4e-4}, "deck")
    with pytest.raises(spice.SpiceError, match="idsat_p not printed"):
        mobility.mobility_result(figures, 3.3, False)


def test_reversed_current_fails():
    figures = spice.Figures({"idsat_n": 4e-4, "idsat_p": -2e-4}, "deck")
    with pytest.raises(mobility.SizingError, match="idsat_p"):
        mobility.mobility_result(figures, 3.3, False)


# DELAY LIMIT

def test_delay_limit_comes_from_locked_file():
    assert mobility.delay_limit() == delay_limit_from_file()


def test_delay_limit_without_max_fails():
    with pytest.raises(mobility.SizingError, match="and4a_delay has no max"):
        mobility.delay_limit(CASES / "delay_without_max.limits.toml")


def test_delay_limit_without_spec_fails():
    with pytest.raises(mobility.SizingError, match="no spec and4a_delay"):
        mobility.delay_limit(CASES / "corner_without_vdd.limits.toml")


def test_delay_limit_without_file_fails(tmp_path):
    with pytest.raises(mobility.SizingError, match="nokit.limits.toml"):
        mobility.delay_limit(tmp_path / "nokit.limits.toml")


# SCHEMATIC WIDTHS

def test_schematic_widths_equal_study(study):
    cell = read_cdl(CELL)["chox_and4a"]
    expected = {
        "XMNA": "nand4_nmos", "XMNB": "nand4_nmos", "XMNC": "nand4_nmos", "XMND": "nand4_nmos",
        "XMPA": "nand4_pmos", "XMPB": "nand4_pmos", "XMPC": "nand4_pmos", "XMPD": "nand4_pmos",
        "XMNX": "inv_nmos", "XMPX": "inv_pmos",
    }
    for device, role in expected.items():
        assert cell.device(device).w == figure(study, f"chox_and4a.{role}_w_um"), device
        assert cell.device(device).l == mobility.LENGTH_UM, device


def test_study_widths_follow_from_its_figures(study):
    r = figure(study, "mobility.r_3v3")
    cg = figure(study, "mobility.cg_ff_per_um")
    w0 = figure(study, "sizing.w0_um")
    sizing = mobility.size_cell(w0, r, cg)
    assert figure(study, "sizing.w1_um") == pytest.approx(sizing.w1, abs=1e-3)
    assert figure(study, "chox_and4a.nand4_nmos_w_um") == sizing.nand4_nmos
    assert figure(study, "chox_and4a.nand4_pmos_w_um") == sizing.nand4_pmos
    assert figure(study, "chox_and4a.inv_nmos_w_um") == sizing.inv_nmos
    assert figure(study, "chox_and4a.inv_pmos_w_um") == sizing.inv_pmos
    assert w0 >= figure(study, "sizing.first_w0_um") == mobility.first_unit_width(r)


def test_study_delay_meets_locked_limit(study):
    limit = delay_limit_from_file()
    assert figure(study, "sizing.limit_ns") == limit
    assert figure(study, "sizing.tpd_ss_ns") <= limit
    assert figure(study, "sizing.tpd_ss_ns") == max(
        figure(study, "sizing.tpd_rise_ss_ns"), figure(study, "sizing.tpd_fall_ss_ns"))


# SECOND SIMULATION AT TT

CHECK_WIDTH_UM = 2.0
CHARGE_CURRENT_UA = 2.0


@pytest.fixture(scope="module")
def tt_check(study, tmp_path_factory):
    corner = spice.find_corner("3v3", "tt")
    vdd = corner.vdd
    wp = round(CHECK_WIDTH_UM * figure(study, "mobility.r_3v3"), 2)
    deck = "\n".join([
        spice.deck_header("diode-connected devices and a gate charged by a current", corner),
        "Vs s 0 0",
        "Vmn s dn 0",
        f"XMN dn dn 0 0 {NFET} w={CHECK_WIDTH_UM:g} l=0.5",
        "Vmp s sp 0",
        f"XMP 0 0 sp sp {PFET} w={CHECK_WIDTH_UM:g} l=0.5",
        f"Vpw pw 0 {vdd:g}",
        f"Iq 0 gq PWL(0 0 1n 0 1.001n {CHARGE_CURRENT_UA:g}u)",
        f"XQN qo gq 0 0 {NFET} w={CHECK_WIDTH_UM:g} l=0.5",
        f"XQP qo gq pw pw {PFET} w={wp:.2f} l=0.5",
        "Rq gq 0 1e15",
        ".control",
        f"dc Vs 0 {vdd + 0.1:g} 0.05",
        f"meas dc current_n find i(vmn) at={vdd:g}",
        f"meas dc current_p find i(vmp) at={vdd:g}",
        spice.echo_figures({"current_n": "current_n", "current_p": "current_p"}),
        "tran 10p 60n",
        f"meas tran charged when v(gq)={vdd:g} rise=1",
        spice.echo_figures({"charged": "charged"}),
        "quit",
        ".endc",
        ".end",
    ])
    figures = spice.run(tmp_path_factory.mktemp("tt_check"), deck, ["current_n", "current_p", "charged"])
    return figures, wp, vdd


def test_currents_and_r_against_dc_sweep(study, tt_check):
    figures, _, _ = tt_check
    current_n = figures["current_n"] * 1e6 / CHECK_WIDTH_UM
    current_p = figures["current_p"] * 1e6 / CHECK_WIDTH_UM
    assert figure(study, "mobility.idsat_n_3v3_ua_per_um") == pytest.approx(current_n, rel=0.02)
    assert figure(study, "mobility.idsat_p_3v3_ua_per_um") == pytest.approx(current_p, rel=0.02)
    assert figure(study, "mobility.r_3v3") == pytest.approx(current_n / current_p, rel=0.02)
    assert figure(study, "mobility.r_3v3") > 1
    assert figure(study, "mobility.r_5v0") > 1


def test_gate_capacitance_against_current_charging(study, tt_check):
    figures, wp, vdd = tt_check
    # The current starts halfway through its 1 ps ramp. The 1e15 ohm bias
    # resistor only sets the gate at 0 V for the operating point and takes
    # about 3 fA of the 2 uA at the top of the swing.
    charge_fc = CHARGE_CURRENT_UA * (figures["charged"] * 1e9 - 1.0005)
    cg = charge_fc / vdd / (CHECK_WIDTH_UM + wp)
    assert figure(study, "mobility.cg_ff_per_um") == pytest.approx(cg, rel=0.03)


# SECOND SIMULATION AT SS

def test_schematic_delay_at_ss_against_study(study, tmp_path):
    corner = spice.find_corner("3v3", "ss")
    vdd = corner.vdd
    half = vdd / 2
    ramp = mobility.RAMP_NS
    lines = [
        spice.deck_header("chox_and4a schematic, one instance per input", corner),
        f'.include "{CELL}"',
        f"Vpw vpw 0 {vdd:g}",
        f"Vin in 0 PULSE(0 {vdd:g} 2n {ramp:g}n {ramp:g}n 4n 20n)",
    ]
    for pin in "ABCD":
        pins = ["in" if other == pin else "vpw" for other in "ABCD"]
        lines += [
            f"X{pin} {' '.join(pins)} out{pin} vpw 0 chox_and4a",
            f"C{pin} out{pin} 0 {mobility.LOAD_FF:g}f",
        ]
    lines += [
        ".control",
        "tran 2p 12n",
        f"meas tran in_rise when v(in)={half:g} rise=1",
        f"meas tran in_fall when v(in)={half:g} fall=1",
    ]
    names = ["in_rise", "in_fall"]
    for pin in "ABCD":
        for edge in ("rise", "fall"):
            lines.append(f"meas tran out{pin}_{edge} when v(out{pin})={half:g} {edge}=1")
            names.append(f"out{pin}_{edge}")
    lines += [spice.echo_figures({name: name for name in names}), "quit", ".endc", ".end"]
    figures = spice.run(tmp_path / "ss_check", "\n".join(lines), names)

    rise = max(figures[f"out{pin}_rise"] - figures["in_rise"] for pin in "ABCD") * 1e9
    fall = max(figures[f"out{pin}_fall"] - figures["in_fall"] for pin in "ABCD") * 1e9
    assert figure(study, "sizing.tpd_rise_ss_ns") == pytest.approx(rise, rel=0.02)
    assert figure(study, "sizing.tpd_fall_ss_ns") == pytest.approx(fall, rel=0.02)
    assert figure(study, "sizing.tpd_ss_ns") == pytest.approx(max(rise, fall), rel=0.02)
