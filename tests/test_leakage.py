import importlib.util
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from choxstack import spice
from choxstack.study import leakage
from choxstack.study.leakage import LeakageError

ROOT = spice.ROOT
CASES = Path(__file__).parent / "cases" / "leakage"
FAULT = Path(__file__).parent / "faults" / "leakage_reads_all_ones.patch"
FF = spice.find_corner("3v3", "ff")
TT = spice.find_corner("3v3", "tt")
AND4A = "chox_and4a"
AND4B = "chox_and4b"
AND4A_CASE = CASES / "chox_and4a.spice"
STAND_IN = CASES / "chox_and4b.spice"


def case(name):
    return leakage.read_table(CASES / name)


def clean_copies():
    return {key: row.current for key, row in case("clean.txt").rows.items()}


def stub_ngspice(tmp_path, monkeypatch, *lines):
    tools = tmp_path / "tools"
    tools.mkdir()
    stub = tools / "ngspice"
    stub.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines))
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))


def table_figures_of(table, order=leakage.VECTORS):
    values = {}
    for step, levels in enumerate(order):
        row = table.rows[leakage.vector_key(levels)]
        names = leakage.step_names(step, table.stacks, table.nodes)
        values[names["i_vpwr"]] = row.current * 1e-12
        for name, current in row.stacks.items():
            values[names[("i", name)]] = current * 1e-12
        for node, voltage in row.voltages.items():
            values[names[("v", node)]] = voltage
    return spice.Figures(values, "table deck")


@pytest.fixture(scope="module")
def netlist():
    path = leakage.netlist_path(AND4A)
    if not path.is_file():
        pytest.fail(f"{path} missing, run signoff extract signoff/choxstack_3v3.toml chox_and4a")
    return path


@pytest.fixture(scope="module")
def built():
    tables = {}
    for name in leakage.CORNERS:
        path = leakage.table_path(AND4A, name)
        if not path.is_file():
            pytest.fail(f"{path} missing, run python -m choxstack.study.leakage chox_and4a")
        tables[name] = leakage.read_table(path)
    return tables


# NETLIST

def test_extracted_netlist_has_the_stack(netlist):
    found = leakage.read_netlist(netlist, AND4A)
    assert len(found.devices) == 10
    [stack] = found.stacks
    assert sorted(device.gate for device in stack.devices) == ["A", "B", "C", "D"]
    assert [device.gate for device in stack.devices] == ["A", "B", "C", "D"]
    [top] = stack.nearest
    assert top.gate == "D"
    assert "nand" in (top.drain, top.source)
    assert stack.output == "nand"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LeakageError, match=r"none\.spice: file not found"):
        leakage.read_netlist(tmp_path / "none.spice", AND4A)


@pytest.mark.parametrize("path, cell, nodes", [
    (AND4A_CASE, AND4A, ("nand", "s1", "s2", "s3")),
    (STAND_IN, AND4B, ("n1", "n2", "p1", "s1", "s2")),
])
def test_every_net_but_the_ports_is_probed(path, cell, nodes):
    found = leakage.read_netlist(path, cell)
    nets = {net for device in found.devices for net in (device.drain, device.gate, device.source, device.body)}
    assert found.nodes == nodes == tuple(sorted(nets - set(leakage.PORTS)))
    deck = leakage.table_deck(FF, found, path, options="gmin=1e-17")
    for step in range(len(leakage.VECTORS)):
        names = leakage.step_names(step, found.stack_names, found.nodes)
        for number, node in enumerate(nodes):
            assert f"let {names[('v', node)]} = v(xcell.{node})" in deck
            assert names[("v", node)] == f"step{step}_v_node{number}"
    assert leakage.columns(found.stack_names, found.nodes)[-len(nodes) - 2:-2] == tuple(
        f"v_{node}_v" for node in nodes)


def test_table_deck_sums_the_fingers_nearest_the_output():
    found = leakage.read_netlist(STAND_IN, AND4B)
    deck = leakage.table_deck(TT, found, STAND_IN, options="gmin=1e-17")
    model = "sky130_fd_pr__pfet_g5v0d10v5"
    assert (f"let step0_i_stack2 = @m.xcell.x11.m{model}[id] + @m.xcell.x12.m{model}[id]") in deck
    assert "let step0_i_stack0 = @m.xcell.x1.msky130_fd_pr__nfet_g5v0d10v5[id]" in deck
    assert "Xcell in_a in_b in_c in_d x vpwr 0 chox_and4b" in deck


