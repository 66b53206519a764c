import re
from pathlib import Path

import pytest

from choxstack import datasheet
from choxstack.datasheet import DatasheetError, fill, markdown
from choxstack.study import stack

FRAME = "# cell\n\n<!-- table one -->\nold\n<!-- end table -->\n\ntext\n\n<!-- table two -->\n<!-- end table -->\n"


def test_tables_replace_their_places_only():
    text = fill(FRAME, {"one": "first", "two": "second"}, "cell.md")
    assert text == "# cell\n\n<!-- table one -->\nfirst\n<!-- end table -->\n\ntext\n\n<!-- table two -->\nsecond\n<!-- end table -->\n"
    assert fill(text, {"one": "first", "two": "second"}, "cell.md") == text


def test_place_without_a_generator_fails():
    with pytest.raises(DatasheetError, match="no generator for table two"):
        fill(FRAME, {"one": "first"}, "cell.md")


def test_generator_without_a_place_fails():
    with pytest.raises(DatasheetError, match="no place for table three"):
        fill(FRAME, {"one": "first", "two": "second", "three": "third"}, "cell.md")


def test_markdown_table():
    assert markdown(("a", "b"), [(1, 2)]) == "| a | b |\n| --- | --- |\n| 1 | 2 |"


def test_lef_without_size_fails(tmp_path, monkeypatch):
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "nokit_cell.lef").write_text("MACRO nokit_cell\nEND nokit_cell\n")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(DatasheetError, match="no SIZE"):
        datasheet.area_table("nokit_cell", "0000000")


# STUDY TABLES

CASES = Path(__file__).parent / "cases" / "leakage"
STAND_IN = CASES / "chox_and4b.spice"
AND4A_CASE = CASES / "chox_and4a.spice"
SINGLES = {"nfet_w0.9_l0.5": 3.0, "pfet_w1.26_l0.5": 0.01, "nfet_w0.8_l0.5": 2.5, "pfet_w1.7_l0.5": 0.02,
           "pfet_w0.92_l0.5": 0.0085, "nfet_w0.82_l0.5": 3.6, "nfet_w0.97_l0.5": 3.8}


