import math
import shutil
from pathlib import Path

import pytest

from choxstack import report, spice
from choxstack.report import CORNERS, FIGURE_NAMES, ReportError, Sources

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "report"
LEAKAGE_CASES = Path(__file__).parent / "cases" / "leakage"
CELLS = ["chox_and4a", "chox_and4b", "chox_and4c", "chox_and4d"]
PAIR = ["chox_and4a", "chox_and4b"]
REVISION = "0000000"
THIN = {"tpd_ns": 0.3, "tpd_late_ns": 0.25, "rise_fall_ratio": 0.82, "sleep_pa": 1.5, "cin_ff": 1.1}
BENCH_VALUES = {"tpd_ns": 0.5, "tpd_late_ns": 0.45, "rise_fall_ratio": 1.0, "sleep_pa": 2.0, "cin_ff": 4.0}


def case_sources(**changes):
    sources = Sources(study=CASES, hand=CASES / "hand_model.txt", lef=CASES / "lef", typical=CASES / "slices.lib",
                      slow=CASES / "slices.lib", slices=ROOT / "tech" / "slice.toml")
    return Sources(**{**sources.__dict__, **changes})


def case_report(tmp_path, **changes):
    return report.make_report(case_sources(**changes), CELLS, REVISION, simulate=lambda: THIN,
                              corners_path=tmp_path / "corners.txt")


# RANKING

def test_the_library_is_the_four_slices():
    assert report.library() == CELLS


@pytest.mark.parametrize("figure", FIGURE_NAMES)
@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_same_order_ranks_smallest_first_without_a_miss(figure, values):
    first, second = values
    ranking = report.rank_figure(figure, dict(zip(PAIR, values)), dict(zip(PAIR, (first * 3, second * 3))), PAIR)
    expected = {PAIR[0]: 1, PAIR[1]: 2} if first < second else {PAIR[0]: 2, PAIR[1]: 1}
    assert ranking.extracted == expected
    assert ranking.hand == expected
    assert ranking.misses == ()


@pytest.mark.parametrize("figure", FIGURE_NAMES)
@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_opposite_orders_miss_both_slices(figure, values):
    ranking = report.rank_figure(figure, dict(zip(PAIR, values)), dict(zip(PAIR, reversed(values))), PAIR)
    assert [(miss.figure, miss.cell, miss.against) for miss in ranking.misses] == [
        (figure, PAIR[0], (PAIR[1],)), (figure, PAIR[1], (PAIR[0],))]
    assert ranking.extracted != ranking.hand


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_tie_just_inside_the_tolerance_matches_either_order(order):
    extracted = {PAIR[0]: 1.0, PAIR[1]: 1.0099}
    hand = {PAIR[0]: 2.0, PAIR[1]: 1.0} if order == "forward" else {PAIR[0]: 1.0, PAIR[1]: 2.0}
    ranking = report.rank_figure("tpd_ns", extracted, hand, PAIR)
    assert ranking.extracted == {PAIR[0]: 1, PAIR[1]: 1}
    assert ranking.misses == ()


def test_tie_just_outside_the_tolerance_is_ordered():
    ranking = report.rank_figure("tpd_ns", {PAIR[0]: 1.0, PAIR[1]: 1.0101}, {PAIR[0]: 2.0, PAIR[1]: 1.0}, PAIR)
    assert ranking.extracted == {PAIR[0]: 1, PAIR[1]: 2}
    assert [miss.cell for miss in ranking.misses] == PAIR


def test_tie_in_the_hand_model_matches_either_extracted_order():
    ranking = report.rank_figure("sleep_pa", {PAIR[0]: 1.0, PAIR[1]: 1.5}, {PAIR[0]: 1.0, PAIR[1]: 1.0}, PAIR)
    assert ranking.hand == {PAIR[0]: 1, PAIR[1]: 1}
    assert ranking.misses == ()


def test_tied_slices_share_a_rank_and_the_next_counts_them():
    values = dict(zip(CELLS, (1.0, 1.005, 2.0, 1.0)))
    assert report.ranks(values) == dict(zip(CELLS, (1, 1, 4, 1)))