@pytest.mark.parametrize("name, problem", [
    ("garbled.spice", r"garbled\.spice:5: Cw0 needs two nodes and a value"),
    ("no_ends.spice", r"no_ends\.spice:2: \.subckt chox_and4a has no \.ends"),
    ("thin_oxide.spice", r"thin_oxide\.spice:3: X0 is a sky130_fd_pr__nfet_01v8"),
    ("no_width.spice", r"no_width\.spice:4: X1 has no positive w"),
    ("three_stack.spice", r"three_stack\.spice: input B gates no nfet"),
    ("swapped_ports.spice", r"swapped_ports\.spice:2: subcircuit is not chox_and4a A B C D X VPWR VGND"),
])
def test_faulty_netlist_fails_with_its_name(name, problem):
    with pytest.raises(LeakageError, match=problem):
        leakage.read_netlist(CASES / name, AND4A)


def test_table_step_with_missing_netlist_fails_before_ngspice(tmp_path):
    with pytest.raises(LeakageError, match=r"none\.spice: file not found"):
        leakage.measure_table(AND4A, FF, tmp_path / "none.spice", tmp_path / "runs")


def test_rerun_step_with_garbled_netlist_fails_before_ngspice(tmp_path):
    with pytest.raises(LeakageError, match=r"garbled\.spice:5"):
        leakage.measure_copies(AND4A, FF, CASES / "garbled.spice", tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


# NGSPICE OUTPUT

def test_garbled_table_output_fails_with_deck_named(tmp_path, monkeypatch, netlist):
    stub_ngspice(tmp_path, monkeypatch, spice.FIGURES_BEGIN, "step0_i_vpwr = lots", spice.FIGURES_END)
    with pytest.raises(LeakageError,
                       match=r"ff: .*leakage_chox_and4a_ff_3\.6v/deck\.spice: line 2: figure line not understood"):
        leakage.measure_table(AND4A, FF, netlist, tmp_path / "runs")


def test_missing_table_output_fails_with_deck_named(tmp_path, monkeypatch, netlist):
    stub_ngspice(tmp_path, monkeypatch, spice.FIGURES_BEGIN, "step0_i_vpwr = 1e-13", spice.FIGURES_END)
    with pytest.raises(LeakageError,
                       match=r"leakage_chox_and4a_ff_3\.6v/deck\.spice: figures not printed: step0_i_stack0"):
        leakage.measure_table(AND4A, FF, netlist, tmp_path / "runs")


def test_garbled_rerun_output_fails_with_deck_named(tmp_path, monkeypatch, netlist):
    stub_ngspice(tmp_path, monkeypatch, spice.FIGURES_BEGIN, "copy0_i_vpwr = 1e-13 A", spice.FIGURES_END)
    with pytest.raises(LeakageError,
                       match=r"leakage_rerun_chox_and4a_ff_3\.6v/deck\.spice: line 2: figure line not understood"):
        leakage.measure_copies(AND4A, FF, netlist, tmp_path / "runs")


def test_missing_rerun_output_fails_with_deck_named(tmp_path, monkeypatch, netlist):
    stub_ngspice(tmp_path, monkeypatch, "ngspice-45 done")
    with pytest.raises(LeakageError,
                       match=r"leakage_rerun_chox_and4a_ff_3\.6v/deck\.spice: figures not printed: copy0_i_vpwr"):
        leakage.measure_copies(AND4A, FF, netlist, tmp_path / "runs")


def test_table_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(LeakageError, match="ngspice not found on PATH"):
        leakage.measure_table(AND4B, TT, STAND_IN, tmp_path / "runs")


# INPUT LEVELS

@pytest.mark.parametrize("voltage, found", [(0.0, "0"), (0.36, "0"), (3.24, "1"), (3.6, "1")])
def test_input_near_a_rail_reads_as_its_level(voltage, found):
    assert leakage.level(voltage, 3.6, "input") == found


@pytest.mark.parametrize("voltage", [0.3601, 1.8, 3.2399])
def test_input_off_the_rails_fails(voltage):
    with pytest.raises(LeakageError, match="on neither rail"):
        leakage.level(voltage, 3.6, "input")


def test_rows_are_keyed_by_read_back_levels_not_by_step():
    table = case("clean.txt")
    reversed_order = list(reversed(leakage.VECTORS))
    rows = leakage.table_rows(table_figures_of(table, reversed_order), table.stacks, table.nodes, 3.6,
                              "table deck")
    assert sorted(rows) == sorted(table.rows)
    for key, row in rows.items():
        assert row.current == pytest.approx(table.rows[key].current)
    assert rows["0000"].mark == leakage.SLEEP
    assert [key for key, row in rows.items() if row.mark == leakage.SLEEP] == ["0000"]


def test_inputs_that_did_not_follow_the_steps_fail():
    table = case("clean.txt")
    figures = dict(table_figures_of(table))
    for pin in leakage.INPUTS:
        figures[leakage.step_names(1, table.stacks, table.nodes)[("v", pin)]] = 0.0
    with pytest.raises(LeakageError, match="vector 0000 read back twice"):
        leakage.table_rows(spice.Figures(figures, "table deck"), table.stacks, table.nodes, 3.6, "table deck")


def test_non_positive_supply_current_fails():
    table = case("clean.txt")
    figures = dict(table_figures_of(table))
    figures[leakage.step_names(5, table.stacks, table.nodes)["i_vpwr"]] = -1e-15
    with pytest.raises(LeakageError, match="VPWR current -0.001 pA at 0101 is not positive"):
        leakage.table_rows(spice.Figures(figures, "table deck"), table.stacks, table.nodes, 3.6, "table deck")


# TABLE FILE

def test_table_file_round_trip():
    table = case("clean.txt")
    assert leakage.format_table(table) == (CASES / "clean.txt").read_text()
    assert (table.cell, table.stacks, table.nodes) == (AND4A, ("nfet_nand",), ("nand", "s1", "s2", "s3"))
    assert table.rows["0111"].voltages["B"] == 3.6
    assert table.rows["1111"].voltages["X"] == 3.6
    assert table.rows["0000"].stacks == {"nfet_nand": 0.0887}


def test_table_file_of_chox_and4b_round_trip():
    table = case("chox_and4b_tt.txt")
    assert leakage.format_table(table) == (CASES / "chox_and4b_tt.txt").read_text()
    assert (table.cell, table.stacks, table.nodes) == (
        AND4B, ("nfet_n1", "nfet_n2", "pfet_X"), ("n1", "n2", "p1", "s1", "s2"))
    assert set(table.rows["1100"].voltages) == {"A", "B", "C", "D", "n1", "n2", "p1", "s1", "s2", "X"}


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(LeakageError, match=r"leakage_chox_and4a_ff\.txt: file not found"):
        leakage.read_table(tmp_path / "leakage_chox_and4a_ff.txt")


def test_garbled_table_file_fails_with_line():
    with pytest.raises(LeakageError, match=r"garbled\.txt:10: 3 fields, not 14"):
        case("garbled.txt")


@pytest.mark.parametrize("old, new, problem", [
    ("cell chox_and4a\n", "", r":1: expected 'cell VALUE', found 'corner ff'"),
    (" i_nfet_nand_pa ", " ", r":5: columns are not vector i_vpwr_pa p_static_pw, i_STACK_pa for each stack"),
    (" i_nfet_nand_pa ", " i_nand_pa ", r":5: columns are not"),
    (" v_b_v ", " ", r":5: columns are not"),
    (" v_x_v ", " v_out_v ", r":5: columns are not"),
    (" v_s1_v ", " v_s2_v ", r":5: a stack or node column is given twice"),
    (" v_s1_v ", " v_VPWR_v ", r":5: a stack or node column is given twice"),
    (" i_nfet_nand_pa ", " i_nfet_nand_pa i_nfet_nand_pa ", r":5: a stack or node column is given twice"),
])
def test_garbled_table_header_fails(tmp_path, old, new, problem):
    path = tmp_path / "leakage_chox_and4a_ff.txt"
    path.write_text((CASES / "clean.txt").read_text().replace(old, new, 1))
    with pytest.raises(LeakageError, match=problem):
        leakage.read_table(path)


def test_table_with_a_node_column_too_few_fails(tmp_path):
    path = tmp_path / "leakage_chox_and4a_ff.txt"
    path.write_text((CASES / "clean.txt").read_text().replace(" v_s3_v ", " ", 1))
    with pytest.raises(LeakageError, match=r":6: 14 fields, not 13"):
        leakage.read_table(path)


# COMPARISON

@pytest.mark.parametrize("copy, limit", [(2.0, 0.02), (0.5, 0.01), (1.0, 0.01)])
def test_tolerance_is_the_larger_of_one_percent_and_a_hundredth_pa(copy, limit):
    assert leakage.tolerance(copy) == pytest.approx(limit)


def test_clean_table_passes():
    assert leakage.compare(case("clean.txt"), clean_copies()) == []


def test_sleep_mark_on_another_row_fails():
    problems = leakage.compare(case("sleep_on_1111.txt"), clean_copies())
    assert "ff: sleep mark on 1111, not on 0000" in problems
    assert any(problem.startswith("ff: sleep row 1111 carries 2.598 pA") for problem in problems)


def test_missing_sleep_mark_fails():
    assert leakage.compare(case("no_sleep_mark.txt"), clean_copies()) == ["ff: no row marked sleep"]


def test_row_just_over_one_percent_fails():
    problems = leakage.compare(case("over_one_percent.txt"), clean_copies())
    assert len(problems) == 1
    assert problems[0].startswith("ff row 1111: table 2.62399 pA, copy 2.598 pA")


def test_row_just_under_one_percent_passes():
    assert leakage.compare(case("under_one_percent.txt"), clean_copies()) == []


def test_row_just_over_a_hundredth_pa_fails_where_one_percent_is_smaller():
    problems = leakage.compare(case("over_hundredth_pa.txt"), clean_copies())
    assert problems[0].startswith("ff row 0000: table 0.10149 pA, copy 0.09148 pA, apart by more than 0.01 pA")
    assert problems[1] == "ff: sleep row 0000 carries 0.10149 pA, the 0000 copy 0.09148 pA"
    assert len(problems) == 2


def test_row_just_under_a_hundredth_pa_passes():
    assert leakage.compare(case("under_hundredth_pa.txt"), clean_copies()) == []


def test_missing_row_fails():
    problems = leakage.compare(case("missing_row.txt"), clean_copies())
    assert len(problems) == 1
    assert problems[0].startswith("ff row 0110: missing from")


def test_extra_row_fails():
    copies = clean_copies()
    del copies["1010"]
    problems = leakage.compare(case("clean.txt"), copies)
    assert len(problems) == 1
    assert problems[0].startswith("ff row 1010: in ")


def test_check_on_missing_table_fails_before_ngspice(tmp_path):
    with pytest.raises(LeakageError, match=r"leakage_chox_and4a_ff\.txt: file not found"):
        leakage.check_corner(AND4A, FF, tmp_path / "leakage_chox_and4a_ff.txt", AND4A_CASE, tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_check_on_table_of_another_corner_fails(tmp_path):
    wrong = tmp_path / "leakage_chox_and4a_ff.txt"
    wrong.write_text((CASES / "clean.txt").read_text().replace("corner ff", "corner tt", 1))
    problems = leakage.check_corner(AND4A, FF, wrong, AND4A_CASE, tmp_path / "runs")
    assert problems == [f"ff: {wrong} is for tt, 3.6 V, 0 C, not ff, 3.6 V, 0 C"]
    assert not (tmp_path / "runs").exists()


def test_check_on_table_of_another_cell_fails(tmp_path):
    problems = leakage.check_corner(AND4B, FF, CASES / "clean.txt", STAND_IN, tmp_path / "runs")
    assert problems == [f"ff: {CASES / 'clean.txt'} is for chox_and4a, not chox_and4b"]
    assert not (tmp_path / "runs").exists()


def test_check_on_table_with_other_stacks_and_nodes_fails(tmp_path):
    wrong = tmp_path / "leakage_chox_and4b_ff.txt"
    wrong.write_text((CASES / "clean.txt").read_text().replace("cell chox_and4a", "cell chox_and4b", 1))
    problems = leakage.check_corner(AND4B, FF, wrong, STAND_IN, tmp_path / "runs")
    assert problems == [
        f"ff: {wrong} has the stacks nfet_nand, {STAND_IN} has nfet_n1 nfet_n2 pfet_X",
        f"ff: {wrong} has the nodes nand s1 s2 s3, {STAND_IN} has n1 n2 p1 s1 s2",
    ]
    assert not (tmp_path / "runs").exists()


# CHECK AND WRITE COMMANDS

def limits_corners():
    with open(spice.LIMITS[leakage.SUPPLY], "rb") as handle:
        entries = tomllib.load(handle)["corner"]
    return {entry["name"]: entry for entry in entries}


def corner_table(name):
    entry = limits_corners()[name]
    table = case("clean.txt")
    return leakage.Table(AND4A, name, float(entry["vdd"]), float(entry["temp"]), table.stacks, table.nodes,
                         table.rows, f"{name} table")


def write_study(folder, changes=None):
    for name in leakage.CORNERS:
        table = corner_table(name)
        text = leakage.format_table(table)
        if changes and name in changes:
            text = text.replace(*changes[name])
        leakage.table_path(AND4A, name, folder).write_text(text)


@pytest.fixture()
def fixed_copies(monkeypatch):
    copies = clean_copies()
    monkeypatch.setattr(leakage, "measure_copies", lambda cell, corner, *arguments: dict(copies))
    return copies


def test_corners_are_tt_and_ff_of_the_limits():
    entries = limits_corners()
    corners = leakage._corners()
    assert [corner.name for corner in corners] == ["tt", "ff"]
    for corner in corners:
        entry = entries[corner.name]
        assert (corner.process, corner.vdd, corner.temp) == (entry["process"], entry["vdd"], entry["temp"])
    assert corners[0].vdd != corners[1].vdd and corners[0].temp != corners[1].temp


def test_check_passes_tables_that_agree(tmp_path, fixed_copies, capsys):
    write_study(tmp_path)
    leakage.check_tables(AND4A, tmp_path, AND4A_CASE)
    assert ("every row of the chox_and4a tt and ff tables agrees with its own copy, sleep mark on 0000"
            in capsys.readouterr().out)


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_check_reports_a_row_over_tolerance_and_fails(tmp_path, fixed_copies, capsys, corner):
    # 2.598 pA copy, 1 % is 0.02598 pA
    write_study(tmp_path, {corner: ("\n1111 2.598 ", "\n1111 2.62399 ")})
    with pytest.raises(LeakageError, match="1 problems in the chox_and4a leakage tables"):
        leakage.check_tables(AND4A, tmp_path, AND4A_CASE)
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 1
    assert printed[0].startswith(f"{corner} row 1111: table 2.62399 pA, copy 2.598 pA")


def test_check_reports_a_moved_sleep_mark(tmp_path, fixed_copies, capsys):
    write_study(tmp_path, {"tt": (" sleep\n", " -\n")})
    with pytest.raises(LeakageError, match="1 problems"):
        leakage.check_tables(AND4A, tmp_path, AND4A_CASE)
    assert capsys.readouterr().out == "tt: no row marked sleep\n"


def test_check_without_a_table_fails(tmp_path, fixed_copies, capsys):
    write_study(tmp_path)
    leakage.table_path(AND4A, "tt", tmp_path).unlink()
    with pytest.raises(LeakageError, match="1 problems"):
        leakage.check_tables(AND4A, tmp_path, AND4A_CASE)
    assert capsys.readouterr().out == f"{leakage.table_path(AND4A, 'tt', tmp_path)}: file not found\n"


def test_check_reports_a_moved_sleep_mark_on_1111(tmp_path, fixed_copies, capsys):
    write_study(tmp_path, {"ff": (" sleep\n", " -\n")})
    path = leakage.table_path(AND4A, "ff", tmp_path)
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].removesuffix(" -") + " sleep"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LeakageError, match="2 problems"):
        leakage.check_tables(AND4A, tmp_path, AND4A_CASE)
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "ff: sleep mark on 1111, not on 0000"
    assert printed[1].startswith("ff: sleep row 1111 carries 2.598 pA")


