import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

from choxstack import spice
from choxstack.layout.lcnetlist import fingers
from choxstack.study import stage_ratio
from choxstack.study.stage_ratio import Chain, Device, Edges, Fit, Layout, Sleep, Stage, StageRatioError, Taper

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "stage_ratio"
REPORT = ROOT / "build" / "study" / "stage_ratio.txt"
ROWS = {"nmos": 1.3, "pmos": 1.7}
EPSILON = 1e-9


def read_report(lines, source):
    figures = {}
    for number, line in enumerate(lines, start=1):
        name, separator, value = line.partition(" = ")
        if not separator:
            pytest.fail(f"{source}:{number}: line not understood: {line!r}")
        figures[name] = value
    return figures


def built_report():
    if not REPORT.is_file():
        pytest.fail(f"{REPORT} missing, run python -m choxstack.study.stage_ratio > {REPORT.relative_to(ROOT)}")
    return read_report(REPORT.read_text().splitlines(), REPORT)


def value(report, name):
    if name not in report:
        pytest.fail(f"the stage-ratio report lacks {name}")
    try:
        return float(report[name])
    except ValueError:
        pytest.fail(f"the stage-ratio report gives {name} as {report[name]!r}, not a number")


def device(width, length=0.5, kind="nmos"):
    return Device(width, length, tuple(fingers(width, ROWS[kind])))


def stage(nmos, pmos, length=0.5):
    return Stage(device(nmos, length), device(pmos, kind="pmos"))


# SOLVER

def test_optimum_holds_the_notes_example():
    assert round(stage_ratio.optimum_ratio(0.215), 2) == 2.93


def test_optimum_by_hand():
    # 3.5911 (ln 3.5911 - 1) = 1.0000, and k = 0 leaves the notes' first answer, e
    assert stage_ratio.optimum_ratio(1.0) == pytest.approx(3.5911, abs=5e-5)
    assert stage_ratio.optimum_ratio(0.0) == pytest.approx(math.e, rel=1e-12)


def test_optimum_satisfies_its_equation_far_from_the_notes():
    for k in (0.69, 5.0, 40.0):
        a = stage_ratio.optimum_ratio(k)
        assert a == pytest.approx(math.exp((k + a) / a), rel=1e-9)


def test_optimum_of_negative_k_fails():
    with pytest.raises(StageRatioError, match="k = -0.1: the self-loading ratio must be positive"):
        stage_ratio.optimum_ratio(-0.1)


def test_optimum_short_of_steps_fails():
    with pytest.raises(StageRatioError, match="did not converge in 1 steps"):
        stage_ratio.optimum_ratio(0.8, steps=1)


# STAGE COUNT

A = 3.4


@pytest.mark.parametrize("power, side, count", [
    (3, -1, 2), (3, +1, 4),
    (5, -1, 4), (5, +1, 6),
    (7, -1, 6), (7, +1, 8),
])
def test_count_changes_exactly_at_odd_powers_of_a(power, side, count):
    y = A ** power * (1 + side * EPSILON)
    assert stage_ratio.stage_count(y, A)[1] == count


@pytest.mark.parametrize("power, side, count", [(1, +1, 2), (9, -1, 8)])
def test_count_just_inside_its_bounds(power, side, count):
    assert stage_ratio.stage_count(A ** power * (1 + side * EPSILON), A) == (pytest.approx(power), count)


@pytest.mark.parametrize("power, side, count", [(1, -1, 0), (9, +1, 10)])
def test_count_just_past_its_bounds_fails(power, side, count):
    with pytest.raises(StageRatioError, match=f"gives {count} stages, no even count from 2 to 8"):
        stage_ratio.stage_count(A ** power * (1 + side * EPSILON), A)


def test_load_below_the_first_stage_fails():
    with pytest.raises(StageRatioError, match="y = 0.95: the load is below the first stage"):
        stage_ratio.taper(0.8, 1.9, 2.0)


def test_taper_by_hand():
    # k = 1 gives a = 3.5911, and y = 320 / 2 = 160 gives ln y / ln a = 3.98
    tapered = stage_ratio.taper(1.0, 320.0, 2.0)
    assert tapered.y == 160
    assert tapered.exact == pytest.approx(math.log(160) / math.log(3.5911), rel=1e-4)
    assert tapered.stages == 4
    assert tapered.ratio == pytest.approx(160 ** 0.25)
    assert tapered.ratio ** 4 == pytest.approx(tapered.y)


# FIT

def line_points(tp, tf, offsets, fanouts=(1.0, 2.0, 3.0, 4.0), skew=5e-12):
    # Rise and fall lie the same distance either side of their mean.
    return [(fanout, tp + tf * fanout + offset + skew, tp + tf * fanout + offset - skew)
            for fanout, offset in zip(fanouts, offsets)]


def test_fit_by_hand():
    fit = stage_ratio.fit_line(("3v3", "tt"), line_points(26.5e-12, 38.7e-12, (0, 0, 0, 0)))
    assert fit.tp == pytest.approx(26.5e-12)
    assert fit.tf == pytest.approx(38.7e-12)
    assert fit.k == pytest.approx(26.5 / 38.7)
    assert max(fit.residuals()) == pytest.approx(0, abs=1e-9)


def residual_points(share):
    # Offsets of +d, -d, -d, +d are orthogonal to the line, so the fit is the
    # line itself, and the worst residual is d over the first point, 20 ps + d.
    offset = 20e-12 * share / (1 - share)
    return line_points(10e-12, 10e-12, (offset, -offset, -offset, offset))


def test_fit_residual_just_inside_its_limit_passes():
    fit = stage_ratio.fit_line(("3v3", "ss"), residual_points(0.0299))
    assert fit.tp == pytest.approx(10e-12)
    assert max(fit.residuals()) == pytest.approx(0.0299)