@pytest.mark.parametrize("hole", [None, 0.0, -1.0, math.nan, math.inf])
@pytest.mark.parametrize("side", ["extracted", "hand"])
def test_missing_figure_fails_and_is_not_ranked(hole, side):
    whole = {PAIR[0]: 1.0, PAIR[1]: 2.0}
    broken = {PAIR[0]: 1.0} if hole is None else {PAIR[0]: 1.0, PAIR[1]: hole}
    sides = {"extracted": broken, "hand": whole} if side == "extracted" else {"extracted": whole, "hand": broken}
    with pytest.raises(ReportError, match=PAIR[1]):
        report.rank_figure("cin_ff", sides["extracted"], sides["hand"], PAIR)


def test_figure_of_a_slice_not_compared_fails():
    values = {PAIR[0]: 1.0, PAIR[1]: 2.0, "nokit_and4": 3.0}
    with pytest.raises(ReportError, match="nokit_and4"):
        report.rank_figure("cin_ff", values, {PAIR[0]: 1.0, PAIR[1]: 2.0}, PAIR)


# FIGURE FILES

def test_stand_in_hand_model_reads():
    hand = report.read_hand_model(CASES / "hand_model.txt", CELLS)
    assert sorted(hand) == sorted(FIGURE_NAMES)
    assert hand["tpd_late_ns"] == dict(zip(CELLS, (0.5, 0.52, 0.6, 0.56)))


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("change, problem", [
    (("hand.chox_and4a.tpd_ns = 0.55", ""), "line not understood"),
    (("hand.chox_and4a.tpd_ns = 0.55", "hand.chox_and4a.tpd_ns = fast"), "line not understood"),
    (("hand.chox_and4a.tpd_ns = 0.55", "hand.chox_and4a.tpd_ns = 0.55\nhand.chox_and4a.tpd_ns = 0.56"), "twice"),
    pytest.param(("hand.chox_and4a.tpd_ns = 0.55", "chox_and4a.tpd_ns = 0.55"), "not hand.CELL.FIGURE",
                 marks=pytest.mark.xfail(strict=True, reason="the hand model's file holds its measured inputs "
                                         "beside its figures, so a name outside hand.* is read and left out, and the "
                                         "file fails for lacking hand.chox_and4a.tpd_ns")),
    (("hand.chox_and4a.tpd_ns = 0.55", "hand.chox_and4a = 0.55"), "not hand.CELL.FIGURE"),
    (("hand.chox_and4a.tpd_ns = 0.55", "hand.chox_and4a.tpd_ns = 0.55\nmeasured.ss.vdd_v = 3 V"),
     "line not understood"),
    (("hand.chox_and4a.tpd_ns = 0.55", "hand.nokit_and4.tpd_ns = 0.55"), "names no cell"),
    (("hand.chox_and4c.energy_fj = 115\n", ""), "no hand.chox_and4c.energy_fj"),
])
def test_faulty_hand_model_fails(tmp_path, change, problem):
    text = (CASES / "hand_model.txt").read_text()
    assert change[0] in text
    path = tmp_path / "hand_model.txt"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(ReportError, match=problem):
        report.read_hand_model(path, CELLS)


def test_hand_model_inputs_and_parts_are_left_out(tmp_path):
    text = (CASES / "hand_model.txt").read_text()
    path = tmp_path / "hand_model.txt"
    path.write_text("measured.ss.vdd_v = 3\nhand.chox_and4a.tpd_ns.a_rise = 0.9\nhand.chox_and4a.tpd_ns.a_rise_stage1 = 0.8\n"
                    + text)
    hand = report.read_hand_model(path, CELLS)
    assert hand["tpd_ns"]["chox_and4a"] == 0.55
    assert sorted(hand) == sorted(FIGURE_NAMES)


def test_hand_model_part_of_an_unknown_cell_fails(tmp_path):
    path = tmp_path / "hand_model.txt"
    path.write_text((CASES / "hand_model.txt").read_text() + "hand.nokit_and4.tpd_ns.a_rise = 0.9\n")
    with pytest.raises(ReportError, match="names no cell"):
        report.read_hand_model(path, CELLS)


def test_missing_hand_model_fails(tmp_path):
    with pytest.raises(ReportError, match="file not found"):
        report.read_hand_model(tmp_path / "hand_model.txt", CELLS)