def test_write_tables_reads_back(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(leakage, "measure_table", lambda cell, corner, netlist: corner_table(corner.name))
    leakage.write_tables(AND4A, tmp_path)
    printed = capsys.readouterr().out
    for name in leakage.CORNERS:
        path = leakage.table_path(AND4A, name, tmp_path)
        assert path.name == f"leakage_chox_and4a_{name}.txt"
        written = leakage.read_table(path)
        entry = limits_corners()[name]
        assert (written.corner, written.vdd, written.temp) == (name, entry["vdd"], entry["temp"])
        assert {key: row.current for key, row in written.rows.items()} == clean_copies()
        assert path.read_text() in printed


def test_write_tables_writes_nothing_when_a_corner_fails(tmp_path, monkeypatch):
    def measure(cell, corner, netlist):
        if corner.name == "ff":
            raise LeakageError("ff: ngspice stopped")
        return corner_table(corner.name)

    monkeypatch.setattr(leakage, "measure_table", measure)
    with pytest.raises(LeakageError, match="ff: ngspice stopped"):
        leakage.write_tables(AND4A, tmp_path / "study")
    assert not (tmp_path / "study").exists()


@pytest.mark.parametrize("arguments, command, cell", [
    ([], "write_tables", AND4A),
    (["--check"], "check_tables", AND4A),
    ([AND4B], "write_tables", AND4B),
    ([AND4B, "--check"], "check_tables", AND4B),
])
def test_main_runs_its_command_and_exits_on_failure(monkeypatch, arguments, command, cell):
    def failing(name, supply, names):
        assert (supply, names) == ("3v3", ("tt", "ff"))
        raise LeakageError(f"{command} of {name} stopped")

    monkeypatch.setattr(leakage, command, failing)
    with pytest.raises(SystemExit, match=f"leakage: {command} of {cell} stopped"):
        leakage.main(arguments)


def test_main_passes_the_supply_and_corner(monkeypatch):
    asked = []
    monkeypatch.setattr(leakage, "check_tables", lambda name, supply, names: asked.append((name, supply, names)))
    leakage.main([AND4A, "--check", "--supply", "5v0", "--corner", "ff"])
    assert asked == [(AND4A, "5v0", ("ff",))]


def test_tables_of_another_supply_carry_it_in_their_name(tmp_path):
    assert leakage.table_path(AND4A, "ff", tmp_path).name == "leakage_chox_and4a_ff.txt"
    assert leakage.table_path(AND4A, "ff", tmp_path, "5v0").name == "leakage_chox_and4a_ff_5v0.txt"
    corners = leakage._corners("5v0", ("ff",))
    assert [(corner.name, corner.vdd, corner.temp) for corner in corners] == [("ff", 5.5, 0.0)]


# PLANTED FAULT

def test_fault_patch_moves_the_sleep_mark_and_the_check_sees_it(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "choxstack" / "study" / "leakage.py"
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / "choxstack" / "study" / "leakage.py", copy)
    result = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout

    spec = importlib.util.spec_from_file_location("patched_leakage", copy)
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    clean = case("clean.txt")
    rows = patched.table_rows(table_figures_of(clean), clean.stacks, clean.nodes, 3.6, "table deck")
    written = tmp_path / "leakage_chox_and4a_ff.txt"
    written.write_text(patched.format_table(
        patched.Table(AND4A, "ff", 3.6, 0, clean.stacks, clean.nodes, rows, "table deck")))
    problems = leakage.compare(leakage.read_table(written), clean_copies())
    assert "ff: sleep mark on 1111, not on 0000" in problems


# BUILT TABLES

@pytest.mark.parametrize("name", leakage.CORNERS)
def test_built_table_rows_and_static_power(built, name):
    table = built[name]
    corner = spice.find_corner("3v3", name)
    assert (table.corner, table.vdd, table.temp) == (corner.name, corner.vdd, corner.temp)
    assert sorted(table.rows) == sorted(leakage.vector_key(levels) for levels in leakage.VECTORS)
    assert [key for key, row in table.rows.items() if row.mark == leakage.SLEEP] == ["0000"]
    for key, row in table.rows.items():
        assert row.power == pytest.approx(row.current * corner.vdd, rel=1e-5)
        assert [round(row.voltages[pin] / corner.vdd) for pin in leakage.INPUTS] == [int(level) for level in key]


@pytest.mark.parametrize("name", leakage.CORNERS)
def test_built_table_outputs_follow_the_and(built, name):
    table = built[name]
    for key, row in table.rows.items():
        high = key == "1111"
        assert row.voltages["X"] == pytest.approx(table.vdd if high else 0, abs=1e-3)
        assert row.voltages["nand"] == pytest.approx(0 if high else table.vdd, abs=1e-3)


def test_rerun_agrees_with_built_ff_table(built, netlist, tmp_path):
    assert leakage.check_corner(AND4A, FF, leakage.table_path(AND4A, "ff"), netlist, tmp_path / "runs") == []


# CHOX_AND4B STAND-IN THROUGH NGSPICE

@pytest.fixture(scope="module")
def stand_in_runs(tmp_path_factory):
    return tmp_path_factory.mktemp("stand_in") / "runs"


@pytest.fixture(scope="module")
def stand_in_table(stand_in_runs):
    return leakage.measure_table(AND4B, TT, STAND_IN, stand_in_runs)


@pytest.fixture(scope="module")
def stand_in_copies(stand_in_runs):
    return leakage.measure_copies(AND4B, TT, STAND_IN, stand_in_runs)


def nand(*levels):
    return 0 if all(levels) else 1


def test_stand_in_table_follows_the_nor_of_two_nands(stand_in_table):
    table = stand_in_table
    assert (table.cell, table.corner, table.vdd, table.temp) == (AND4B, "tt", TT.vdd, TT.temp)
    assert table.stacks == ("nfet_n1", "nfet_n2", "pfet_X")
    assert table.nodes == ("n1", "n2", "p1", "s1", "s2")
    assert sorted(table.rows) == sorted(leakage.vector_key(levels) for levels in leakage.VECTORS)
    assert [key for key, row in table.rows.items() if row.mark == leakage.SLEEP] == ["0000"]
    for key, row in table.rows.items():
        a, b, c, d = (int(level) for level in key)
        assert row.power == pytest.approx(row.current * TT.vdd, rel=1e-12)
        assert row.voltages["n1"] == pytest.approx(nand(a, b) * TT.vdd, abs=1e-3)
        assert row.voltages["n2"] == pytest.approx(nand(c, d) * TT.vdd, abs=1e-3)
        assert row.voltages["X"] == pytest.approx(a * b * c * d * TT.vdd, abs=1e-3)
        assert all(current > 0 for current in row.stacks.values())


def test_stand_in_table_reads_back(stand_in_table, tmp_path):
    path = leakage.table_path(AND4B, "tt", tmp_path)
    path.write_text(leakage.format_table(stand_in_table))
    written = leakage.read_table(path)
    assert (written.cell, written.stacks, written.nodes) == (AND4B, stand_in_table.stacks, stand_in_table.nodes)
    for key, row in written.rows.items():
        assert row.current == pytest.approx(stand_in_table.rows[key].current, rel=1e-5)
        assert row.stacks == pytest.approx(stand_in_table.rows[key].stacks, rel=1e-5)


def test_stand_in_rerun_agrees_with_its_table(stand_in_table, stand_in_copies):
    assert sorted(stand_in_copies) == sorted(stand_in_table.rows)
    assert leakage.compare(stand_in_table, stand_in_copies) == []


def moved_table(table, key, current):
    rows = dict(table.rows)
    row = rows[key]
    rows[key] = leakage.Row(key, current, current * table.vdd, row.stacks, row.voltages, row.mark)
    return leakage.Table(table.cell, table.corner, table.vdd, table.temp, table.stacks, table.nodes, rows,
                         table.source)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, fails", [(1.001, True), (0.999, False)])
def test_stand_in_check_on_a_row_either_side_of_one_percent(stand_in_table, stand_in_copies, tmp_path, monkeypatch,
                                                            sign, share, fails):
    # The largest copy is above 1 pA, so 1 % of it is wider than 0.01 pA.
    key = max(stand_in_copies, key=stand_in_copies.get)
    copy = stand_in_copies[key]
    assert copy * leakage.RELATIVE_TOLERANCE > leakage.ABSOLUTE_TOLERANCE_PA
    moved = copy + sign * share * leakage.RELATIVE_TOLERANCE * copy
    path = leakage.table_path(AND4B, "tt", tmp_path)
    path.write_text(leakage.format_table(moved_table(stand_in_table, key, moved)))
    monkeypatch.setattr(leakage, "measure_copies", lambda *arguments: dict(stand_in_copies))

    problems = leakage.check_corner(AND4B, TT, path, STAND_IN, tmp_path / "runs")
    if fails:
        assert len(problems) == 1
        assert problems[0].startswith(f"tt row {key}: table {moved:.6g} pA, copy {copy:.6g} pA, apart by more than")
    else:
        assert problems == []