def test_fit_residual_just_past_its_limit_fails():
    with pytest.raises(StageRatioError, match=r"fit at ss 3v3: residual 3.01% at f = 1, past 3% of the stage delay"):
        stage_ratio.fit_line(("3v3", "ss"), residual_points(0.0301))


@pytest.mark.parametrize("order", [1, -1])
def test_fit_names_the_worst_point_in_either_order(order):
    with pytest.raises(StageRatioError, match="residual 3.01% at f = 1,"):
        stage_ratio.fit_line(("3v3", "ss"), residual_points(0.0301)[::order])


def test_fit_with_a_negative_delay_fails():
    points = line_points(10e-12, 10e-12, (0, 0, 0, 0))
    points[2] = (3.0, -1e-12, 40e-12)
    with pytest.raises(StageRatioError, match="stage delay at f = 3 is not positive"):
        stage_ratio.fit_line(("3v3", "ss"), points)


def test_fit_of_two_points_fails():
    with pytest.raises(StageRatioError, match="2 fan-outs, at least 3 needed"):
        stage_ratio.fit_line(("3v3", "ss"), line_points(10e-12, 10e-12, (0, 0))[:2])


# WIDTHS

def test_chain_widths_by_hand():
    tapered = Taper(0.8, 3.43, 322.0, 2.1, 4.08, 4, 3.0)
    chain = stage_ratio.size_chain(2.0, tapered, 1.5, ROWS)
    nmos = [(item.nmos.width, item.nmos.length) for item in chain.stages]
    pmos = [(item.pmos.width, item.pmos.length) for item in chain.stages]
    assert nmos == [(0.63, 0.8), (1.26, 0.5), (5.67, 0.8), (11.34, 0.5)]
    assert pmos == [(0.84, 0.5), (2.52, 0.5), (7.56, 0.5), (22.68, 0.5)]
    assert [len(item.nmos.fingers) for item in chain.stages] == [1, 1, 5, 9]
    assert [len(item.pmos.fingers) for item in chain.stages] == [1, 2, 5, 14]
    assert all(max(item.nmos.fingers) <= 1.3 and max(item.pmos.fingers) <= 1.7 for item in chain.stages)


def test_no_width_under_the_minimum():
    tapered = Taper(0.8, 3.43, 322.0, 2.1, 4.08, 4, 3.0)
    chain = stage_ratio.size_chain(0.5, tapered, 1.0, ROWS)
    assert chain.stages[0].pmos.width == 0.42


@pytest.mark.parametrize("count, sleeping", [(2, {1}), (4, {1, 3}), (6, {3, 5}), (8, {5, 7})])
def test_sleep_stages_are_n_minus_1_and_n_minus_3(count, sleeping):
    assert stage_ratio.sleep_stages(count) == sleeping


def test_off_device_alternates_from_the_first_stage():
    chain = Chain(2.0, (stage(1, 2),) * 4)
    assert [chain.off_kind(index) for index in range(4)] == ["nmos", "pmos", "nmos", "pmos"]


# LIMITS

def test_rows_come_from_both_locked_files():
    bounds = {(limit.row, limit.supply, limit.corner): limit.bounds() for limit in stage_ratio.read_limits()}
    assert bounds == {
        ("busdrv4s_edge_balance", "3v3", "tt"): (0.832, 1.2),
        ("busdrv4s_sleep_current", "3v3", "ff"): (None, 4.8),
        ("busdrv4s_edge_balance", "5v0", "tt"): (0.78, 1.2768),
        ("busdrv4s_sleep_current", "5v0", "ff"): (None, 43.2),
    }


def test_rows_without_the_row_fail():
    with pytest.raises(StageRatioError, match="no spec busdrv4s_nothing"):
        stage_ratio.read_limits(rows=("busdrv4s_nothing",))


def test_rows_of_another_corner_fail(tmp_path):
    text = spice.LIMITS["3v3"].read_text()
    start = text.index('name = "busdrv4s_edge_balance"')
    end = text.index("[[spec]]", start)
    path = tmp_path / "limits.toml"
    path.write_text(text[:start] + text[start:end].replace('corners = ["tt"]', 'corners = ["ss"]') + text[end:])
    with pytest.raises(StageRatioError, match=r"busdrv4s_edge_balance is judged at \['ss'\]"):
        stage_ratio.read_limits({"3v3": path})


def results_of(ratio_3v3=1.0, ratio_5v0=1.0, sleep_3v3=1.0, sleep_5v0=40.0):
    return {("3v3", "tt"): Edges(ratio_3v3, 1.0, 3.0), ("5v0", "tt"): Edges(ratio_5v0, 1.0, 3.0),
            ("3v3", "ff"): Sleep(sleep_3v3, (sleep_3v3,)), ("5v0", "ff"): Sleep(sleep_5v0, (sleep_5v0,))}


@pytest.mark.parametrize("changes, missed", [
    ({"ratio_3v3": 0.832 - 1e-4}, "busdrv4s_edge_balance at tt 3v3: 0.8319 under 0.832"),
    ({"ratio_3v3": 0.832 + 1e-4}, None),
    ({"ratio_3v3": 1.2 + 1e-4}, "busdrv4s_edge_balance at tt 3v3: 1.2 over 1.2"),
    ({"ratio_3v3": 1.2 - 1e-4}, None),
    ({"ratio_5v0": 0.78 - 1e-4}, "busdrv4s_edge_balance at tt 5v0: 0.7799 under 0.78"),
    ({"ratio_5v0": 1.2768 + 1e-4}, "busdrv4s_edge_balance at tt 5v0: 1.277 over 1.277"),
    ({"ratio_5v0": 1.2768 - 1e-4}, None),
    ({"sleep_3v3": 4.8 + 1e-3}, "busdrv4s_sleep_current at ff 3v3: 4.801 pA over 4.8 pA"),
    ({"sleep_3v3": 4.8 - 1e-3}, None),
    ({"sleep_5v0": 43.2 + 1e-2}, "busdrv4s_sleep_current at ff 5v0: 43.21 pA over 43.2 pA"),
    ({"sleep_5v0": 43.2 - 1e-2}, None),
])
def test_rows_just_inside_and_just_past(changes, missed):
    problems = stage_ratio.candidate_problems(results_of(**changes), stage_ratio.read_limits())
    if missed is None:
        assert problems == []
    else:
        [problem] = problems
        assert problem.startswith(missed)