@pytest.mark.xfail(strict=True, reason="write_lines leaves one blank line, which fails as a line not understood "
                                       "before the file is found to hold no figures")
def test_empty_figure_file_fails(tmp_path):
    with pytest.raises(ReportError, match="no figures"):
        report.read_figures(write_lines(tmp_path / "empty.txt", []))


def test_figure_file_of_no_bytes_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ReportError, match="no figures"):
        report.read_figures(tmp_path / "empty.txt")


def test_figure_file_of_one_blank_line_fails(tmp_path):
    with pytest.raises(ReportError, match="line not understood"):
        report.read_figures(write_lines(tmp_path / "blank.txt", []))


def test_sizing_figures_of_a_case():
    figures = report.sizing_figures("chox_and4b", CELLS, CASES)
    assert figures == {"tpd_ns": 0.575963, "tpd_late_ns": 0.52344, "cin_ff": 3.89039, "rise_fall_ratio": 0.967322}


def test_sizing_file_of_another_cell_fails(tmp_path):
    shutil.copy(CASES / "sizing_chox_and4a.txt", tmp_path / "sizing_chox_and4b.txt")
    with pytest.raises(ReportError, match="chox_and4a, not of chox_and4b"):
        report.sizing_figures("chox_and4b", CELLS, tmp_path)


def test_sizing_file_without_the_late_arc_fails(tmp_path):
    lines = (CASES / "sizing_chox_and4a.txt").read_text().splitlines()
    write_lines(tmp_path / "sizing_chox_and4a.txt", [line for line in lines if not line.startswith("arc.")])
    with pytest.raises(ReportError, match="no arc.3v3_ss.d_rise.extracted_ns"):
        report.sizing_figures("chox_and4a", CELLS, tmp_path)


def test_sleep_current_is_the_all_low_row():
    table = report.sleep_table("chox_and4a", CASES)
    assert table.rows["0000"].current == pytest.approx(0.104861)
    assert table.rows["0000"].mark == "sleep"


def test_leakage_table_of_another_corner_fails(tmp_path):
    shutil.copy(LEAKAGE_CASES / "chox_and4b_tt.txt", tmp_path / "leakage_chox_and4b_ff.txt")
    with pytest.raises(ReportError, match="at tt, not of chox_and4b at ff"):
        report.sleep_table("chox_and4b", tmp_path)


def test_leakage_table_without_every_vector_fails(tmp_path):
    lines = (CASES / "leakage_chox_and4a_ff.txt").read_text().splitlines()
    write_lines(tmp_path / "leakage_chox_and4a_ff.txt", [line for line in lines if not line.startswith("0110")])
    with pytest.raises(ReportError, match="no row 0110"):
        report.sleep_table("chox_and4a", tmp_path)


def test_area_is_width_times_height():
    assert report.lef_area("chox_and4b", CASES / "lef") == pytest.approx(9.0 * 5.6)


@pytest.mark.parametrize("text, problem", [
    ("MACRO chox_and4a\nEND chox_and4a\n", "0 SIZE statements"),
    ("MACRO chox_and4a\n  SIZE 6 BY 5.6 ;\n  SIZE 7 BY 5.6 ;\nEND chox_and4a\n", "2 SIZE statements"),
    ("MACRO nokit_and4\n  SIZE 6 BY 5.6 ;\nEND nokit_and4\n", "no MACRO chox_and4a"),
])
def test_faulty_lef_fails(tmp_path, text, problem):
    (tmp_path / "chox_and4a.lef").write_text(text)
    with pytest.raises(ReportError, match=problem):
        report.lef_area("chox_and4a", tmp_path)


# LIBERTY

@pytest.fixture(scope="module")
def case_liberty():
    return report.read_liberty(CASES / "slices.lib")


def test_energy_adds_the_load_to_both_edges_and_halves_them(case_liberty):
    # (50 + 90 + 10 fF * 3.3 V ** 2) / 2
    assert report.transition_energy(case_liberty, "chox_and4a") == pytest.approx(124.45)
    assert report.transition_energy(case_liberty, "chox_and4d") == pytest.approx(144.45)


