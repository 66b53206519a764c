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
        names = leakage.step_names(step)
        values[names["i_vpwr"]] = row.current * 1e-12
        values[names["i_top"]] = row.top * 1e-12
        for node, voltage in row.voltages.items():
            values[names[node]] = voltage
    return spice.Figures(values, "table deck")


@pytest.fixture(scope="module")
def netlist():
    if not leakage.NETLIST.is_file():
        pytest.fail(f"{leakage.NETLIST} missing, run signoff extract signoff/choxstack_3v3.toml chox_and4a")
    return leakage.NETLIST


@pytest.fixture(scope="module")
def built():
    tables = {}
    for name in leakage.CORNERS:
        path = leakage.table_path(name)
        if not path.is_file():
            pytest.fail(f"{path} missing, run python -m choxstack.study.leakage")
        tables[name] = leakage.read_table(path)
    return tables


# NETLIST

def test_extracted_netlist_has_the_stack(netlist):
    devices = leakage.read_netlist(netlist)
    assert len(devices) == 10
    stack = leakage.stack_devices(devices)
    assert sorted(device.gate for device in stack) == ["A", "B", "C", "D"]
    top = leakage.top_device(devices)
    assert top.gate == "D"
    assert "nand" in (top.drain, top.source)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LeakageError, match=r"none\.spice: file not found"):
        leakage.read_netlist(tmp_path / "none.spice")


@pytest.mark.parametrize("name, problem", [
    ("garbled.spice", r"garbled\.spice:5: Cw0 needs two nodes and a value"),
    ("no_ends.spice", r"no_ends\.spice:2: \.subckt chox_and4a has no \.ends"),
    ("thin_oxide.spice", r"thin_oxide\.spice:3: X0 is a sky130_fd_pr__nfet_01v8"),
    ("no_width.spice", r"no_width\.spice:4: X1 has no positive w"),
    ("three_stack.spice", r"three_stack\.spice: the NAND4 stack is not one NMOS per input"),
    ("swapped_ports.spice", r"swapped_ports\.spice:2: subcircuit is not chox_and4a A B C D X VPWR VGND"),
    ("unprobed_net.spice", r"unprobed_net\.spice: devices on nets s0, which the study does not probe"),
])
def test_faulty_netlist_fails_with_its_name(name, problem):
    with pytest.raises(LeakageError, match=problem):
        leakage.read_netlist(CASES / name)


def test_table_step_with_missing_netlist_fails_before_ngspice(tmp_path):
    with pytest.raises(LeakageError, match=r"none\.spice: file not found"):
        leakage.measure_table(FF, tmp_path / "none.spice", tmp_path / "runs")