# CHOICE OF R

@pytest.mark.parametrize("candidates, chosen", [
    ([(2.0, 1.00, []), (3.0, 0.95, [])], 3.0),
    ([(3.0, 0.95, []), (2.0, 1.00, [])], 3.0),
    ([(2.0, 0.95, []), (3.0, 1.00, [])], 2.0),
    ([(3.0, 1.00, []), (2.0, 0.95, [])], 2.0),
])
def test_least_worst_edge_is_chosen_in_either_order(candidates, chosen):
    assert stage_ratio.choose_ratio(candidates) == chosen


@pytest.mark.parametrize("candidates, chosen", [
    ([(2.0, 1.0, []), (3.0, 0.991, [])], 2.0),
    ([(3.0, 0.991, []), (2.0, 1.0, [])], 2.0),
    ([(2.0, 1.0, []), (3.0, 0.989, [])], 3.0),
    ([(3.0, 0.989, []), (2.0, 1.0, [])], 3.0),
])
def test_delays_within_one_percent_go_to_the_smaller_r(candidates, chosen):
    assert stage_ratio.choose_ratio(candidates) == chosen


def test_a_candidate_that_misses_a_row_is_not_chosen():
    candidates = [(2.0, 1.0, []), (3.3, 0.9, ["busdrv4s_sleep_current at ff 5v0: 62 pA over 57.6 pA"])]
    assert stage_ratio.choose_ratio(candidates) == 2.0


@pytest.mark.parametrize("candidates", [
    [(2.0, 1.0, ["one", "two"]), (3.0, 0.9, ["three"])],
    [(3.0, 0.9, ["three"]), (2.0, 1.0, ["one", "two"])],
])
def test_no_candidate_names_the_nearest_miss_in_either_order(candidates):
    with pytest.raises(StageRatioError, match="no r from 2 to 3 meets every row; the nearest, r = 3, misses three"):
        stage_ratio.choose_ratio(candidates)


@pytest.mark.parametrize("parts", [(1.29, 1.285, 1.285), (1.285, 1.285, 1.29)])
def test_finger_width_is_the_widest_in_either_order(parts):
    assert Device(3.86, 0.5, parts).finger_width == 1.29


@pytest.mark.parametrize("rise, fall, worst", [(1.0, 0.9, 1.0), (0.9, 1.0, 1.0)])
def test_worst_edge_in_either_order(rise, fall, worst):
    edges = Edges(rise, fall, 3.0)
    assert edges.worst_ns == worst
    assert edges.rise_fall_ratio == pytest.approx(rise / fall)


# LIBERTY

def test_tile_capacitance_by_hand():
    assert stage_ratio.tile_capacitance(CASES / "tile.lib") == (20.0, 14.0)
    assert stage_ratio.tile_capacitance(CASES / "tile_pf.lib") == pytest.approx((20.0, 14.0))


@pytest.mark.parametrize("case, message", [
    ("missing.lib", "missing.lib: file not found"),
    ("garbled.lib", "garbled.lib: unreadable Liberty"),
    ("no_cell.lib", "no_cell.lib: no cell chox_and4a_tile4"),
    ("no_pin.lib", "no_pin.lib: chox_and4a_tile4 has no pin EN"),
    ("no_capacitance.lib", "no_capacitance.lib: pin EN of chox_and4a_tile4 has no capacitance"),
    ("range_past.lib", "the range of EN runs to 20.1, past its capacitance 15.8"),
])
def test_bad_liberty_fails(case, message):
    with pytest.raises(StageRatioError, match=message):
        stage_ratio.tile_capacitance(CASES / case)


@pytest.mark.parametrize("rise, fall", [((14.0, 20.0), (14.5, 19.9)), ((14.5, 20.0), (14.0, 19.9))])
def test_tile_range_takes_the_least_of_either_edge(tmp_path, rise, fall):
    text = (CASES / "tile.lib").read_text()
    text = text.replace("rise_capacitance_range (14.0, 20.0)", f"rise_capacitance_range ({rise[0]}, {rise[1]})")
    text = text.replace("fall_capacitance_range (14.5, 19.9)", f"fall_capacitance_range ({fall[0]}, {fall[1]})")
    path = tmp_path / "tile.lib"
    path.write_text(text)
    assert stage_ratio.tile_capacitance(path) == (20.0, 14.0)


def test_committed_liberty_gives_every_slice_open():
    capacitance, least = stage_ratio.tile_capacitance()
    assert capacitance == pytest.approx(20.1, abs=0.1)
    assert least < capacitance