def test_energy_of_a_picofarad_library_is_in_femtojoules():
    liberty = report.read_liberty(CASES / "energy_pf.lib")
    assert report.transition_energy(liberty, "chox_and4a") == pytest.approx(124.45)


def test_energy_without_the_d_arc_fails(tmp_path):
    text = (CASES / "energy_pf.lib").read_text().replace('related_pin : "D"', 'related_pin : "C"')
    (tmp_path / "case.lib").write_text(text)
    with pytest.raises(ReportError, match="0 internal_power groups from D to X"):
        report.transition_energy(report.read_liberty(tmp_path / "case.lib"), "chox_and4a")


def test_energy_without_the_specification_load_fails(tmp_path):
    text = (CASES / "energy_pf.lib").read_text().replace('"0.001, 0.01"', '"0.001, 0.02"')
    (tmp_path / "case.lib").write_text(text)
    with pytest.raises(ReportError, match="no load of 10 fF"):
        report.transition_energy(report.read_liberty(tmp_path / "case.lib"), "chox_and4a")


def test_library_in_other_units_fails(tmp_path):
    text = (CASES / "energy_pf.lib").read_text().replace('"1V"', '"1mV"')
    (tmp_path / "case.lib").write_text(text)
    with pytest.raises(ReportError, match="voltage_unit"):
        report.read_liberty(tmp_path / "case.lib")


def test_missing_cell_in_library_fails(case_liberty):
    with pytest.raises(ReportError, match="no cell nokit_and4"):
        report.transition_energy(case_liberty, "nokit_and4")


@pytest.mark.parametrize("cell, delays", [
    ("chox_and4a", [0.46, 0.58]), ("chox_and4b", [0.47, 0.6]), ("chox_and4c", [0.55, 0.68])])
def test_delay_curve_is_the_worst_arc_and_edge_at_each_load(case_liberty, cell, delays):
    assert report.delay_curve(case_liberty, cell) == ([1.0, 10.0], delays)


# LAYOUT PATHS

def test_layout_paths_follow_slice_toml():
    paths = report.layout_paths(ROOT / "tech" / "slice.toml", CELLS)
    assert paths["chox_and4a"] == "lclayout, meta placer"
    assert paths["chox_and4b"] == "lclayout, SMT placer from the committed placement tech/chox_and4b.placement.json"


def test_cell_without_a_generator_fails(tmp_path):
    path = write_lines(tmp_path / "slice.toml", ["[generator]", 'chox_and4a = "lclayout"',
                                                 "[lclayout.chox_and4a]", 'placer = "meta"'])
    with pytest.raises(ReportError, match="no \\[generator\\] entry for chox_and4b"):
        report.layout_paths(path, PAIR)


# THIN-OXIDE CONTEXT

def test_thin_oxide_wrapper_takes_the_slice_port_order():
    text = report.thin_oxide_netlist(report.kit_netlist())
    assert ".subckt sky130_fd_sc_hd__and4_1 A B C D VGND VNB VPB VPWR X" in text
    assert "Xcell A B C D VGND VGND VPWR VPWR X sky130_fd_sc_hd__and4_1" in text
    assert text.count(".ends") == 2


def test_thin_oxide_cell_with_other_ports_fails(tmp_path):
    kit = write_lines(tmp_path / "cells.spice", [".subckt sky130_fd_sc_hd__and4_1 A B C D X VPWR VGND", ".ends"])
    with pytest.raises(ReportError, match="not A B C D VGND VNB VPB VPWR X"):
        report.thin_oxide_netlist(kit)


def test_kit_without_the_thin_oxide_cell_fails(tmp_path):
    kit = write_lines(tmp_path / "cells.spice", [".subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X", ".ends"])
    with pytest.raises(ReportError, match="no subcircuit sky130_fd_sc_hd__and4_1"):
        report.thin_oxide_netlist(kit)


def test_bench_deck_renames_only_the_cell():
    deck = report.bench_deck(report.bench_path("chox_and4a"), "thin.spice", report.THIN_CORNER, report.THIN_WRAPPER)
    assert "chox_and4a" not in deck
    assert deck.count(report.THIN_WRAPPER) == (ROOT / "benches" / "and4a.sp").read_text().count("chox_and4a")
    assert ".param vdd=1.8" in deck and ".temp 25" in deck