@pytest.fixture()
def study(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "study"
    folder.mkdir(parents=True)
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    monkeypatch.setattr(datasheet, "STUDY", folder)
    monkeypatch.setattr(stack, "measure_singles",
                        lambda cell, corner, singles, *arguments: {single.label: SINGLES[single.label]
                                                                   for single in singles})
    return folder


def and4a_tables(folder):
    text = (CASES / "clean.txt").read_text()
    (folder / "leakage_chox_and4a_ff.txt").write_text(text)
    typical = text.replace("corner ff\nvdd_v 3.6\ntemp_c 0", "corner tt\nvdd_v 3.3\ntemp_c 25", 1)
    (folder / "leakage_chox_and4a_tt.txt").write_text(typical.replace(" 3.6", " 3.3"))


def and4b_tables(folder):
    for corner in ("tt", "ff"):
        (folder / f"leakage_chox_and4b_{corner}.txt").write_text((CASES / f"chox_and4b_{corner}.txt").read_text())


def table_lines(text):
    return [line for line in text.splitlines() if line.startswith("|")]


@pytest.mark.xfail(strict=True, reason="the datasheet prints the power column of the file, and the tt case keeps "
                                       "the ff powers, so 0.09148 pA shows 0.3293 pW and not 0.3019 pW")
def test_leakage_table_of_chox_and4a(study):
    and4a_tables(study)
    text = datasheet.leakage_table("chox_and4a", "abc1234")
    lines = table_lines(text)
    assert lines[0] == "| ABCD | I tt (pA) | P tt (pW) | I ff (pA) | P ff (pW) |  |"
    assert len(lines) == 18
    assert lines[2] == "| 0000 | 0.09148 | 0.3019 | 0.09148 | 0.3293 | sleep |"
    assert lines[-1].endswith("|  |")
    assert text.endswith("Made by `make datasheet` from build/study/leakage_chox_and4a_tt.txt, "
                         "build/study/leakage_chox_and4a_ff.txt at commit abc1234.")


def test_leakage_table_of_chox_and4a_prints_the_file_power(study):
    and4a_tables(study)
    text = datasheet.leakage_table("chox_and4a", "abc1234")
    lines = table_lines(text)
    assert lines[0] == "| ABCD | I tt (pA) | P tt (pW) | I ff (pA) | P ff (pW) |  |"
    assert len(lines) == 18
    assert lines[2] == "| 0000 | 0.09148 | 0.3293 | 0.09148 | 0.3293 | sleep |"
    assert [line for line in lines if "sleep" in line] == [lines[2]]
    assert text.endswith("Made by `make datasheet` from build/study/leakage_chox_and4a_tt.txt, "
                         "build/study/leakage_chox_and4a_ff.txt at commit abc1234.")


def test_leakage_table_of_chox_and4b(study):
    and4b_tables(study)
    lines = table_lines(datasheet.leakage_table("chox_and4b", "abc1234"))
    assert len(lines) == 18
    assert lines[2] == "| 0000 | 0.9954 | 3.285 | 0.5518 | 1.987 | sleep |"
    assert [line for line in lines if "sleep" in line] == [lines[2]]


def test_leakage_table_without_its_file_fails(study):
    and4b_tables(study)
    (study / "leakage_chox_and4b_ff.txt").unlink()
    with pytest.raises(DatasheetError, match=r"leakage_chox_and4b_ff\.txt: file not found"):
        datasheet.leakage_table("chox_and4b", "abc1234")


def test_leakage_table_of_another_cell_fails(study):
    and4a_tables(study)
    for corner in ("tt", "ff"):
        (study / f"leakage_chox_and4a_{corner}.txt").rename(study / f"leakage_chox_and4b_{corner}.txt")
    with pytest.raises(DatasheetError, match=r"leakage_chox_and4b_tt\.txt: table of chox_and4a, not chox_and4b"):
        datasheet.leakage_table("chox_and4b", "abc1234")


def test_leakage_table_with_a_row_missing_at_ff_fails(study):
    and4b_tables(study)
    path = study / "leakage_chox_and4b_ff.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("0110 ")))
    with pytest.raises(DatasheetError, match=r"leakage_chox_and4b_ff\.txt: no row 0110"):
        datasheet.leakage_table("chox_and4b", "abc1234")


def test_stack_table_of_chox_and4a(study):
    and4a_tables(study)
    stack.write_reports("chox_and4a", study, study / "runs", AND4A_CASE)
    lines = table_lines(datasheet.stack_table("chox_and4a", "abc1234"))
    assert lines[0] == "| ABCD | cell tt | nand NMOS stack tt | cell ff | nand NMOS stack ff |"
    assert [line.split()[1] for line in lines[2:]] == ["0000", "0001", "0111", "1110"]
    # 0.0887 pA through the D device over four 3.8 pA singles
    assert lines[2].split("|")[5].strip() == f"{0.0887 / 15.2:.3g}"


def test_stack_table_of_chox_and4b(study):
    and4b_tables(study)
    stack.write_reports("chox_and4b", study, study / "runs", STAND_IN)
    text = datasheet.stack_table("chox_and4b", "abc1234")
    lines = table_lines(text)
    assert lines[0] == ("| ABCD | cell tt | n1 NMOS stack tt | n2 NMOS stack tt | X PMOS stack tt | cell ff "
                        "| n1 NMOS stack ff | n2 NMOS stack ff | X PMOS stack ff |")
    assert len(lines) == 6
    fields = [field.strip() for field in lines[2].split("|")[1:-1]]
    assert fields[0] == "0000"
    assert fields[4] == f"{0.00139003 / 0.08:.3g}"
    assert fields[8] == f"{0.000324694 / 0.08:.3g}"
    assert "build/study/stack_chox_and4b_tt.txt, build/study/stack_chox_and4b_ff.txt" in text


@pytest.mark.parametrize("corner, edit, problem", [
    ("tt", lambda text: text.replace(" nfet_n1_factor ", " nfet_n1_ratio "),
     r"stack_chox_and4b_tt\.txt: factor columns of nfet_n2 pfet_X, stacks nfet_n1 nfet_n2 pfet_X"),
    ("ff", lambda text: text.replace("\npfet_X VPWR", "\npfet_Y VPWR"),
     r"stack_chox_and4b_ff\.txt: factor columns of nfet_n1 nfet_n2 pfet_X, stacks nfet_n1 nfet_n2 pfet_Y"),
    ("tt", lambda text: text.replace("stack rail output devices\n", ""),
     r"stack_chox_and4b_tt\.txt: no stack rail output devices list"),
    ("tt", lambda text: text.replace("_factor", "_ratio").replace("cell_ratio", "cell_factor"),
     r"stack_chox_and4b_tt\.txt: no column nfet_OUTPUT_factor or pfet_OUTPUT_factor"),
    ("ff", lambda text: text.replace("pfet_X", "pfet_Y"), r"have different stacks"),
    ("ff", lambda text: text.replace("\n0111 ", "\n0112 "), r"stack_chox_and4b_ff\.txt: no vector 0111"),
    ("tt", lambda text: text.replace("\n1110 ", "\n1110x "), r"stack_chox_and4b_tt\.txt: no vector 1110"),
    ("tt", lambda text: text.replace("\n0001 ", "\n0001 0 "), r"stack_chox_and4b_tt\.txt: line '0001 0 .* has 15"),
    ("tt", lambda text: "", r"stack_chox_and4b_tt\.txt: no vector table"),
])
def test_garbled_stack_report_fails(study, corner, edit, problem):
    and4b_tables(study)
    stack.write_reports("chox_and4b", study, study / "runs", STAND_IN)
    path = study / f"stack_chox_and4b_{corner}.txt"
    path.write_text(edit(path.read_text()))
    with pytest.raises(DatasheetError, match=problem):
        datasheet.stack_table("chox_and4b", "abc1234")


def test_stack_report_with_a_factor_that_is_not_a_number_fails(study):
    and4b_tables(study)
    stack.write_reports("chox_and4b", study, study / "runs", STAND_IN)
    path = study / "stack_chox_and4b_ff.txt"
    lines = path.read_text().splitlines()
    row = next(number for number, line in enumerate(lines) if line.startswith("0001 "))
    fields = lines[row].split()
    fields[3] = "nan?"
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match=r"stack_chox_and4b_ff\.txt: cell_factor 'nan\?' of 0001 is not a number"):
        datasheet.stack_table("chox_and4b", "abc1234")