def test_command_with_a_missing_liberty_exits_non_zero():
    result = subprocess.run([sys.executable, "-m", "choxstack.study.stage_ratio", "--liberty", str(CASES / "none.lib")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "none.lib: file not found" in result.stderr
    assert result.stdout == ""


# SCHEMATIC AND EXTRACTION

@pytest.fixture()
def chain_case():
    return stage_ratio.committed_chain(CASES / "chain.cdl", ROWS)


def test_committed_chain_by_hand(chain_case):
    chain, _ = chain_case
    assert [(item.nmos.width, item.nmos.length, len(item.nmos.fingers)) for item in chain.stages] == [
        (0.6, 0.8, 1), (1.5, 0.5, 2), (7.5, 0.8, 6), (18, 0.5, 14)]
    assert [(item.pmos.width, item.pmos.length, len(item.pmos.fingers)) for item in chain.stages] == [
        (0.84, 0.5, 1), (3, 0.5, 2), (10.4, 0.5, 7), (36, 0.5, 22)]


def test_committed_chain_of_stage_subcircuits_equals_the_flat_one(chain_case):
    chain, flat = chain_case
    stages, cell = stage_ratio.committed_chain(CASES / "stages.cdl", ROWS)
    assert stages == chain
    assert cell.ports == ("A", "X", "VPWR", "VGND")
    assert sorted((item.drain, item.gate, item.source) for item in cell.devices) == sorted(
        (item.drain, item.gate, item.source) for item in flat.devices)


@pytest.mark.parametrize("old, new, message", [
    ("XS3 n2 n3 VPWR VGND chox_busdrv4s_s3", "XS3 n2 n3 VPWR VGND chox_busdrv4s_s9",
     "XS3 names chox_busdrv4s_s9, which the file does not define"),
    ("XS3 n2 n3 VPWR VGND chox_busdrv4s_s3", "XS3 n2 n3 VPWR chox_busdrv4s_s3",
     "XS3 has 3 nodes, chox_busdrv4s_s3 has 4"),
    ("sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5", "sky130_fd_pr__nfet_g5v0d10v5 l=0.5",
     "stages.cdl:.*XMN has no positive w"),
    ("XS4 n3 X VPWR VGND chox_busdrv4s_s4", "XS4 n3 X VPWR VGND chox_busdrv4s_s4 m=2",
     "chox_busdrv4s holds 'XS4 n3 X VPWR VGND chox_busdrv4s_s4 m=2' among instances of stages"),
])
def test_bad_stage_subcircuits_fail(tmp_path, old, new, message):
    text = (CASES / "stages.cdl").read_text()
    assert old in text
    path = tmp_path / "stages.cdl"
    path.write_text(text.replace(old, new))
    with pytest.raises(StageRatioError, match=message):
        stage_ratio.committed_chain(path, ROWS)


def test_committed_chain_in_fingers_adds_them(tmp_path):
    text = (CASES / "chain.cdl").read_text().replace(
        "XMN4 X n3 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=18 l=0.5",
        "XMN4 X n3 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5\n"
        "XMN4b VGND n3 X VGND sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5")
    path = tmp_path / "chain.cdl"
    path.write_text(text)
    chain, _ = stage_ratio.committed_chain(path, ROWS)
    assert chain.stages[3].nmos.width == 18
    assert len(chain.stages[3].nmos.fingers) == 14


@pytest.mark.parametrize("old, new, message", [
    ("XMP2 n2 n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5\n", "", "the stage on n1 is not an inverter"),
    ("XMN4 X n3", "XMN4 n4 n3", "the stage on n3 drives X, n4"),
    (".SUBCKT chox_busdrv4s A X VPWR VGND", ".SUBCKT chox_busdrv4s A X VGND VPWR", "ports A X VGND VPWR"),
    ("XMN3 n3 n2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=0.8",
     "XMN3 n3 n2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=0.8\n"
     "XMN9 n9 n8 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5", "XMN9 lie outside the chain"),
    ("XMN1 n1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5", "XMN1 n1 A VGND VGND sky130_fd_pr__nfet_01v8",
     "XMN1 is a sky130_fd_pr__nfet_01v8"),
])
def test_schematic_off_the_chain_fails(tmp_path, old, new, message):
    text = (CASES / "chain.cdl").read_text()
    assert old in text
    path = tmp_path / "chain.cdl"
    path.write_text(text.replace(old, new))
    with pytest.raises(StageRatioError, match=message):
        stage_ratio.committed_chain(path, ROWS)


def test_differences_within_and_past_a_hundredth(chain_case):
    chain, _ = chain_case
    near = Chain(2.0, (Stage(device(0.62, 0.8), chain.stages[0].pmos), *chain.stages[1:]))
    assert stage_ratio.differences(near, chain) == []
    far = Chain(2.0, (Stage(device(0.63, 0.8), chain.stages[0].pmos), *chain.stages[1:]))
    assert stage_ratio.differences(far, chain) == ["stage 1 NMOS is 0.6 um wide, the study chose 0.63"]
    short = Chain(2.0, (Stage(device(0.6, 0.5), chain.stages[0].pmos), *chain.stages[1:]))
    assert stage_ratio.differences(short, chain) == ["stage 1 NMOS has L = 0.8 um, the study chose 0.5"]
    # 14 fingers of the 1.3 um row hold 18.2 um exactly
    held = Chain(None, (*chain.stages[:3], Stage(device(18.2), chain.stages[3].pmos)))
    split = Chain(2.0, (*chain.stages[:3], Stage(device(18.21), chain.stages[3].pmos)))
    assert stage_ratio.differences(split, held) == ["stage 4 NMOS has 14 fingers, the study chose 15"]
    assert stage_ratio.differences(Chain(2.0, chain.stages[:2]), chain) == ["4 stages committed, 2 chosen"]


def test_extracted_layout_per_um_by_hand(chain_case):
    _, cell = chain_case
    layout = stage_ratio.extracted_layout(CASES / "chain.spice", cell, 0.25)
    # Stage 4 NMOS: X side 3.6 + 1.8 and VGND side 4.5 + 2.7 um2 over 18 um
    assert layout.per_um[3, "nmos"] == pytest.approx((0.3, 0.4, 40 / 18, 40 / 18))
    # Stage 4 PMOS, drawn with its drain on VPWR: X side 9 + 7.2, VPWR side 9 + 10.8 um2 over 36 um
    assert layout.per_um[3, "pmos"] == pytest.approx((0.45, 0.55, 80 / 36, 80 / 36))
    # Stage 2 NMOS, extracted with its drain on VGND
    assert layout.per_um[1, "nmos"] == pytest.approx((0.5, 0.4, 4 / 1.5, 4 / 1.5))
    assert layout.junction(3, "nmos", 1.5) == pytest.approx((0.45, 0.6, 40 / 12, 40 / 12))
    assert layout.input_wiring_ff == pytest.approx(0.6)
    wiring = {(first, second): farads for first, second, farads in layout.wiring}
    assert wiring == pytest.approx({(0, "0"): 0.5e-15, (0, 1): 0.1e-15, (1, "0"): 0.3e-15, (3, "vpwr"): 0.2e-15,
                                    (4, "0"): 2e-15})


def test_extraction_wiring_lands_on_the_chain_nodes(chain_case):
    chain, cell = chain_case
    layout = stage_ratio.extracted_layout(CASES / "chain.spice", cell, 0.25)
    lines = stage_ratio.chain_lines("c0", chain, layout, "c0_pwr")
    assert "Cc0_w1 c0_0 c0_1 1e-16" in lines
    assert "Cc0_w3 c0_3 c0_pwr 2e-16" in lines
    assert "Cc0_w4 c0_4 0 2e-15" in lines
    assert ("Xc0_4n_0 c0_4 c0_3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.285 l=0.5 ad=0.3855 as=0.514"
            f" pd={40 / 18 * 1.285:.6g} ps={40 / 18 * 1.285:.6g} m=12") in lines


def test_extraction_with_a_capacitor_off_the_chain_fails(tmp_path, chain_case):
    _, cell = chain_case
    path = tmp_path / "chain.spice"
    path.write_text((CASES / "chain.spice").read_text().replace("C4 X VGND 2f", "C4 X stray 2f"))
    with pytest.raises(StageRatioError, match="C4 is on stray, which the schematic lacks"):
        stage_ratio.extracted_layout(path, cell, 0.25)


def test_garbled_extraction_fails(tmp_path, chain_case):
    _, cell = chain_case
    path = tmp_path / "chain.spice"
    path.write_text((CASES / "chain.spice").read_text().replace(".ends chox_busdrv4s\n", ""))
    with pytest.raises(StageRatioError, match="chain.spice:2: .subckt chox_busdrv4s has no .ends"):
        stage_ratio.extracted_layout(path, cell, 0.25)


def test_extraction_without_a_device_fails(tmp_path, chain_case):
    _, cell = chain_case
    path = tmp_path / "chain.spice"
    path.write_text("\n".join(line for line in (CASES / "chain.spice").read_text().splitlines()
                              if not line.startswith("X4 ")) + "\n")
    with pytest.raises(StageRatioError, match="no extracted device matches XMN3"):
        stage_ratio.extracted_layout(path, cell, 0.25)


@pytest.fixture()
def no_default_extraction(monkeypatch, tmp_path):
    monkeypatch.setattr(stage_ratio, "EXTRACTED", tmp_path / "none" / "chox_busdrv4s.spice")


def test_study_without_extraction_says_so(no_default_extraction, tmp_path):
    study = stage_ratio.Study(CASES / "tile.lib", CASES / "none.cdl", runs=tmp_path)
    assert study.layout.per_um is None
    assert study.layout.source.startswith("schematic, ")
    assert study.layout.source.endswith("chox_busdrv4s.spice not found")
    assert study.committed is None


def test_study_with_extraction_reads_it(no_default_extraction, tmp_path):
    study = stage_ratio.Study(CASES / "tile.lib", CASES / "chain.cdl", CASES / "chain.spice", runs=tmp_path)
    assert study.layout.source == str((CASES / "chain.spice").relative_to(ROOT))
    assert study.layout.per_um[0, "nmos"] == pytest.approx((0.5, 0.4, 2.2 / 0.6, 2 / 0.6))
    assert len(study.committed.stages) == 4


def test_study_with_a_named_missing_extraction_fails(no_default_extraction, tmp_path):
    with pytest.raises(StageRatioError, match="none.spice: file not found"):
        stage_ratio.Study(CASES / "tile.lib", CASES / "chain.cdl", CASES / "none.spice", runs=tmp_path)


def test_study_with_an_extraction_and_no_schematic_fails(no_default_extraction, tmp_path):
    with pytest.raises(StageRatioError, match="none.cdl: file not found, and the extraction needs it"):
        stage_ratio.Study(CASES / "tile.lib", CASES / "none.cdl", CASES / "chain.spice", runs=tmp_path)


# DECKS

def test_schematic_junctions_by_rule():
    layout = Layout("schematic", 0.25)
    assert layout.junction(0, "nmos", 1.2) == pytest.approx((0.3, 0.3, 2.9, 2.9))
    assert stage_ratio.diffusion_depth() == 0.25  # (1.0 um gate pitch - 0.5 um gate) / 2


def test_equal_fingers_share_a_line():
    lines = stage_ratio.device_lines("s4n", "nmos", device(18), "x", "g", "0", lambda width: (0, 0, 0, 0))
    assert [line.split()[6] for line in lines] == ["w=1.285", "w=1.29"]
    assert [line.split()[-1] for line in lines] == ["m=12", "m=2"]


def test_fit_deck_times_the_second_stage():
    corner = spice.find_corner("3v3", "ss")
    chains = [(fanout, stage_ratio.fit_chain(fanout, ROWS)) for fanout in (2.0, 6.0)]
    lines = stage_ratio.fit_deck(corner, chains, Layout("schematic", 0.25)).splitlines()
    assert lines[0] == "chox stage delay fit at ss, 3 V, 125 C"
    assert "meas tran f1_rise trig v(f1_1) val=1.5 fall=1 targ v(f1_2) val=1.5 rise=1" in lines
    assert "meas tran f1_fall trig v(f1_1) val=1.5 rise=1 targ v(f1_2) val=1.5 fall=1" in lines
    assert not any(line.startswith("Xshort") for line in lines)
    widths = [float(line.split()[6][2:]) * int(line.split()[-1][2:]) for line in lines if line.startswith("Xf1_4n")]
    assert sum(widths) == pytest.approx(0.42 * 6 ** 3, abs=0.006)
    tt = stage_ratio.fit_deck(spice.find_corner("3v3", "tt"), chains, Layout("schematic", 0.25), True).splitlines()
    assert "Xlong long_d vpwr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8" in tt


def test_sleep_deck_holds_every_off_device_across_the_supply():
    corner = spice.find_corner("3v3", "ff")
    chain = Chain(2.0, (stage(0.6, 0.84, 0.8), stage(1.5, 3.0)))
    lines = stage_ratio.chain_deck(corner, [chain], Layout("schematic", 0.25), 322.0, True).splitlines()
    assert lines[0] == "chox_busdrv4s candidates, sleep at ff, 3.6 V, 0 C"
    assert "Vin_c0 c0_0 0 0" in lines and "op" in lines
    assert not any(line.startswith("tran") for line in lines)
    assert "Vc0_off1 c0_off1_d 0 3.6" in lines
    assert any(line.startswith("Xc0_off1_0 c0_off1_d 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.8") for line in lines)
    assert "Vc0_off2_s c0_off2_s 0 3.6" in lines
    assert any(line.startswith("Xc0_off2_0 c0_off2_d c0_off2_s c0_off2_s c0_off2_s sky130_fd_pr__pfet")
               for line in lines)
    assert "let c0_off1 = -i(vc0_off1)" in lines and "let c0_off2 = i(vc0_off2)" in lines
    assert "Cload_c0 c0_2 0 322f" in lines


# READING THE RUNS

CHAINS = [Chain(2.0, (stage(0.6, 0.84, 0.8), stage(1.5, 3.0))), Chain(3.0, (stage(0.6, 1.26, 0.8), stage(1.5, 4.5)))]


def edge_figures(**changes):
    figures = {"c0_rise": 1.0e-9, "c0_fall": 0.9e-9, "c0_charge": -9.9e-15,
               "c1_rise": 0.8e-9, "c1_fall": 1.1e-9, "c1_charge": -1.2e-14, "end_ns": 11.0}
    for name, change in changes.items():
        if change is None:
            del figures[name]
        else:
            figures[name] = change
    return spice.Figures(figures, "deck")


def test_chain_edges_by_hand():
    first, second = stage_ratio.chain_edges(edge_figures(), CHAINS, 3.3)
    assert (first.rise_ns, first.fall_ns, first.worst_ns) == pytest.approx((1.0, 0.9, 1.0))
    assert (second.worst_ns, second.rise_fall_ratio) == pytest.approx((1.1, 0.8 / 1.1))
    assert first.cin_ff == pytest.approx(3.0)


@pytest.mark.parametrize("changes, error, message", [
    ({"c1_fall": None}, spice.SpiceError, "deck: figure c1_fall not printed"),
    ({"end_ns": 4.0}, StageRatioError, "the transient stopped at 4 ns, not 11 ns"),
    ({"c0_rise": -1e-10}, StageRatioError, "r = 2 delays -0.1 and 0.9 ns are not both positive"),
    ({"c1_charge": 1e-15}, StageRatioError, "c1_charge draws no charge"),
])
def test_bad_chain_figures_fail(changes, error, message):
    with pytest.raises(error, match=message):
        stage_ratio.chain_edges(edge_figures(**changes), CHAINS, 3.3)


def test_sleep_figures_by_hand_and_missing():
    figures = {"c0_off1": 1e-12, "c0_off2": 2e-14, "c0_chain": 1.05e-12,
               "c1_off1": 1e-12, "c1_off2": 3e-14, "c1_chain": 1.06e-12}
    first, _ = stage_ratio.chain_sleep(spice.Figures(figures, "deck"), CHAINS)
    assert first.sleep_pa == pytest.approx(1.05)
    assert first.stages_pa == pytest.approx((1.0, 0.02))
    del figures["c1_off2"]
    with pytest.raises(spice.SpiceError, match="figure c1_off2 not printed"):
        stage_ratio.chain_sleep(spice.Figures(figures, "deck"), CHAINS)


def test_fit_figures_missing_a_point_fail():
    figures = spice.Figures({"f0_rise": 1e-10, "f0_fall": 1e-10, "end_ns": 7.0}, "deck")
    with pytest.raises(spice.SpiceError, match="figure f1_rise not printed"):
        stage_ratio.fit_points(figures, (2.0, 4.0))


def test_on_currents_the_wrong_way_round_fail():
    with pytest.raises(StageRatioError, match="L = 0.8 um carries no less than L = 0.5 um"):
        stage_ratio.on_current_ratio(spice.Figures({"on_short": 1e-4, "on_long": 2e-4}, "deck"))


@pytest.mark.parametrize("script, message", [("ngspice_failed", "aborted"), ("ngspice_silent", "not printed")])
def test_bad_ngspice_output_fails(no_default_extraction, fake_ngspice, tmp_path, script, message):
    study = stage_ratio.Study(CASES / "tile.lib", CASES / "none.cdl", runs=tmp_path)
    fake_ngspice(CASES / script)
    with ThreadPoolExecutor(max_workers=1) as pool:
        with pytest.raises(spice.SpiceError, match=rf"stage_ratio/fit_\w+/deck\.spice.*{message}"):
            study.run_fits(pool)


# REPORT

def small_study(chain=None):
    # Points on 30 ps + 50 ps f, with rise and fall 10 ps either side
    fit = Fit(("3v3", "ss"), ((2.0, 1.4e-10, 1.2e-10), (4.0, 2.4e-10, 2.2e-10), (5.0, 2.9e-10, 2.7e-10),
                              (6.0, 3.4e-10, 3.2e-10)), 3e-11, 5e-11)
    chain = chain or Chain(2.0, (stage(0.61, 0.84, 0.8), stage(2.1, 4.2)))
    count = len(chain.stages)
    return SimpleNamespace(
        layout=Layout("schematic, build/extracted/chox_busdrv4s.spice not found", 0.25), tile_ff=20.0,
        tile_least_ff=14.0, taper=Taper(0.6, 3.27, 320.0, 2.0, math.log(160) / math.log(3.27), count,
                                        160 ** (1 / count)),
        fits={key: fit for key in stage_ratio.DELAY_CORNERS}, on_currents=(3.5e-4, 2.4e-4), widening=3.5 / 2.4,
        limits=stage_ratio.read_limits(), chains=[chain],
        edges={key: [Edges(1.0, 0.9, 2.9)] for key in stage_ratio.DELAY_CORNERS},
        sleep={key: [Sleep(1.2, (1.0,) + (0.1,) * (count - 1))] for key in stage_ratio.SLEEP_CORNERS},
        problems=[[]], chosen=0, committed=Chain(None, chain.stages), schematic=ROOT / "cells" / "chox_busdrv4s.cdl",
        timer=stage_ratio.Timer({"fit_3v3_ss": 9.84}))


def small_report(chain=None):
    return read_report(stage_ratio.report_lines(small_study(chain)), "small")


def test_report_lines_by_hand():
    report = small_report()
    assert report["load.source"] == "schematic, build/extracted/chox_busdrv4s.spice not found"
    assert value(report, "fit.3v3_ss.tp_ps") == 30
    assert value(report, "fit.3v3_ss.f4.rise_ps") == 240
    assert value(report, "taper.y") == 160
    assert value(report, "chosen.r") == 2
    assert value(report, "chox_busdrv4s.stage1.nmos_w_um") == 0.61
    assert value(report, "chox_busdrv4s.stage1.nmos_l_um") == 0.8
    assert value(report, "chox_busdrv4s.stage2.pmos_fingers") == 3
    assert value(report, "chox_busdrv4s.stage2.pmos_finger_um") == 1.4
    # N (t_p + t_f a') = 2 (30 + 50 x 12.65) ps
    assert value(report, "delay.3v3_ss.predicted_ns") == pytest.approx(2 * (30 + 50 * 160 ** 0.5) * 1e-3, rel=1e-5)
    assert value(report, "delay.3v3_ss.simulated_ns") == 1.0
    assert value(report, "input.3v3_tt.cin_ff") == 2.9
    assert value(report, "sleep.5v0_ff.stage2_pmos_pa") == 0.1
    assert value(report, "sleep.5v0_ff.chain_pa") == 1.2
    assert value(report, "limit.busdrv4s_sleep_current.5v0_ff.max") == 43.2
    assert value(report, "candidate.r2.3v3_ff.sleep_pa") == 1.2
    assert value(report, "committed.stage2.pmos_w_um") == 4.2
    assert value(report, "committed.differences") == 0
    assert value(report, "time.fit_3v3_ss_s") == 9.8


def test_report_without_a_schematic_says_so():
    study = small_study()
    study.committed = None
    report = read_report(stage_ratio.report_lines(study), "small")
    assert report["committed"] == "none, cells/chox_busdrv4s.cdl not found"


def test_report_lists_every_difference_from_the_schematic():
    study = small_study()
    study.committed = Chain(None, (stage(0.64, 0.84, 0.8), stage(2.1, 4.2)))
    report = read_report(stage_ratio.report_lines(study), "small")
    assert value(report, "committed.differences") == 1
    assert report["committed.difference1"] == "stage 1 NMOS is 0.64 um wide, the study chose 0.61"


# BUILT REPORT
# Each check runs on the report that the study wrote and on a small report
# from the same writer.

FIRST_SIZING = ("cells/chox_busdrv4s.cdl holds the r = 2.5 chain of the first sizing pass, while the study chooses "
                "r = 2 under the locked sleep row of 45 pA at 5 V; signoff/pending carries the row")

def fixed_point_problems(report, schematic):
    committed, _ = stage_ratio.committed_chain(schematic, ROWS)
    problems = []
    if len(committed.stages) != value(report, "chox_busdrv4s.stages"):
        return [f"{len(committed.stages)} stages committed"]
    for number, item in enumerate(committed.stages, start=1):
        for kind in stage_ratio.KINDS:
            held = item.device(kind)
            stem = f"chox_busdrv4s.stage{number}.{kind}"
            if abs(held.width - value(report, f"{stem}_w_um")) > 0.02 + EPSILON:
                problems.append(f"{stem} is {held.width:g} um wide, the study chose {value(report, f'{stem}_w_um'):g}")
            if held.length != value(report, f"{stem}_l_um"):
                problems.append(f"{stem} has L = {held.length:g} um, the study chose {value(report, f'{stem}_l_um'):g}")
            if len(held.fingers) != value(report, f"{stem}_fingers"):
                problems.append(f"{stem} has {len(held.fingers)} fingers, the study chose "
                                f"{value(report, f'{stem}_fingers'):g}")
    return problems


def test_fixed_point_check_on_a_small_report(chain_case):
    chain, _ = chain_case
    assert fixed_point_problems(small_report(Chain(2.0, chain.stages)), CASES / "stages.cdl") == []
    moved = Chain(2.0, (Stage(device(0.63, 0.8), chain.stages[0].pmos), *chain.stages[1:]))
    assert fixed_point_problems(small_report(moved), CASES / "stages.cdl") == [
        "chox_busdrv4s.stage1.nmos is 0.6 um wide, the study chose 0.63"]


@pytest.mark.xfail(strict=True, reason=FIRST_SIZING)
def test_fixed_point_committed_chain_equals_the_study():
    report = built_report()
    schematic = stage_ratio.SCHEMATIC
    if not schematic.is_file():
        pytest.fail(f"{schematic.relative_to(ROOT)} missing, write it from the widths that the study prints")
    assert fixed_point_problems(report, schematic) == []


def two_point_fit(report, stem="fit.3v3_ss"):
    low, high = (sum(value(report, f"{stem}.f{fanout}.{edge}_ps") for edge in ("rise", "fall")) / 2
                 for fanout in (2, 5))
    tf = (high - low) / 3
    return low - 2 * tf, tf


def test_two_point_fit_on_a_small_report():
    assert two_point_fit(small_report()) == pytest.approx((30, 50))


def test_reported_fit_agrees_with_two_of_its_points():
    report = built_report()
    tp, tf = two_point_fit(report)
    assert value(report, "fit.3v3_ss.tf_ps") == pytest.approx(tf, rel=0.05)
    assert value(report, "fit.3v3_ss.tp_ps") == pytest.approx(tp, rel=0.1)
    reported = value(report, "fit.3v3_ss.tp_ps") / value(report, "fit.3v3_ss.tf_ps")
    assert value(report, "taper.k") == pytest.approx(reported)


def taper_problems(report):
    problems = []
    y = value(report, "load.c_load_ff") / value(report, "taper.c_in1_ff")
    count = value(report, "taper.stages")
    if value(report, "load.c_load_ff") != pytest.approx(16 * value(report, "load.tile_en_ff")):
        problems.append("C_L is not 16 tiles")
    if value(report, "taper.y") != pytest.approx(y, rel=1e-5):
        problems.append("y is not C_L over C_in1")
    if value(report, "taper.ratio") != pytest.approx(y ** (1 / count), rel=1e-5):
        problems.append("a' is not y^(1/N)")
    if abs(math.log(y) / math.log(value(report, "taper.a")) - count) > 1:
        problems.append("N is not the even count nearest ln y / ln a")
    return problems


def test_taper_check_on_a_small_report():
    report = small_report(Chain(2.0, (stage(0.61, 0.84, 0.8), stage(2.1, 4.2)) * 2))
    assert taper_problems(report) == []


def test_reported_taper_follows_from_its_figures():
    assert taper_problems(built_report()) == []


def row_problems(report):
    tag = stage_ratio.tag_of(value(report, "chosen.r"))
    problems = []
    for limit in stage_ratio.read_limits():
        figure = value(report, f"candidate.r{tag}.{limit.supply}_{limit.corner}.{limit.figure}")
        if limit.miss(figure):
            problems.append(limit.miss(figure))
    return problems


def test_row_check_on_a_small_report():
    assert row_problems(small_report()) == []


def test_reported_choice_meets_its_rows():
    assert row_problems(built_report()) == []


def stage3_nmos_deck(corner, netlist):
    # Magic's own lines for the NMOS of stage 3 (gate y2, drain y3), held off
    # with the full supply across
    nets = {"y3": "drain", "y2": "0", "VGND": "0"}
    lines = [spice.deck_header("chox_busdrv4s stage 3 NMOS off, from its extraction", corner),
             f"Vdrain drain 0 {corner.vdd:g}"]
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "nfet" in line and fields[2] == "y2":
            lines.append(" ".join([fields[0], *(nets[net] for net in fields[1:5]), *fields[5:]]))
    assert len(lines) > 2, f"{netlist}: no NMOS with its gate on y2"
    lines += [".control", "op", "let off = -i(vdrain) * 1e12", spice.echo_figures({"off_pa": "off"}), "quit", ".endc",
              ".end"]
    return "\n".join(lines)


def test_stage3_nmos_deck_on_a_small_netlist(tmp_path):
    netlist = tmp_path / "driver.spice"
    netlist.write_text("X0 y3 y2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.8\n"
                       "X1 y3 y2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.62 l=0.5\n"
                       "X2 VGND y2 y3 VGND sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.8\n")
    devices = [line for line in stage3_nmos_deck(spice.find_corner("3v3", "ff"), netlist).splitlines()
               if line.startswith("X")]
    assert devices == ["X0 drain 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.8",
                       "X2 0 0 drain 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.8"]


def test_reported_off_current_agrees_with_a_second_deck(tmp_path):
    # The stage 3 NMOS carries most of the sleep current at 3.6 V.
    report = built_report()
    if not stage_ratio.EXTRACTED.is_file():
        pytest.fail(f"{stage_ratio.EXTRACTED} missing, run signoff extract signoff/choxstack_3v3.toml chox_busdrv4s")
    corner = spice.find_corner("3v3", "ff")
    figures = spice.run(tmp_path / "off", stage3_nmos_deck(corner, stage_ratio.EXTRACTED), ["off_pa"])
    assert value(report, "sleep.3v3_ff.stage3_nmos_pa") == pytest.approx(figures["off_pa"], rel=0.02)


def asleep_deck(corner):
    lines = [
        spice.deck_header("chox_busdrv4s asleep, from its extraction", corner),
        f'.include "{stage_ratio.EXTRACTED}"',
        f"Vsupply vpwr 0 {corner.vdd:g}",
        "Xdriver 0 x vpwr 0 chox_busdrv4s",
        ".control", "op", "let sleep = -i(vsupply) * 1e12", spice.echo_figures({"sleep_pa": "sleep"}),
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines)


@pytest.mark.xfail(strict=True, reason="the study reports the sleep current of the chain it chooses, and " + FIRST_SIZING)
@pytest.mark.parametrize("supply", ["3v3", "5v0"])
def test_reported_sleep_current_agrees_with_the_extracted_cell(tmp_path, supply):
    # The study simulates its own chain with the extraction's junctions and
    # wiring; this deck simulates Magic's netlist of the driver as it stands.
    report = built_report()
    if not stage_ratio.EXTRACTED.is_file():
        pytest.fail(f"{stage_ratio.EXTRACTED} missing, run signoff extract signoff/choxstack_3v3.toml chox_busdrv4s")
    corner = spice.find_corner(supply, "ff")
    figures = spice.run(tmp_path / "asleep", asleep_deck(corner), ["sleep_pa"])
    assert value(report, f"sleep.{supply}_ff.chain_pa") == pytest.approx(figures["sleep_pa"], rel=0.02)
    if supply == "3v3":
        assert value(report, "sleep.3v3_ff.stage3_nmos_pa") > 0.5 * value(report, "sleep.3v3_ff.chain_pa")