def test_bench_without_the_cell_to_rename_fails(tmp_path):
    bench = write_lines(tmp_path / "bench.sp", ["nokit bench", ".end"])
    with pytest.raises(ReportError, match="instantiates no chox_and4a"):
        report.bench_deck(bench, "thin.spice", report.THIN_CORNER, report.THIN_WRAPPER)


def test_thin_oxide_bench_runs(tmp_path):
    figures = report.thin_oxide_figures(tmp_path / "runs")
    assert sorted(figures) == sorted(report.BENCH_FIGURES)
    assert all(value > 0 for value in figures.values())
    assert figures["tpd_late_ns"] <= figures["tpd_ns"]


# CORNERS

def test_every_slice_has_its_own_bench():
    assert [report.bench_path(cell).name for cell in CELLS] == ["and4a.sp", "and4b.sp", "and4c.sp", "and4d.sp"]


def test_kit_offers_the_corners_and_no_faster_device_section():
    sections = report.model_sections()
    assert {corner.process for corner in CORNERS} <= sections
    text = spice.model_library().read_text()
    for name in ("ll", "hl", "lh", "hh"):
        body = text.split(f".lib {name}\n", 1)[1].split(f".endl {name}", 1)[0]
        assert "parameters_fet_tt.spice" in body, name


def corner_figures(cells, corners=CORNERS):
    return {(corner.name, cell): {name: value * (1 + number / 10) for name, value in BENCH_VALUES.items()}
            for number, (corner, cell) in enumerate((corner, cell) for corner in corners for cell in cells)}


@pytest.mark.xfail(strict=True, reason="pytest.approx does not compare dictionaries nested in a dictionary")
def test_corners_file_round_trip(tmp_path):
    figures = corner_figures(CELLS)
    path = tmp_path / "corners.txt"
    path.write_text(report.format_corners(REVISION, 2, 81.25, figures, CELLS))
    run = report.read_corners(path, CELLS)
    assert (run.revision, run.workers, run.seconds) == (REVISION, 2, 81.2)
    assert run.figures == pytest.approx(figures)


def test_corners_file_round_trip_by_row(tmp_path):
    figures = corner_figures(CELLS)
    path = tmp_path / "corners.txt"
    path.write_text(report.format_corners(REVISION, 2, 81.25, figures, CELLS))
    run = report.read_corners(path, CELLS)
    assert (run.revision, run.workers, run.seconds) == (REVISION, 2, 81.2)
    assert sorted(run.figures) == sorted(figures)
    for key, values in figures.items():
        assert run.figures[key] == pytest.approx(values, rel=1e-6)


@pytest.mark.parametrize("old, new, problem", [
    ("sf_000C_3v60 sf 3.6 0 chox_and4b", "sf_000C_3v60 sf 3.3 0 chox_and4b", "was run as sf, 3.3 V"),
    ("sf_000C_3v60 sf 3.6 0 chox_and4b", "tt_000C_3v60 sf 3.6 0 chox_and4b", "corner tt_000C_3v60"),
    ("sf_000C_3v60 sf 3.6 0 chox_and4b", "sf_000C_3v60 sf 3.6 0 chox_and4a", "chox_and4a at sf_000C_3v60 given twice"),
    ("workers 2", "workers two", "'two' is not a int"),
    ("commit 0000000\n", "", "expected 'commit VALUE'"),
    (" 0.5 ", " nan ", "not a positive number"),
    (" 0.5 ", " slow ", "line not understood"),
])
def test_faulty_corners_file_fails(tmp_path, old, new, problem):
    text = report.format_corners(REVISION, 2, 81.25, corner_figures(CELLS), CELLS)
    assert old in text
    path = tmp_path / "corners.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ReportError, match=problem):
        report.read_corners(path, CELLS)


def test_corners_file_without_a_row_fails(tmp_path):
    lines = report.format_corners(REVISION, 2, 81.25, corner_figures(CELLS), CELLS).splitlines()
    path = write_lines(tmp_path / "corners.txt", [line for line in lines if not line.startswith("ff_125C_3v60 ff 3.6 125 chox_and4c")])
    with pytest.raises(ReportError, match="no chox_and4c at ff_125C_3v60"):
        report.read_corners(path, CELLS)