def test_stack_table_without_its_report_fails(study):
    with pytest.raises(DatasheetError, match=r"stack_chox_and4b_tt\.txt: missing"):
        datasheet.stack_table("chox_and4b", "abc1234")


# PENFIELD-RUBENSTEIN

def test_penfield_estimate_belongs_to_chox_and4a_only(study):
    assert datasheet.penfield_path("chox_and4a") == study / "penfield_tt.txt"
    assert datasheet.penfield_path("chox_and4b") is None


@pytest.fixture()
def other_tables(monkeypatch):
    for name in ("sizes_table", "area_table", "capacitance_table", "delay_table", "leakage_table", "stack_table",
                 "sizing_table", "liberty_leakage_table"):
        monkeypatch.setattr(datasheet, name, lambda cell, revision, *config, name=name: f"{name} of {cell}{config}")


def test_tables_of_chox_and4b_have_no_penfield(study, other_tables):
    tables = datasheet.tables_of("chox_and4b", "abc1234")
    assert sorted(tables) == ["area", "capacitance", "capacitance_5v0", "delay", "delay_5v0", "leakage",
                              "leakage_5v0", "sizes", "sizing", "stack"]
    assert tables["stack"] == "stack_table of chox_and4b()"
    assert tables["delay_5v0"] == f"delay_table of chox_and4b({datasheet.CONFIG_5V0!r},)"


def test_table_names_may_hold_digits():
    text = "# cell\n<!-- table delay_5v0 -->\nold\n<!-- end table -->\n"
    assert fill(text, {"delay_5v0": "new"}, "cell.md") == "# cell\n<!-- table delay_5v0 -->\nnew\n<!-- end table -->\n"


# 5 V AND SIZING TABLES

def body_cells(text):
    return [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in table_lines(text)[2:]]


def small_library(tmp_path, vdd=5.5):
    # The characteriser's own writer makes the case, so a change to it shows here.
    from test_characterise import small_views
    from choxstack import characterise
    from choxstack.spice import Corner

    corner, cell, views = small_views()
    corner = characterise.LibraryCorner(Corner("ff", "ff", vdd, 0.0), "chox_ff_case.lib")
    text = characterise.liberty_text(corner, [views], characterise.Grid((0.3,), (10.0,)))
    path = tmp_path / "chox_ff_case.lib"
    path.write_text(text)
    return path, cell