def test_rerun_step_with_garbled_netlist_fails_before_ngspice(tmp_path):
    with pytest.raises(LeakageError, match=r"garbled\.spice:5"):
        leakage.measure_copies(FF, CASES / "garbled.spice", tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


# NGSPICE OUTPUT

def test_garbled_table_output_fails_with_deck_named(tmp_path, monkeypatch, netlist):
    stub_ngspice(tmp_path, monkeypatch, spice.FIGURES_BEGIN, "step0_i_vpwr = lots", spice.FIGURES_END)
    with pytest.raises(LeakageError, match=r"ff: .*leakage_ff/deck\.spice: line 2: figure line not understood"):
        leakage.measure_table(FF, netlist, tmp_path / "runs")


def test_missing_table_output_fails_with_deck_named(tmp_path, monkeypatch, netlist):
    stub_ngspice(tmp_path, monkeypatch, spice.FIGURES_BEGIN, "step0_i_vpwr = 1e-13", spice.FIGURES_END)
    with pytest.raises(LeakageError, match=r"leakage_ff/deck\.spice: figures not printed: step0_i_top"):
        leakage.measure_table(FF, netlist, tmp_path / "runs")


def test_garbled_rerun_output_fails_with_deck_named(tmp_path, monkeypatch, netlist):
    stub_ngspice(tmp_path, monkeypatch, spice.FIGURES_BEGIN, "copy0_i_vpwr = 1e-13 A", spice.FIGURES_END)
    with pytest.raises(LeakageError, match=r"leakage_rerun_ff/deck\.spice: line 2: figure line not understood"):
        leakage.measure_copies(FF, netlist, tmp_path / "runs")


def test_missing_rerun_output_fails_with_deck_named(tmp_path, monkeypatch, netlist):
    stub_ngspice(tmp_path, monkeypatch, "ngspice-45 done")
    with pytest.raises(LeakageError, match=r"leakage_rerun_ff/deck\.spice: figures not printed: copy0_i_vpwr"):
        leakage.measure_copies(FF, netlist, tmp_path / "runs")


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
    rows = leakage.table_rows(table_figures_of(table, reversed_order), 3.6, "table deck")
    assert sorted(rows) == sorted(table.rows)
    for key, row in rows.items():
        assert row.current == pytest.approx(table.rows[key].current)
    assert rows["0000"].mark == leakage.SLEEP
    assert [key for key, row in rows.items() if row.mark == leakage.SLEEP] == ["0000"]


def test_inputs_that_did_not_follow_the_steps_fail():
    table = case("clean.txt")
    figures = dict(table_figures_of(table))
    for pin in leakage.INPUTS:
        figures[leakage.step_names(1)[pin]] = 0.0
    with pytest.raises(LeakageError, match="vector 0000 read back twice"):
        leakage.table_rows(spice.Figures(figures, "table deck"), 3.6, "table deck")


def test_non_positive_supply_current_fails():
    table = case("clean.txt")
    figures = dict(table_figures_of(table))
    figures[leakage.step_names(5)["i_vpwr"]] = -1e-15
    with pytest.raises(LeakageError, match="VPWR current -0.001 pA at 0101 is not positive"):
        leakage.table_rows(spice.Figures(figures, "table deck"), 3.6, "table deck")


# TABLE FILE

def test_table_file_round_trip():
    table = case("clean.txt")
    assert leakage.format_table(table) == (CASES / "clean.txt").read_text()
    assert table.rows["0111"].voltages["B"] == 3.6
    assert table.rows["1111"].voltages["X"] == 3.6


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(LeakageError, match=r"leakage_ff\.txt: file not found"):
        leakage.read_table(tmp_path / "leakage_ff.txt")


def test_garbled_table_file_fails_with_line():
    with pytest.raises(LeakageError, match=r"garbled\.txt:9: 3 fields, not 14"):
        case("garbled.txt")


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
    with pytest.raises(LeakageError, match=r"leakage_ff\.txt: file not found"):
        leakage.check_corner(FF, tmp_path / "leakage_ff.txt", runs=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_check_on_table_of_another_corner_fails(tmp_path):
    wrong = tmp_path / "leakage_ff.txt"
    wrong.write_text((CASES / "clean.txt").read_text().replace("corner ff", "corner tt", 1))
    problems = leakage.check_corner(FF, wrong, runs=tmp_path / "runs")
    assert problems == [f"ff: {wrong} is for tt, 3.6 V, 0 C, not ff, 3.6 V, 0 C"]


# CHECK AND WRITE COMMANDS

def limits_corners():
    with open(spice.LIMITS[leakage.SUPPLY], "rb") as handle:
        entries = tomllib.load(handle)["corner"]
    return {entry["name"]: entry for entry in entries}


def corner_table(name):
    entry = limits_corners()[name]
    table = case("clean.txt")
    return leakage.Table(name, float(entry["vdd"]), float(entry["temp"]), table.rows, f"{name} table")


def write_study(folder, changes=None):
    for name in leakage.CORNERS:
        table = corner_table(name)
        text = leakage.format_table(table)
        if changes and name in changes:
            text = text.replace(*changes[name])
        leakage.table_path(name, folder).write_text(text)


@pytest.fixture()
def fixed_copies(monkeypatch):
    copies = clean_copies()
    monkeypatch.setattr(leakage, "measure_copies", lambda corner, *arguments: dict(copies))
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
    leakage.check_tables(tmp_path)
    assert "every row of the tt and ff tables agrees with its own copy, sleep mark on 0000" in capsys.readouterr().out


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_check_reports_a_row_over_tolerance_and_fails(tmp_path, fixed_copies, capsys, corner):
    # 2.598 pA copy, 1 % is 0.02598 pA
    write_study(tmp_path, {corner: ("\n1111 2.598 ", "\n1111 2.62399 ")})
    with pytest.raises(LeakageError, match="1 problems in the leakage tables"):
        leakage.check_tables(tmp_path)
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 1
    assert printed[0].startswith(f"{corner} row 1111: table 2.62399 pA, copy 2.598 pA")


def test_check_reports_a_moved_sleep_mark(tmp_path, fixed_copies, capsys):
    write_study(tmp_path, {"tt": (" sleep\n", " -\n")})
    with pytest.raises(LeakageError, match="1 problems"):
        leakage.check_tables(tmp_path)
    assert capsys.readouterr().out == "tt: no row marked sleep\n"


def test_check_without_a_table_fails(tmp_path, fixed_copies, capsys):
    write_study(tmp_path)
    leakage.table_path("tt", tmp_path).unlink()
    with pytest.raises(LeakageError, match="1 problems"):
        leakage.check_tables(tmp_path)
    assert capsys.readouterr().out == f"{leakage.table_path('tt', tmp_path)}: file not found\n"


def test_write_tables_reads_back(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(leakage, "measure_table", lambda corner: corner_table(corner.name))
    leakage.write_tables(tmp_path)
    printed = capsys.readouterr().out
    for name in leakage.CORNERS:
        path = leakage.table_path(name, tmp_path)
        written = leakage.read_table(path)
        entry = limits_corners()[name]
        assert (written.corner, written.vdd, written.temp) == (name, entry["vdd"], entry["temp"])
        assert {key: row.current for key, row in written.rows.items()} == clean_copies()
        assert path.read_text() in printed


def test_write_tables_writes_nothing_when_a_corner_fails(tmp_path, monkeypatch):
    def measure(corner):
        if corner.name == "ff":
            raise LeakageError("ff: ngspice stopped")
        return corner_table(corner.name)

    monkeypatch.setattr(leakage, "measure_table", measure)
    with pytest.raises(LeakageError, match="ff: ngspice stopped"):
        leakage.write_tables(tmp_path / "study")
    assert not (tmp_path / "study").exists()


@pytest.mark.parametrize("arguments, command", [([], "write_tables"), (["--check"], "check_tables")])
def test_main_runs_its_command_and_exits_on_failure(monkeypatch, arguments, command):
    def failing():
        raise LeakageError(f"{command} stopped")

    monkeypatch.setattr(leakage, command, failing)
    with pytest.raises(SystemExit, match=f"leakage: {command} stopped"):
        leakage.main(arguments)


# PLANTED FAULT

def test_fault_patch_moves_the_sleep_mark_and_the_check_sees_it(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "choxstack" / "study" / "leakage.py"
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / "choxstack" / "study" / "leakage.py", copy)
    result = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    spec = importlib.util.spec_from_file_location("patched_leakage", copy)
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    clean = case("clean.txt")
    rows = patched.table_rows(table_figures_of(clean), 3.6, "table deck")
    written = tmp_path / "leakage_ff.txt"
    written.write_text(patched.format_table(patched.Table("ff", 3.6, 0, rows, "table deck")))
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
    assert leakage.check_corner(FF, leakage.table_path("ff"), netlist, tmp_path / "runs") == []