def test_missing_netlist_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "run_bench", lambda *arguments: pytest.fail("a bench ran"))
    with pytest.raises(ReportError, match="nokit_and4.spice: file not found"):
        report.run_corners(["nokit_and4"], extracted=tmp_path, runs=tmp_path / "runs")


def test_failed_run_writes_no_corners_file(tmp_path, monkeypatch):
    def failing(run_dir, deck):
        raise ReportError(f"{run_dir}: ngspice exited with 1")
    monkeypatch.setattr(report, "run_bench", failing)
    with pytest.raises(ReportError, match="exited with 1"):
        report.write_corners(["chox_and4a"], REVISION, study=tmp_path, extracted=LEAKAGE_CASES, runs=tmp_path / "runs")
    assert list(tmp_path.glob("corners.txt*")) == []


def test_corners_run_every_job_and_write_the_file(tmp_path, monkeypatch):
    decks = []

    def fixed(run_dir, deck):
        decks.append((Path(run_dir).name, deck.splitlines()[1]))
        return dict(BENCH_VALUES)
    monkeypatch.setattr(report, "run_bench", fixed)
    path, workers, seconds = report.write_corners(["chox_and4a"], REVISION, study=tmp_path, extracted=LEAKAGE_CASES,
                                                  runs=tmp_path / "runs", workers=2)
    assert sorted(name for name, _ in decks) == sorted(f"corners_{corner.name}_chox_and4a" for corner in CORNERS)
    assert sorted(line.split()[-1] for _, line in decks) == ["ff", "fs", "sf"]
    assert report.read_corners(path, ["chox_and4a"]).workers == 2


def test_corners_run_in_ngspice_on_a_case_netlist(tmp_path):
    figures, workers, seconds = report.run_corners(["chox_and4a"], extracted=LEAKAGE_CASES, runs=tmp_path / "runs")
    assert sorted(figures) == sorted((corner.name, "chox_and4a") for corner in CORNERS)
    hot, cold = figures["ff_125C_3v60", "chox_and4a"], figures["sf_000C_3v60", "chox_and4a"]
    assert hot["sleep_pa"] > 10 * cold["sleep_pa"]
    assert workers >= 1 and seconds > 0


def test_worst_edge_balance_is_the_farthest_from_one():
    assert report.worst({"chox_and4a": 1.2, "chox_and4b": 0.8, "chox_and4c": 1.0}, "rise_fall_ratio") == "chox_and4b"
    assert report.worst({"chox_and4a": 1.2, "chox_and4b": 0.8}, "tpd_ns") == "chox_and4a"


def test_slices_tied_with_the_worst_share_its_place():
    values = {"chox_and4a": 0.3979, "chox_and4b": 0.3937, "chox_and4d": 0.3979}
    assert report.worst(values, "tpd_ns") == "chox_and4a, chox_and4d"
    assert report.worst({"chox_and4a": 1.25, "chox_and4b": 0.8}, "rise_fall_ratio") == "chox_and4a, chox_and4b"


# DOCUMENT

def test_report_of_the_cases_lists_its_misses(tmp_path):
    comparison = case_report(tmp_path)
    assert [(miss.figure, miss.cell, miss.against) for miss in comparison.misses] == [
        ("energy_fj", "chox_and4a", ("chox_and4b",)),
        ("energy_fj", "chox_and4b", ("chox_and4a", "chox_and4c")),
        ("energy_fj", "chox_and4c", ("chox_and4b",)),
    ]
    for miss in comparison.misses:
        assert f"- {miss.text()}" in comparison.text


def test_report_names_its_generator_and_commit_first(tmp_path):
    lines = case_report(tmp_path).text.splitlines()
    assert lines[0] == "# Comparison of the four slices"
    assert "choxstack/report.py" in lines[2] and f"commit {REVISION}" in lines[2]


def test_every_table_names_its_command_and_commit(tmp_path):
    text = case_report(tmp_path).text
    blocks = text.split("\n\n")
    tables = [number for number, block in enumerate(blocks) if block.startswith("| ")]
    assert len(tables) == 2 + len(FIGURE_NAMES)
    for number in tables:
        note = blocks[number + 1]
        assert note.startswith("Made by `python -m choxstack.report` from ") and f"at commit {REVISION}." in note