def test_liberty_leakage_of_a_one_input_cell(study, monkeypatch):
    path, cell = small_library(study)
    monkeypatch.setattr(datasheet, "committed_liberty", lambda corner, config: path)
    text = datasheet.liberty_leakage_table(cell.name, "abc1234", "nokit.toml")
    assert table_lines(text)[0] == "| A | I (5.5 V, pA) | P (pW) |"
    assert body_cells(text) == [["0", f"{1 / 5.5:.4g}", "1"], ["1", f"{3 / 5.5:.4g}", "3"]]


def case_liberty(tmp_path, leaks):
    lines = ["library (case) {", "  nom_voltage : 5.5;", "  cell (chox_case) {"]
    for pin in "ABCD":
        lines += [f"    pin ({pin}) {{", "      direction : input;", "    }"]
    for when, value in leaks:
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {value};", "    }"]
    lines += ["  }", "}"]
    path = tmp_path / "case.lib"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_liberty_leakage_by_hand(study, monkeypatch):
    leaks = []
    for key in range(16):
        levels = f"{key:04b}"
        leaks.append(("&".join(pin if level == "1" else f"!{pin}" for pin, level in zip("ABCD", levels)), key + 1.1))
    path = case_liberty(study, leaks)
    monkeypatch.setattr(datasheet, "committed_liberty", lambda corner, config: path)
    rows = body_cells(datasheet.liberty_leakage_table("chox_case", "abc1234", "nokit.toml"))
    assert rows[0] == ["0000", f"{1.1 / 5.5:.4g}", "1.1"]  # P / VDD in pA from pW
    assert rows[-1] == ["1111", f"{16.1 / 5.5:.4g}", "16.1"]
    assert len(rows) == 16


def test_liberty_leakage_missing_a_state_fails(study, monkeypatch):
    path = case_liberty(study, [("!A&!B&!C&!D", 1.0)])
    monkeypatch.setattr(datasheet, "committed_liberty", lambda corner, config: path)
    with pytest.raises(DatasheetError, match="1 leakage states, not the 16 .*, and !A&!B&!C&D is missing"):
        datasheet.liberty_leakage_table("chox_case", "abc1234", "nokit.toml")


@pytest.mark.parametrize("when", ["!A&!B&!C", "!A&!B&!C&!C", "!A&!B&!C&!D&!E"])
def test_liberty_leakage_state_that_misses_an_input_fails(study, monkeypatch, when):
    path = case_liberty(study, [(when, 1.0)])
    monkeypatch.setattr(datasheet, "committed_liberty", lambda corner, config: path)
    with pytest.raises(DatasheetError, match="does not set each input of A B C D once"):
        datasheet.liberty_leakage_table("chox_case", "abc1234", "nokit.toml")


def test_sizing_table_by_hand(study):
    names = {"mobility.r_3v3": 2.19, "stack.k2_n_3v3": 0.64, "stack.k4_n_3v3": 0.36, "stack.k2_p_3v3": 0.51,
             "mobility.r_5v0": 1.9, "stack.k2_n_5v0": 0.68, "stack.k4_n_5v0": 0.42, "stack.k2_p_5v0": 0.54}
    (study / "sizing_chox_case.txt").write_text("".join(f"{name} = {value}\n" for name, value in names.items()))
    rows = body_cells(datasheet.sizing_table("chox_case", "abc1234"))
    assert rows == [["3.3", "2.190", "0.640", "0.360", "0.510"], ["5.0", "1.900", "0.680", "0.420", "0.540"]]


def test_sizing_table_without_a_figure_fails(study):
    (study / "sizing_chox_case.txt").write_text("mobility.r_3v3 = 2.19\n")
    with pytest.raises(DatasheetError, match="no stack.k2_n_3v3"):
        datasheet.sizing_table("chox_case", "abc1234")


def test_tables_of_chox_and4a_need_the_penfield_file(study, other_tables):
    with pytest.raises(DatasheetError, match=r"build/study/penfield_tt\.txt: missing"):
        datasheet.tables_of("chox_and4a", "abc1234")