def test_report_holds_every_section(tmp_path):
    text = case_report(tmp_path).text
    headings = [line for line in text.splitlines() if line.startswith("#")]
    assert headings == ["# Comparison of the four slices", "## Slices", "## Figures", "## Rankings",
                        *(f"### {figure.title}" for figure in report.FIGURES), "### Misses", "## Plots", "## Corners"]
    assert "lclayout, SMT placer from the committed placement tech/chox_and4b.placement.json" in text
    assert "sky130_fd_sc_hd__and4_1, thin-oxide context only" in text
    assert "corners.txt was not found" in text


@pytest.mark.xfail(strict=True, reason="124.45 fJ is 124.4499... in binary and prints as 124.4")
def test_report_ranks_the_case_figures(tmp_path):
    text = case_report(tmp_path).text
    # 0.104861 pA in A and D tie, 0.107091 pA in C is 2.1 % above them
    assert "| chox_and4c | 0.1071 | 0.1 | 1.071 | 3 | 1 |  |" in text
    assert "| chox_and4a | 124.5 | 120 | 1.037 | 2 | 3 | miss |" in text


def test_report_ranks_the_case_sleep_and_energy(tmp_path):
    text = case_report(tmp_path).text
    # 0.104861 pA in A and D tie, 0.107091 pA in C is 2.1 % above them
    assert "| chox_and4c | 0.1071 | 0.1 | 1.071 | 3 | 1 |  |" in text
    assert "| chox_and4a | 124.4 | 120 | 1.037 | 2 | 3 | miss |" in text


def test_report_says_where_a_and_d_part(tmp_path):
    rankings = case_report(tmp_path).text.split("## Rankings", 1)[1].split("###", 1)[0]
    assert ("The hand model gives chox_and4a and chox_and4d the same worst delay, sleep leakage, input capacitance, "
            "area and energy per output transition within the tolerance, but a different late-input delay "
            "(0.5 against 0.56 ns).") in rankings
    assert ("The extraction gives them the same worst delay, sleep leakage, input capacitance and area within the "
            "tolerance, but a different late-input delay (0.5072 against 0.5709 ns) and energy per output "
            "transition (124.4 against 144.4 fJ).") in rankings
    assert "D rise over fall, which the hand model does not give, is 0.99 against 0.8568." in rankings
    assert "pins renamed" not in rankings and "routing" not in rankings


def test_pair_text_follows_the_figures():
    hand = {name: {"chox_and4a": 1.0, "chox_and4d": 1.005} for name in FIGURE_NAMES}
    balance = {"chox_and4a": 1.0, "chox_and4d": 1.0}
    text = report.pair_text(CELLS, hand, hand, balance)
    assert "The hand model gives chox_and4a and chox_and4d the same worst delay, late-input delay" in text
    assert "different" not in text
    apart = {name: {"chox_and4a": 1.0, "chox_and4d": 2.0} for name in FIGURE_NAMES}
    text = report.pair_text(CELLS, apart, hand, balance)
    assert "The extraction gives them a different worst delay (1 against 2 ns), late-input delay" in text
    assert report.pair_text(PAIR, hand, hand, balance) is None


def test_thin_oxide_column_is_never_ranked(tmp_path):
    text = case_report(tmp_path).text
    summary = text.split("## Figures", 1)[1].split("## Rankings", 1)[0]
    assert "| Late-input delay at ss (ns) | 0.5072 | 0.5234 | 0.62 | 0.5709 | 0.25 |" in summary
    assert "| Area (um2) | 33.6 | 50.4 | 33.6 | 33.6 | not measured |" in summary
    assert report.THIN_CELL not in text.split("## Rankings", 1)[1]


@pytest.mark.xfail(strict=True, reason="corner_figures makes D's ratio at fs 1.7, farther from 1 than the 1.6 "
                                       "given to C")
def test_report_with_corners_has_a_table_per_corner(tmp_path):
    figures = corner_figures(CELLS)
    figures["fs_000C_3v60", "chox_and4c"]["rise_fall_ratio"] = 1.6
    (tmp_path / "corners.txt").write_text(report.format_corners("1234abc", 2, 81.25, figures, CELLS))
    text = case_report(tmp_path).text
    corners = text.split("## Corners", 1)[1]
    for corner in CORNERS:
        assert f"### {report.corner_title(corner)}" in corners
    assert corners.count("Made by `python -m choxstack.report --corners` at commit 1234abc") == len(CORNERS)
    fs = corners.split("### fs, 0 C, 3.6 V", 1)[1].split("###", 1)[0]
    assert "| worst | chox_and4d | chox_and4d | chox_and4c | chox_and4d | chox_and4d |" in fs
    assert "took" not in corners


def test_report_with_corners_names_the_worst_balance_at_fs(tmp_path):
    figures = corner_figures(CELLS)
    figures["fs_000C_3v60", "chox_and4c"]["rise_fall_ratio"] = 0.5
    (tmp_path / "corners.txt").write_text(report.format_corners("1234abc", 2, 81.25, figures, CELLS))
    corners = case_report(tmp_path).text.split("## Corners", 1)[1]
    for corner in CORNERS:
        assert f"### {report.corner_title(corner)}" in corners
    assert corners.count("Made by `python -m choxstack.report --corners` at commit 1234abc") == len(CORNERS)
    fs = corners.split("### fs, 0 C, 3.6 V", 1)[1].split("###", 1)[0]
    assert "| worst | chox_and4d | chox_and4d | chox_and4c | chox_and4d | chox_and4d |" in fs
    assert "took" not in corners


def test_report_with_a_faulty_corners_file_fails(tmp_path):
    (tmp_path / "corners.txt").write_text("commit 1234abc\n")
    with pytest.raises(ReportError, match="too short"):
        case_report(tmp_path)


@pytest.mark.parametrize("change", [
    {"hand": CASES / "nokit_hand_model.txt"},
    {"lef": CASES},
    {"typical": CASES / "energy_pf.lib"},
])
def test_report_with_a_missing_source_fails_before_simulating(tmp_path, change):
    def simulate():
        pytest.fail("the thin-oxide cell was simulated")
    with pytest.raises(ReportError):
        report.make_report(case_sources(**change), CELLS, REVISION, simulate=simulate,
                           corners_path=tmp_path / "corners.txt")


def test_plots_are_png_and_repeat(tmp_path):
    first, second = case_report(tmp_path).plots, case_report(tmp_path).plots
    assert sorted(first) == [report.DELAY_PLOT, report.SLEEP_PLOT]
    for name, data in first.items():
        assert data.startswith(b"\x89PNG\r\n\x1a\n")
        assert data == second[name]


# COMMAND

@pytest.fixture()
def case_command(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "DOC", tmp_path / "doc")
    monkeypatch.setattr(report, "STUDY", tmp_path / "study")
    monkeypatch.setattr(report, "build_sources", lambda hand=None: case_sources(**({"hand": hand} if hand else {})))
    monkeypatch.setattr(report, "thin_oxide_figures", lambda: THIN)
    return tmp_path / "doc"


def test_command_writes_the_report_and_prints_misses(case_command, capsys):
    assert report.main([]) == 0
    assert sorted(path.name for path in case_command.iterdir()) == [report.DOCUMENT, report.DELAY_PLOT,
                                                                   report.SLEEP_PLOT]
    out = capsys.readouterr().out
    assert out.count("report: miss: energy_fj") == 3


def test_command_writes_nothing_without_a_hand_model(case_command, tmp_path, capsys):
    assert report.main(["--hand", str(tmp_path / "hand_model.txt")]) == 1
    assert "hand_model.txt: file not found" in capsys.readouterr().err
    assert not case_command.exists()


def test_tiles_and_drivers_stay_out_of_the_comparison():
    template = {"tile": {"chox_and4a_tile4": {"slice": "chox_and4a"}},
                "driver": {"chox_busdrv4s": {"stages": ["chox_busdrv4s_s1"]}}}
    cells = report.library(template=template)
    assert cells == ["chox_and4a", "chox_and4b", "chox_and4c", "chox_and4d"]


def test_driver_missing_from_the_template_fails():
    template = {"tile": {"chox_and4a_tile4": {"slice": "chox_and4a"}}}
    with pytest.raises(report.ReportError, match="no topology written down for chox_busdrv4s"):
        report.library(template=template)