def test_every_cell_names_the_revision_read_before_any_write(monkeypatch, tmp_path):
    revisions = iter(["abc1234", "abc1234-dirty"])
    monkeypatch.setattr(datasheet, "commit", lambda: next(revisions))
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    folder = tmp_path / "doc" / "datasheets"
    folder.mkdir(parents=True)
    for cell in ("first", "second"):
        (folder / f"{cell}.md").write_text(f"# {cell}\n\n<!-- table note -->\n<!-- end table -->\n")
    monkeypatch.setattr(datasheet, "tables_of", lambda cell, revision: {"note": f"{cell} at {revision}"})
    assert datasheet.main(["first", "second"]) == 0
    assert "second at abc1234\n" in (folder / "second.md").read_text()
    assert "first at abc1234\n" in (folder / "first.md").read_text()


# TILE

TILE = "chox_and4a_tile4"
TILE_FRAME = datasheet.ROOT / "doc" / "datasheets" / f"{TILE}.md"
TILE_TABLES = ["area", "capacitance", "capacitance_5v0", "delay", "delay_5v0", "leakage", "leakage_5v0"]


def tile_liberty(folder, **changes):
    # The tile stand-in of the characteriser's tests, written by its own writer
    from test_characterise import CORNERS, TILE_CONFIG, views_by_hand
    from choxstack import characterise

    tile = characterise.read_cell(TILE_CONFIG, TILE)
    leaks = {characterise.state_key(levels): (number + 1) * 1e-12
             for number, levels in enumerate(characterise.leakage_states(tile))}
    path = folder / "chox_tile_case.lib"
    path.write_text(characterise.liberty_text(CORNERS[0], [views_by_hand(tile, **{**leaks, **changes})]))
    return path


@pytest.fixture()
def tile_case(study, monkeypatch):
    path = tile_liberty(study)
    monkeypatch.setattr(datasheet, "committed_liberty", lambda corner, *config: path)
    return path


def test_tile_leakage_names_the_stated_states(tile_case):
    text = datasheet.liberty_leakage_table(TILE, "abc1234", "nokit.toml")
    assert table_lines(text)[0] == "| inputs high | outputs high | I (3.3 V, pA) | P (pW) |"
    # 1 pA more in each state, in the characteriser's order
    assert body_cells(text) == [
        [high, outputs, f"{number + 1:.4g}", f"{(number + 1) * 3.3:.4g}"]
        for number, (high, outputs) in enumerate([
            ("none", "none"), ("all", "all"),
            *((f"A{i}, B{i}, C{i}, EN", f"X{i}") for i in range(4)),
            ("all but EN", "none"),
        ])]
    assert text.endswith("at commit abc1234.")


def test_tile_delay_rows_go_by_output(study, monkeypatch):
    path = tile_liberty(study, en_x2_0_0_delay_rise=4e-10, a0_x0_0_0_slew_fall=1.7e-10)
    monkeypatch.setattr(datasheet, "committed_liberty", lambda corner, *config: path)
    rows = body_cells(datasheet.delay_table(TILE, "abc1234", "nokit.toml"))
    arcs = [f"{pin} to X{i}" for i in range(4) for pin in (f"A{i}", f"B{i}", f"C{i}", "EN")]
    assert [row[:2] for row in rows] == [[corner, arc] for corner in ("tt", "ss") for arc in arcs]
    assert rows[arcs.index("EN to X2")][2:] == ["0.400", "0.500", "0.150", "0.160"]
    assert rows[arcs.index("A0 to X0")][2:] == ["0.300", "0.500", "0.150", "0.170"]
    assert rows[arcs.index("EN to X3")][2:] == ["0.300", "0.500", "0.150", "0.160"]


# EN is 8.0 and 8.1 fF with every slice open and 3.0 and 2.9 fF with every input low.
def test_tile_capacitance_of_every_input(study, monkeypatch):
    path = tile_liberty(study, en_x1_0_0_input_fall=9.5e-15 * 3.3)
    monkeypatch.setattr(datasheet, "committed_liberty", lambda corner, *config: path)
    text = datasheet.capacitance_table(TILE, "abc1234", "nokit.toml")
    assert table_lines(text)[0] == "| pin | rise (fF) | fall (fF) | rise range (fF) | fall range (fF) |"
    rows = body_cells(text)
    assert [row[0] for row in rows] == sorted(f"{pin}{i}" for pin in "ABC" for i in range(4)) + ["EN"]
    assert rows[-1] == ["EN", "8.00", "9.50", "3.00 to 8.00", "2.90 to 9.50"]
    assert rows[0] == ["A0", "4.40", "4.30", "", ""]


def test_garbled_capacitance_range_fails(study, monkeypatch):
    path = tile_liberty(study)
    text = path.read_text()
    path.write_text(re.sub(r"rise_capacitance_range \([^)]*\)", "rise_capacitance_range (3.0)", text))
    monkeypatch.setattr(datasheet, "committed_liberty", lambda corner, *config: path)
    with pytest.raises(DatasheetError, match="rise_capacitance_range of EN is not two numbers"):
        datasheet.capacitance_table(TILE, "abc1234", "nokit.toml")


def drop_group(text, start):
    begin = text.index(start)
    return text[:begin] + text[text.index("    }\n", begin) + len("    }\n"):]


NONE_HIGH = "!A0&!B0&!C0&!A1&!B1&!C1&!A2&!B2&!C2&!A3&!B3&!C3&!EN"
ALL_BUT_EN = "A0&B0&C0&A1&B1&C1&A2&B2&C2&A3&B3&C3&!EN"


@pytest.mark.parametrize("edit, problem", [
    (lambda text: drop_group(text, f'    leakage_power () {{\n      when : "{ALL_BUT_EN}"'),
     f"has 6 leakage states, not the 7 that the characteriser lists, and {ALL_BUT_EN} is missing"),
    (lambda text: text.replace(f'"{ALL_BUT_EN}"', f'"{ALL_BUT_EN.replace("A3&", "!A3&")}"'),
     f"has 7 leakage states, not the 7 .*, and {ALL_BUT_EN.replace('A3&', '!A3&')} is not one of them"),
    (lambda text: text.replace(f'"{ALL_BUT_EN}"', f'"{NONE_HIGH}"'), "lists leakage state .* twice"),
    (lambda text: text.replace(f'"{NONE_HIGH}"', f'"{NONE_HIGH[:-4]}"'), "does not set each input of A0 B0"),
    (lambda text: text.replace('function : "(A1 & B1 & C1 & EN)";', ""), "output X1 has no function"),
    (lambda text: text.replace('function : "(A1 & B1 & C1 & EN)";', 'function : "(A1 & B1 & Q1 & EN)";'),
     "X1: function names Q1, which is no input"),
    (lambda text: text.replace(f'"{NONE_HIGH}";\n      value : ', f'"{NONE_HIGH}";\n      value : x'),
     "has no number"),
    (lambda text: text.replace(f"cell ({TILE})", "cell (chox_other)"), f"no cell {TILE}"),
])
def test_garbled_tile_liberty_fails(tile_case, edit, problem):
    tile_case.write_text(edit(tile_case.read_text()))
    with pytest.raises(DatasheetError, match=problem):
        datasheet.liberty_leakage_table(TILE, "abc1234", "nokit.toml")


def test_tile_liberty_without_its_file_fails(tile_case):
    tile_case.unlink()
    with pytest.raises(DatasheetError, match=r"chox_tile_case\.lib: missing"):
        datasheet.liberty_leakage_table(TILE, "abc1234", "nokit.toml")


@pytest.mark.parametrize("levels, names", [
    ((1, 0, 0), "A"), ((0, 1, 1), "all but A"), ((1, 1, 0), "all but C"), ((0, 0, 1), "C"),
    ((1, 1, 0, 0), "A, B"), ((0, 0, 0), "none"), ((1, 1, 1), "all"),
])
def test_state_names_the_fewer_inputs(levels, names):
    assert datasheet._level_names("ABCD"[:len(levels)], levels) == names


def test_tile_takes_the_liberty_tables_only(study, other_tables):
    assert TILE in datasheet.tiles()
    tables = datasheet.tables_of(TILE, "abc1234")
    assert sorted(tables) == TILE_TABLES
    assert tables["leakage"] == f"liberty_leakage_table of {TILE}({datasheet.spice.CONFIG!r},)"
    assert tables["leakage_5v0"] == f"liberty_leakage_table of {TILE}({datasheet.CONFIG_5V0!r},)"


def test_tile_datasheet_has_a_place_for_each_table():
    places = [match["name"] for match in datasheet.TABLE.finditer(TILE_FRAME.read_text())]
    assert sorted(places) == TILE_TABLES


def test_unreadable_template_fails(monkeypatch, other_tables):
    def broken():
        raise datasheet.TemplateError("tech/slice.toml: missing")

    monkeypatch.setattr(datasheet, "load_template", broken)
    with pytest.raises(DatasheetError, match="slice.toml: missing"):
        datasheet.tables_of(TILE, "abc1234")
