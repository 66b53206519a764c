import dataclasses
import re
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from choxstack import characterise, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "characterise"
KIT = CASES / "kit"
CONFIG = spice.CONFIG
NETLIST = ROOT / "build" / "extracted" / "chox_and4a.spice"
LEF = ROOT / "lef" / "chox_and4a.lef"
OPTIONS = spice.read_options()
SPEC_POINT = characterise.Grid((0.3,), (10.0,))
CORNERS = characterise.read_corners(CONFIG)
WINDOW_NS = 0.5 + characterise.settle_ns(10.0)  # the spec ramp and the settling after it

TILE = "chox_and4a_tile4"
TILE_CONFIG = CASES / "tile.toml"
TILE_NETLIST = CASES / "chox_and4a_tile4.spice"
TILE_INPUTS = ("A0", "B0", "C0", "A1", "B1", "C1", "A2", "B2", "C2", "A3", "B3", "C3", "EN")
TWO_POINTS = characterise.Grid((0.03, 0.3), (10.0,))


# LIBERTY READING

LIBERTY_TOKEN = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\n|[{}();:,]|[^\s{}();:,"]+', re.S)


class Group:
    def __init__(self, kind, name):
        self.kind = kind
        self.name = name
        self.attributes = {}
        self.groups = []

    def find(self, kind, name=None):
        found = [group for group in self.groups if group.kind == kind and name in (None, group.name)]
        assert len(found) == 1, f"{self.kind} {self.name}: {len(found)} groups {kind} {name or ''}"
        return found[0]

    def every(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def related(self, kind, pin):
        return next(group for group in self.every(kind) if group.attributes["related_pin"] == pin)


def parse_liberty(text):
    tokens = [token for token in LIBERTY_TOKEN.findall(text) if not token.startswith("/*") and token != "\\\n"]
    root = Group("root", None)
    stack = [root]
    position = 0
    while position < len(tokens):
        token = tokens[position]
        if token == "}":
            stack.pop()
            position += 1
        elif tokens[position + 1] == ":":
            assert tokens[position + 3] == ";", tokens[position:position + 4]
            stack[-1].attributes[token] = tokens[position + 2].strip('"')
            position += 4
        else:
            assert tokens[position + 1] == "(", tokens[position:position + 3]
            end = tokens.index(")", position)
            arguments = [item.strip('"') for item in tokens[position + 2:end] if item != ","]
            if tokens[end + 1] == "{":
                group = Group(token, arguments[0] if arguments else "")
                stack[-1].groups.append(group)
                stack.append(group)
            else:
                assert tokens[end + 1] == ";", tokens[end:end + 2]
                stack[-1].attributes.setdefault(token, []).append(arguments)
            position = end + 2
    assert stack == [root]
    return root.find("library")


def values(group):
    return [[float(value) for value in row.split(",")] for row in group.attributes["values"][0]]


def index(library, number, cell="chox_and4a"):
    output = next(pin for pin in library.find("cell", cell).every("pin") if pin.attributes["direction"] == "output")
    template = library.find("lu_table_template", output.every("timing")[0].find("cell_rise").name)
    return [float(value) for value in template.attributes[f"index_{number}"][0][0].split(",")]


@pytest.fixture(scope="module")
def libraries():
    found = {}
    for corner in CORNERS:
        path = ROOT / "build" / "lib" / corner.library
        if not path.is_file():
            pytest.fail(f"{path} missing, run make or python -m choxstack.characterise")
        found[corner.corner.name] = (corner.corner, path.read_text())
    return found


def cell_of(libraries, name):
    corner, text = libraries[name]
    library = parse_liberty(text)
    return corner, library, library.find("cell", "chox_and4a")


@pytest.fixture(scope="module")
def cell():
    return characterise.read_cell(CONFIG, "chox_and4a")


# CONFIGURATION

def test_corners_come_from_locked_limits():
    with open(spice.LIMITS["3v3"], "rb") as handle:
        entries = tomllib.load(handle)["corner"]
    assert [corner.corner.name for corner in CORNERS] == [entry["name"] for entry in entries]
    for corner, entry in zip(CORNERS, entries):
        assert (corner.corner.process, corner.corner.vdd, corner.corner.temp) == (
            entry["process"], entry["vdd"], entry["temp"])
        assert [f"lib/{corner.library}"] == entry["lib"]


def test_corner_with_two_lib_files_fails():
    with pytest.raises(characterise.CharacteriseError, match="corner tt needs one lib file"):
        characterise.read_corners(CASES / "two_libs.toml")


def test_cells_come_from_configuration(cell):
    with open(CONFIG, "rb") as handle:
        listed = tomllib.load(handle)["library"]["cells"]
    assert [item.name for item in characterise.select_cells(CONFIG, [])] == listed
    assert cell.ports == ("A", "B", "C", "D", "X", "VPWR", "VGND")
    assert (cell.inputs, cell.outputs, cell.functions) == (("A", "B", "C", "D"), ("X",), {"X": "(A & B & C & D)"})


def test_unlisted_cell_fails():
    with pytest.raises(characterise.CharacteriseError, match="lacks chox_absent"):
        characterise.select_cells(CONFIG, ["chox_absent"])


def test_area_is_the_lef_size(cell):
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", LEF.read_text())
    assert cell.area == pytest.approx(float(size[1]) * float(size[2]))


def test_lef_without_size_fails(tmp_path):
    lef = tmp_path / "chox_and4a.lef"
    lef.write_text(re.sub(r"^\s*SIZE .*$", "", LEF.read_text(), flags=re.M))
    with pytest.raises(characterise.CharacteriseError, match="MACRO chox_and4a has no SIZE"):
        characterise.read_area(lef, "chox_and4a")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="nokit.lef: file not found"):
        characterise.read_area(tmp_path / "nokit.lef", "chox_and4a")


# FUNCTION AND SIDE STATES

def sides(expression, inputs):
    function, evaluate = characterise.parse_function(expression, inputs, "case")
    return function, characterise.side_states("case", inputs, evaluate)


def test_and4_passes_each_input_with_the_others_high():
    function, states = sides("A & B & C & D", ("A", "B", "C", "D"))
    assert function == "(A & B & C & D)"
    assert states == {
        "A": {"B": 1, "C": 1, "D": 1}, "B": {"A": 1, "C": 1, "D": 1},
        "C": {"A": 1, "B": 1, "D": 1}, "D": {"A": 1, "B": 1, "C": 1},
    }


@pytest.mark.parametrize("expression, inputs, message", [
    ("(A & B) | C", ("A", "B", "C"), "C passes in 3 side states"),
    ("~A & B", ("A", "B"), "A inverts"),
    ("A & B", ("C", "A", "B"), "does not depend on C"),
    ("A & E", ("A", "B"), "names E, which is no input"),
    ("A & & B", ("A", "B"), "not understood"),
    ("A + B", ("A", "B"), "not understood"),
    ("()", ("A",), "not understood"),
])
def test_unusable_function_fails(expression, inputs, message):
    with pytest.raises(characterise.CharacteriseError, match=re.escape(message)):
        sides(expression, inputs)


def test_verilog_without_assign_fails(tmp_path):
    verilog = tmp_path / "chox_and4a.v"
    verilog.write_text("module chox_and4a (input A, output X);\nendmodule\n")
    with pytest.raises(characterise.CharacteriseError, match="needs one assign of X"):
        characterise.read_function(verilog, "chox_and4a", "X", ("A",))


# FIGURES BY HAND

# Each arc draws 60 fC from the supply on its rise and 50 fC on its fall, and
# a shared input's pin charge is 3.0 and 2.9 fF with every other input low and
# 8.0 and 8.1 fF with every other input high.
def figures_by_hand(cell, grid, corner=CORNERS[0], **changes):
    vdd = corner.corner.vdd
    figures = {}
    for step in characterise.arc_steps(cell, grid):
        key = step.key
        count = len(step.arcs)
        figures.update({
            f"{key}_supply_rise": -60e-15 * count, f"{key}_supply_fall": -50e-15 * count,
            f"{key}_end": step.stop * 1e-9,
        })
        for arc in step.arcs:
            own = step.key_of(arc)
            figures.update({
                f"{own}_delay_rise": 3e-10, f"{own}_delay_fall": 5e-10,
                f"{own}_slew_rise": 1.5e-10, f"{own}_slew_fall": 1.6e-10,
                f"{own}_input_rise": -4.4e-15 * vdd, f"{own}_input_fall": 4.3e-15 * vdd,
                f"{own}_high": vdd, f"{own}_low": 0.0,
            })
        for output, level in step.quiet:
            figures.update({f"{key}_quiet_{output.lower()}{moment}": level * vdd for moment in ("", "_fall", "_end")})
    for step in characterise.charge_steps(cell):
        rise, fall = (8.0, 8.1) if step.level else (3.0, 2.9)
        figures.update({
            f"{step.key}_input_rise": -rise * 1e-15 * vdd, f"{step.key}_input_fall": fall * 1e-15 * vdd,
            f"{step.key}_end": step.stop * 1e-9,
        })
        for output, before, after in step.outputs(cell):
            figures.update({f"{step.key}_{output.lower()}_high": after * vdd,
                            f"{step.key}_{output.lower()}_low": before * vdd})
    for levels in characterise.measured_states(cell):
        figures[characterise.state_key(levels)] = 1e-9
    figures.update(changes)
    return spice.Figures(figures, "hand figures")


# A slice leaks 1 uA with every input high and 0.5 uA with only A low
def hand_figures(cell, corner, **changes):
    return figures_by_hand(cell, SPEC_POINT, corner, **{"leak_1111": 1e-6, "leak_0111": 0.5e-6, **changes})


def hand_views(cell, **changes):
    corner = CORNERS[0]
    return characterise.cell_views(cell, corner, SPEC_POINT, hand_figures(cell, corner, **changes), 4)


def test_energy_by_hand(cell):
    views = hand_views(cell)
    window = WINDOW_NS * 1e-9
    assert WINDOW_NS == pytest.approx(2.5)
    # 3.3 V times 60 fC, less 1 uA of leakage with all inputs high for 2.5 ns, less 10 fF times 3.3 V squared
    rise = (3.3 * 60e-15 - 3.3 * 1e-6 * window - 10e-15 * 3.3 ** 2) * 1e15
    # 3.3 V times 50 fC, less the leakage of the state after the edge
    fall_a = (3.3 * 50e-15 - 3.3 * 0.5e-6 * window) * 1e15
    fall_b = (3.3 * 50e-15 - 3.3 * 1e-9 * window) * 1e15
    assert rise == pytest.approx(80.85)
    assert views.energy["A"]["rise_power"] == [[pytest.approx(rise)]]
    assert views.energy["A"]["fall_power"] == [[pytest.approx(fall_a)]]
    assert views.energy["B"]["fall_power"] == [[pytest.approx(fall_b)]]


def test_timing_capacitance_and_leakage_by_hand(cell):
    views = hand_views(cell)
    assert views.timing["C"] == {
        "cell_rise": [[pytest.approx(0.3)]], "rise_transition": [[pytest.approx(0.15)]],
        "cell_fall": [[pytest.approx(0.5)]], "fall_transition": [[pytest.approx(0.16)]],
    }
    assert views.capacitance["D"] == (pytest.approx(4.4), pytest.approx(4.3))
    assert views.leakage[(1, 1, 1, 1)] == pytest.approx(3.3e6)
    assert views.leakage[(0, 0, 0, 0)] == pytest.approx(3300)


def test_falling_energy_just_above_zero_passes(cell):
    charge = -(3.3 * 0.5e-6 * WINDOW_NS * 1e-9 + 1e-20) / 3.3
    views = hand_views(cell, a_0_0_supply_fall=charge)
    assert 0 < views.energy["A"]["fall_power"][0][0] < 1e-4


def test_falling_energy_just_below_zero_fails(cell):
    charge = -(3.3 * 0.5e-6 * WINDOW_NS * 1e-9 - 1e-20) / 3.3
    with pytest.raises(characterise.CharacteriseError,
                       match="chox_and4a at tt, A to X at 0.3 ns and 10 fF: fall_power of .* is not positive"):
        hand_views(cell, a_0_0_supply_fall=charge)


def test_rising_energy_below_load_charge_fails(cell):
    with pytest.raises(characterise.CharacteriseError, match="B to X at 0.3 ns and 10 fF: rise_power"):
        hand_views(cell, b_0_0_supply_rise=-10e-15 * 3.3)


@pytest.mark.parametrize("share, passes", [(0.99 + 1e-6, True), (0.99 - 1e-6, False)])
def test_output_just_short_of_upper_rail(cell, share, passes):
    if passes:
        hand_views(cell, c_0_0_high=share * 3.3)
    else:
        with pytest.raises(characterise.CharacteriseError, match="C to X .* not the upper rail"):
            hand_views(cell, c_0_0_high=share * 3.3)


@pytest.mark.parametrize("share, passes", [(0.01 - 1e-6, True), (0.01 + 1e-6, False)])
def test_output_just_short_of_lower_rail(cell, share, passes):
    if passes:
        hand_views(cell, d_0_0_low=share * 3.3)
    else:
        with pytest.raises(characterise.CharacteriseError, match="D to X .* not the lower rail"):
            hand_views(cell, d_0_0_low=share * 3.3)


@pytest.mark.parametrize("share, passes", [(1 - 0.9e-3, True), (1 - 1.1e-3, False)])
def test_transient_that_stopped_early(cell, share, passes):
    stop = characterise.arc_steps(cell, SPEC_POINT)[0].stop * 1e-9
    if passes:
        hand_views(cell, a_0_0_end=share * stop)
    else:
        with pytest.raises(characterise.CharacteriseError, match="A to X .* the transient stopped at"):
            hand_views(cell, a_0_0_end=share * stop)


@pytest.mark.parametrize("changes, message", [
    ({"b_0_0_slew_fall": 0.0}, "B to X at 0.3 ns and 10 fF: fall transition"),
    ({"c_0_0_input_rise": 1e-18}, "C to X at 0.3 ns and 10 fF: input charge"),
    ({"leak_0000": 0.0}, r"leakage at !A&!B&!C&!D: supply current 0 A is not positive"),
    ({"leak_0101": -1e-15}, r"leakage at !A&B&!C&D: supply current"),
])
def test_figure_out_of_bounds_names_the_step(cell, changes, message):
    with pytest.raises(characterise.CharacteriseError, match=f"chox_and4a at tt, {message}"):
        hand_views(cell, **changes)


def test_missing_figure_is_an_error_not_zero(cell):
    figures = dict(hand_figures(cell, CORNERS[0]))
    del figures["d_0_0_supply_fall"]
    with pytest.raises(characterise.CharacteriseError, match="D to X .* d_0_0_supply_fall not measured"):
        characterise.cell_views(cell, CORNERS[0], SPEC_POINT, spice.Figures(figures, "hand figures"), 4)


# PICKS

def test_pin_capacitance_is_the_larger_in_either_order():
    assert characterise.pin_capacitance(4.1, 4.4) == 4.4
    assert characterise.pin_capacitance(4.4, 4.1) == 4.4


@pytest.mark.parametrize("rise, fall", [(4.1, 4.4), (4.4, 4.1)])
def test_liberty_capacitance_is_the_larger(cell, rise, fall):
    vdd = 3.3
    views = hand_views(cell, a_0_0_input_rise=-rise * 1e-15 * vdd, a_0_0_input_fall=fall * 1e-15 * vdd)
    pin = parse_liberty(characterise.liberty_text(CORNERS[0], [views], SPEC_POINT)).find("cell").find("pin", "A")
    assert float(pin.attributes["capacitance"]) == pytest.approx(4.4)
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(rise)
    assert float(pin.attributes["fall_capacitance"]) == pytest.approx(fall)


def test_cell_leakage_is_the_mean_of_the_states(cell):
    views = hand_views(cell)
    expected = (3.3e6 + 1.65e6 + 14 * 3300) / 16
    assert characterise.mean_leakage(views.leakage) == pytest.approx(expected)
    library = parse_liberty(characterise.liberty_text(CORNERS[0], [views], SPEC_POINT))
    assert float(library.find("cell").attributes["cell_leakage_power"]) == pytest.approx(expected, rel=1e-4)


# WRITING

def test_only_whole_corners_are_written(cell, tmp_path):
    views = hand_views(cell)
    written = characterise.write_libraries([cell], CORNERS, {("chox_and4a", "tt"): views}, tmp_path, SPEC_POINT)
    assert written == [tmp_path / CORNERS[0].library]
    assert sorted(path.name for path in tmp_path.iterdir()) == [CORNERS[0].library]


def small_views():
    corner = characterise.LibraryCorner(spice.Corner("tt", "tt", 3.3, 25.0), "chox_buf_tt.lib")
    cell = characterise.Cell("chox_buf", ("A", "X", "VPWR", "VGND"), ("A",), ("X",), {"X": "A"}, {"X": {"A": {}}}, 2.5)
    timing = {"A": {kind: [[0.2]] for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}}
    energy = {"A": {"rise_power": [[30.0]], "fall_power": [[20.0]]}}
    views = characterise.CellViews(cell, corner, timing, energy, {"A": (2.0, 2.1)}, {(0,): 1.0, (1,): 3.0}, 2)
    return corner, cell, views


def test_liberty_thresholds_are_the_measured_shares():
    corner, cell, views = small_views()
    text = characterise.liberty_text(corner, [views], SPEC_POINT)
    thresholds = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w*threshold\w*) : (\S+);", line)
        if match:
            thresholds[match[1]] = float(match[2])
    expected = {}
    for edge in ("rise", "fall"):
        expected[f"input_threshold_pct_{edge}"] = characterise.DELAY_SHARE * 100
        expected[f"output_threshold_pct_{edge}"] = characterise.DELAY_SHARE * 100
        expected[f"slew_lower_threshold_pct_{edge}"] = characterise.SLEW_LOW * 100
        expected[f"slew_upper_threshold_pct_{edge}"] = characterise.SLEW_HIGH * 100
    assert thresholds == pytest.approx(expected)

    # The deck takes delays at the input threshold and slews between the slew thresholds.
    [step] = characterise.arc_steps(cell, SPEC_POINT)
    vdd = corner.corner.vdd
    commands = characterise.step_commands(cell, corner.corner, step)
    for edge in ("rise", "fall"):
        half = thresholds[f"input_threshold_pct_{edge}"] / 100 * vdd
        low = thresholds[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
        high = thresholds[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
        start, end = (low, high) if edge == "rise" else (high, low)
        assert (f"meas tran a_0_0_delay_{edge} trig v(in_a) val={half:g} {edge}=1 "
                f"targ v(out_x) val={half:g} {edge}=1") in commands
        assert (f"meas tran a_0_0_slew_{edge} trig v(out_x) val={start:g} {edge}=1 "
                f"targ v(out_x) val={end:g} {edge}=1") in commands


def test_liberty_text_has_no_path_or_date(cell):
    text = characterise.liberty_text(CORNERS[0], [hand_views(cell)], SPEC_POINT)
    assert str(ROOT) not in text and "/tmp" not in text
    assert re.search(r"\d{4}-\d\d-\d\d|\bdate\b", text) is None
    assert text.startswith("/* Generated by choxstack/characterise.py")


# NETLISTS

@pytest.mark.parametrize("name, message", [
    ("absent", "absent.spice: not found"),
    ("cut_short", "subcircuit chox_and4a has no .ends"),
    ("lost_value", "lost_value.spice:6: line not understood: 'Cw28 VPWR'"),
    ("swapped_ports", "swapped_ports.spice:2: subcircuit is not chox_and4a A B C D X VPWR VGND"),
])
def test_bad_netlist_stops_the_corner(cell, tmp_path, name, message):
    with pytest.raises(characterise.CharacteriseError, match=f"chox_and4a at ss, every arc: .*{re.escape(message)}"):
        characterise.characterise_cell(cell, CORNERS[1], OPTIONS, SPEC_POINT, tmp_path, "case",
                                       CASES / f"{name}.spice", KIT)
    assert not (tmp_path / "case_chox_and4a_ss").exists()


def test_extracted_netlist_passes_the_check(cell):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} missing, run signoff extract signoff/choxstack_3v3.toml chox_and4a")
    characterise.check_netlist(NETLIST, cell.name, cell.ports)


# FAILING RUNS

def log_of_steps(cell, garbled):
    figures = hand_figures(cell, CORNERS[0])
    lines = []
    for step in characterise.arc_steps(cell, SPEC_POINT):
        lines += [characterise.STEP_MARK + step.describe(cell), spice.FIGURES_BEGIN]
        lines += [f"{name} = {'fast' if name == garbled else figures[name]}" for name in characterise.step_figures(step)]
        lines.append(spice.FIGURES_END)
    return "\n".join(lines)


def test_unparsed_figure_line_names_the_arc(cell):
    log = log_of_steps(cell, "b_0_0_slew_rise")
    with pytest.raises(spice.SpiceError) as raised:
        spice.read_figures(log, "deck")
    error = characterise.locate_failure(cell, CORNERS[0], SPEC_POINT, log, raised.value)
    assert str(error).startswith("chox_and4a at tt, B to X at 0.3 ns and 10 fF: b_0_0_slew_rise not measured")


def test_run_that_stopped_before_its_first_step_blames_every_arc(cell):
    error = characterise.locate_failure(cell, CORNERS[1], SPEC_POINT, "ERROR: fatal error in ngspice", "exit 1")
    assert str(error) == "chox_and4a at ss, every arc: exit 1"


def test_run_that_stopped_between_steps_names_the_next(cell):
    log = log_of_steps(cell, None)
    error = characterise.locate_failure(cell, CORNERS[0], SPEC_POINT, log, "exit 1")
    assert str(error) == "chox_and4a at tt, leakage at !A&!B&!C&!D: the run stopped before this step; exit 1"


def test_failed_measure_names_the_arc(cell, tmp_path):
    with pytest.raises(characterise.CharacteriseError,
                       match=r"chox_and4a at tt, A to X at 0.3 ns and 10 fF: a_0_0_delay_rise.* not measured"):
        characterise.characterise_cell(cell, CORNERS[0], OPTIONS, SPEC_POINT, tmp_path, "case",
                                       CASES / "stuck_output.spice", KIT)


def test_run_that_does_not_converge_names_the_arc(cell, tmp_path):
    with pytest.raises(characterise.CharacteriseError,
                       match=r"chox_and4a at ff, C to X at 0.3 ns and 10 fF: .*not measured"):
        characterise.characterise_cell(cell, CORNERS[2], OPTIONS, SPEC_POINT, tmp_path, "case",
                                       CASES / "no_solution_on_c.spice", KIT)
    log = (tmp_path / f"case_chox_and4a_{Path(CORNERS[2].library).stem}" / "deck.log").read_text()
    assert "timestep too small" in log.lower()


def test_failing_corners_write_nothing(tmp_path, monkeypatch, capsys):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(CASES / "stuck_output.spice", extracted / "chox_and4a.spice")
    monkeypatch.setenv("PDK_ROOT", str(KIT))
    monkeypatch.setattr(characterise, "EXTRACTED", extracted)
    monkeypatch.setattr(characterise, "BUILT", tmp_path / "lib")
    monkeypatch.setattr(characterise, "RUNS", tmp_path / "runs")
    assert characterise.main(["--workers", "2"]) == 1
    errors = capsys.readouterr().err
    for corner in ("tt", "ss", "ff"):
        assert f"chox_and4a at {corner}, A to X at 0.03 ns and 1 fF: a_0_0_delay_rise" in errors
    assert list((tmp_path / "lib").iterdir()) == []


# SECOND SIMULATION AT TT

@pytest.fixture(scope="module")
def second_run(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} missing, run signoff extract signoff/choxstack_3v3.toml chox_and4a")
    corner = spice.find_corner("3v3", "tt")
    vdd = corner.vdd
    fall_ns = 1 + WINDOW_NS
    end_ns = fall_ns + WINDOW_NS
    lines = [
        spice.deck_header("chox_and4a at tt, A and D at 0.5 ns and 10 fF, and asleep", corner),
        f'.include "{NETLIST}"',
        f"Vhigh high 0 {vdd:g}",
        f"Vsleep sleep 0 {vdd:g}",
        "Xsleep 0 0 0 0 sleep_x sleep 0 chox_and4a",
    ]
    names = []
    for pin in ("A", "D"):
        inputs = [f"in{pin}" if other == pin else "high" for other in "ABCD"]
        lines += [
            f"Vdd{pin} dd{pin} 0 {vdd:g}",
            f"Vin{pin} in{pin} 0 PULSE(0 {vdd:g} 1n 0.5n 0.5n {WINDOW_NS - 0.5:g}n 100n)",
            f"X{pin} {' '.join(inputs)} x{pin} dd{pin} 0 chox_and4a",
            f"C{pin} x{pin} 0 10f",
        ]
    lines += [
        ".control",
        "op",
        "let sleep = -i(vsleep)",
        spice.echo_figures({"sleep": "sleep"}),
        f"tran 1p {end_ns:g}n 0 0.5p",
    ]
    for pin in ("A", "D"):
        for edge, sense in (("up", "rise"), ("down", "fall")):
            lines += [
                f"meas tran in{pin}_{edge} when v(in{pin})={vdd / 2:g} {sense}=1",
                f"meas tran x{pin}_{edge} when v(x{pin})={vdd / 2:g} {sense}=1",
                f"meas tran x{pin}_{edge}20 when v(x{pin})={0.2 * vdd:g} {sense}=1",
                f"meas tran x{pin}_{edge}80 when v(x{pin})={0.8 * vdd:g} {sense}=1",
            ]
            names += [f"in{pin}_{edge}", f"x{pin}_{edge}", f"x{pin}_{edge}20", f"x{pin}_{edge}80"]
        lines += [
            f"meas tran q{pin}_up integ i(vdd{pin}) from=1n to={fall_ns:g}n",
            f"meas tran q{pin}_down integ i(vdd{pin}) from={fall_ns:g}n to={end_ns:g}n",
            f"meas tran c{pin}_up integ i(vin{pin}) from=1n to={fall_ns:g}n",
            f"meas tran c{pin}_down integ i(vin{pin}) from={fall_ns:g}n to={end_ns:g}n",
        ]
        names += [f"q{pin}_up", f"q{pin}_down", f"c{pin}_up", f"c{pin}_down"]
    lines += [spice.echo_figures({name: name for name in names}), "quit", ".endc", ".end"]
    figures = spice.run(tmp_path_factory.mktemp("second_run"), "\n".join(lines), names + ["sleep"])
    return figures, vdd


@pytest.mark.parametrize("pin", ["A", "D"])
def test_delay_and_transition_against_second_run(libraries, second_run, pin):
    figures, _ = second_run
    _, library, cell = cell_of(libraries, "tt")
    row = index(library, 1).index(0.3)
    column = index(library, 2).index(10.0)
    timing = cell.find("pin", "X").related("timing", pin)
    expected = {
        "cell_rise": figures[f"x{pin}_up"] - figures[f"in{pin}_up"],
        "cell_fall": figures[f"x{pin}_down"] - figures[f"in{pin}_down"],
        "rise_transition": figures[f"x{pin}_up80"] - figures[f"x{pin}_up20"],
        "fall_transition": figures[f"x{pin}_down20"] - figures[f"x{pin}_down80"],
    }
    for kind, seconds in expected.items():
        assert values(timing.find(kind))[row][column] == pytest.approx(seconds * 1e9, rel=0.01), kind


@pytest.mark.parametrize("pin", ["A", "D"])
def test_energy_and_capacitance_against_second_run(libraries, second_run, pin):
    figures, vdd = second_run
    _, library, cell = cell_of(libraries, "tt")
    row = index(library, 1).index(0.3)
    column = index(library, 2).index(10.0)
    power = cell.find("pin", "X").related("internal_power", pin)
    supply_up = -vdd * figures[f"q{pin}_up"] * 1e15
    supply_down = -vdd * figures[f"q{pin}_down"] * 1e15
    assert values(power.find("rise_power"))[row][column] == pytest.approx(supply_up - 10 * vdd ** 2, rel=0.01)
    assert values(power.find("fall_power"))[row][column] == pytest.approx(supply_down, rel=0.01)

    # A's rise and fall charge differ by 1 %, so 0.2 % tells a swapped edge.
    attributes = cell.find("pin", pin).attributes
    assert float(attributes["rise_capacitance"]) == pytest.approx(-figures[f"c{pin}_up"] / vdd * 1e15, rel=0.002)
    assert float(attributes["fall_capacitance"]) == pytest.approx(figures[f"c{pin}_down"] / vdd * 1e15, rel=0.002)


def test_sleep_leakage_against_second_run(libraries, second_run):
    figures, vdd = second_run
    _, _, cell = cell_of(libraries, "tt")
    sleep = next(group for group in cell.every("leakage_power") if group.attributes["when"] == "!A&!B&!C&!D")
    assert float(sleep.attributes["value"]) == pytest.approx(figures["sleep"] * vdd * 1e12, rel=0.01)


# BUILT LIBERTY

@pytest.mark.parametrize("name", [corner.corner.name for corner in CORNERS])
def test_header_states_corner_and_thresholds(libraries, name):
    corner, library, _ = cell_of(libraries, name)
    text = libraries[name][1]
    assert text.startswith("/* Generated by choxstack/characterise.py")
    assert f"Process {corner.process}," in text
    assert "straight ramp" in text
    assert str(ROOT) not in text
    attributes = library.attributes
    assert float(attributes["nom_voltage"]) == corner.vdd
    assert float(attributes["nom_temperature"]) == corner.temp
    conditions = library.find("operating_conditions")
    assert float(conditions.attributes["voltage"]) == corner.vdd
    assert float(conditions.attributes["temperature"]) == corner.temp
    assert attributes["default_operating_conditions"] == conditions.name
    for edge in ("rise", "fall"):
        assert float(attributes[f"input_threshold_pct_{edge}"]) == 50
        assert float(attributes[f"output_threshold_pct_{edge}"]) == 50
        assert float(attributes[f"slew_lower_threshold_pct_{edge}"]) == 20
        assert float(attributes[f"slew_upper_threshold_pct_{edge}"]) == 80
    assert float(attributes["slew_derate_from_library"]) == 1


@pytest.mark.parametrize("name", [corner.corner.name for corner in CORNERS])
def test_cell_pins_arcs_and_leakage(libraries, name, cell):
    _, library, group = cell_of(libraries, name)
    assert 0.3 in index(library, 1) and 10.0 in index(library, 2)
    assert len(index(library, 1)) == len(index(library, 2)) == 5
    assert float(group.attributes["area"]) == pytest.approx(cell.area)
    assert {pg.name: pg.attributes["pg_type"] for pg in group.every("pg_pin")} == {
        "VPWR": "primary_power", "VGND": "primary_ground"}

    output = group.find("pin", "X")
    assert output.attributes["function"] == "(A & B & C & D)"
    assert float(output.attributes["max_capacitance"]) == max(index(library, 2))
    arcs = output.every("timing")
    assert sorted(arc.attributes["related_pin"] for arc in arcs) == ["A", "B", "C", "D"]
    for arc in arcs:
        assert (arc.attributes["timing_sense"], arc.attributes["timing_type"]) == ("positive_unate", "combinational")

    for pin in "ABCD":
        attributes = group.find("pin", pin).attributes
        assert float(attributes["capacitance"]) == max(
            float(attributes["rise_capacitance"]), float(attributes["fall_capacitance"]))

    states = {leak.attributes["when"]: float(leak.attributes["value"]) for leak in group.every("leakage_power")}
    assert len(states) == 16
    assert all(value > 0 for value in states.values())
    assert float(group.attributes["cell_leakage_power"]) == pytest.approx(sum(states.values()) / 16, rel=1e-3)


@pytest.mark.parametrize("name", [corner.corner.name for corner in CORNERS])
def test_falling_energy_is_positive(libraries, name):
    _, _, cell = cell_of(libraries, name)
    for power in cell.find("pin", "X").every("internal_power"):
        assert all(value > 0 for row in values(power.find("fall_power")) for value in row)
        assert all(value > 0 for row in values(power.find("rise_power")) for value in row)


@pytest.mark.parametrize("name", [corner.corner.name for corner in CORNERS])
@pytest.mark.parametrize("pin", ["A", "B", "C", "D"])
def test_falling_energy_below_rising_supply_energy(libraries, name, pin):
    corner, library, cell = cell_of(libraries, name)
    row = index(library, 1).index(0.3)
    column = index(library, 2).index(10.0)
    power = cell.find("pin", "X").related("internal_power", pin)
    fall = values(power.find("fall_power"))[row][column]
    rise_supply = values(power.find("rise_power"))[row][column] + 10 * corner.vdd ** 2
    assert 0 < fall < rise_supply


# TILE: FUNCTION AND ARCS

@pytest.fixture(scope="module")
def tile():
    return characterise.read_cell(TILE_CONFIG, TILE)


def high(arc):
    return [pin for pin, level in arc.side.items() if level]


def test_tile_ports_outputs_and_functions(tile):
    assert tile.inputs == TILE_INPUTS
    assert tile.outputs == ("X0", "X1", "X2", "X3")
    assert tile.ports[-2:] == ("VPWR", "VGND")
    assert tile.functions == {f"X{i}": f"(A{i} & B{i} & C{i} & EN)" for i in range(4)}
    assert tile.area == pytest.approx(24.0 * 5.6)


def test_tile_arcs_and_side_states_by_hand(tile):
    assert list(tile.arcs) == [name for i in range(4) for name in (f"A{i}_X{i}", f"B{i}_X{i}", f"C{i}_X{i}", f"EN_X{i}")]

    enable = tile.arcs["EN_X2"]
    assert (enable.pin, enable.output) == ("EN", "X2")
    assert sorted(enable.side) == sorted(set(TILE_INPUTS) - {"EN"})
    assert high(enable) == ["A2", "B2", "C2"]
    assert enable.quiet == (("X0", 0), ("X1", 0), ("X3", 0))

    data = tile.arcs["B1_X1"]
    assert (data.pin, data.output) == ("B1", "X1")
    assert high(data) == ["A1", "C1", "EN"]
    assert data.quiet == (("X0", 0), ("X2", 0), ("X3", 0))

    assert [arc.output for arc in tile.pin_arcs("EN")] == ["X0", "X1", "X2", "X3"]
    assert [arc.name for arc in tile.pin_arcs("A3")] == ["A3_X3"]
    assert characterise.shared_inputs(tile) == ["EN"]


def test_tile_deck_drives_the_side_state(tile):
    corner = CORNERS[0].corner
    step = next(step for step in characterise.arc_steps(tile, SPEC_POINT) if step.arc == "EN_X2")
    commands = characterise.step_commands(tile, corner, step)
    steady = {}
    for line in commands:
        match = re.fullmatch(r"alter @v(\w+)\[pwl\] = \[ 0 (\S+) 1 \S+ \]", line)
        if match:
            steady[match[1]] = float(match[2])
    assert steady == {pin.lower(): 3.3 if pin in ("A2", "B2", "C2") else 0.0 for pin in TILE_INPUTS if pin != "EN"}
    assert any(line.startswith("alter @ven[pwl] = [ 0 0 1e-09 0 1.5e-09 3.3 ") for line in commands)
    assert "meas tran en_x2_0_0_delay_rise trig v(in_en) val=1.65 rise=1 targ v(out_x2) val=1.65 rise=1" in commands
    for output in ("x0", "x1", "x3"):
        assert f"meas tran en_x2_0_0_quiet_{output} max v(out_{output})" in commands
        assert f"meas tran en_x2_0_0_quiet_{output}_fall find v(out_{output}) at=3.5e-09" in commands
        assert f"let en_x2_0_0_quiet_{output}_end = v(out_{output})[length(time) - 1]" in commands
    assert [line for line in commands if line.startswith("alter cload")] == [
        f"alter cload_x{i} = 1e-14" for i in range(4)]

    deck = characterise.cell_deck(tile, corner, TILE_NETLIST, SPEC_POINT, OPTIONS, KIT)
    ports = " ".join(f"in_{pin.lower()}" for pin in TILE_INPUTS)
    assert f"Xcell {ports} out_x0 out_x1 out_x2 out_x3 vpwr 0 {TILE}" in deck.splitlines()


def test_tile_takes_its_own_grid(tile, cell):
    grid = characterise.cell_grid(tile)
    assert grid == characterise.TILE_GRID
    assert (len(grid.transitions), len(grid.loads)) == (3, 3)
    assert (grid.transitions[0], grid.transitions[-1]) == (characterise.GRID.transitions[0], characterise.GRID.transitions[-1])
    assert (grid.loads[0], grid.loads[-1]) == (characterise.GRID.loads[0], characterise.GRID.loads[-1])
    assert len(characterise.arc_steps(tile, grid)) == 7 * 9
    assert len(characterise.steps_of(tile, grid)) == 7 * 9 + 2
    assert characterise.cell_grid(cell) == characterise.GRID
    assert len(characterise.arc_steps(cell, characterise.cell_grid(cell))) == 4 * 25


def tile_state(*high_pins):
    return "&".join(pin if pin in high_pins else f"!{pin}" for pin in TILE_INPUTS)


def test_tile_leakage_states_by_hand(tile):
    states = [characterise.state_when(tile, levels) for levels in characterise.leakage_states(tile)]
    assert states == [
        tile_state(),
        tile_state(*TILE_INPUTS),
        *(tile_state(f"A{i}", f"B{i}", f"C{i}", "EN") for i in range(4)),
        tile_state(*TILE_INPUTS[:-1]),
    ]


def read_case(tmp_path, assigns, unused=()):
    names = re.findall(r"\w+", " ".join(assigns))
    outputs = [assign.split("=")[0].strip() for assign in assigns]
    inputs = [name for name in dict.fromkeys(names) if name not in outputs] + list(unused)
    ports = [f"    input {pin}" for pin in inputs] + [f"    output {pin}" for pin in outputs]
    (tmp_path / "chox_case.v").write_text("\n".join([
        "module chox_case (",
        ",\n".join(ports),
        "`ifdef USE_POWER_PINS",
        "  , inout VPWR",
        "  , inout VGND",
        "`endif",
        ");",
        *(f"    assign {assign};" for assign in assigns),
        "endmodule",
    ]) + "\n")
    (tmp_path / "chox_case.lef").write_text("MACRO chox_case\n  SIZE 1.000 BY 1.000 ;\nEND chox_case\n")
    config = tmp_path / "case.toml"
    config.write_text("\n".join([
        '[library]',
        'cells = ["chox_case"]',
        f'verilog = "{tmp_path}/{{cell}}.v"',
        f'lef = ["{tmp_path}/{{cell}}.lef"]',
    ]) + "\n")
    return characterise.read_cell(config, "chox_case")


@pytest.mark.parametrize("assigns, count", [
    (["X0 = A0 & EN", "X1 = A1 & B1 & EN"], 16),
    (["X0 = A0 & B0 & EN", "X1 = A1 & B1 & EN"], 5),
])
def test_every_leakage_state_up_to_four_inputs(tmp_path, assigns, count):
    case = read_case(tmp_path, assigns)
    assert len(characterise.leakage_states(case)) == count
    if count < 2 ** len(case.inputs):
        assert [characterise.state_when(case, levels) for levels in characterise.leakage_states(case)] == [
            "!A0&!B0&!EN&!A1&!B1", "A0&B0&EN&A1&B1", "A0&B0&EN&!A1&!B1", "!A0&!B0&EN&A1&B1", "A0&B0&!EN&A1&B1"]


def test_arc_that_switches_another_output_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="chox_case: EN to X0 also switches X1"):
        read_case(tmp_path, ["X0 = A & EN", "X1 = B | EN"])


@pytest.mark.xfail(strict=True, reason="X1 = A & E & ~E is constant, so the check of X1's side states stops "
                                        "at A before the unused input is looked for")
def test_input_that_reaches_no_output_fails(tmp_path):
    verilog = tmp_path / "chox_case.v"
    with pytest.raises(characterise.CharacteriseError, match="no output of chox_case depends on E"):
        read_case(tmp_path, ["X0 = A & B", "X1 = A & E & ~E"])
    assert verilog.is_file()


def test_input_named_by_no_function_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no output of chox_case depends on E"):
        read_case(tmp_path, ["X0 = A & B", "X1 = A & C"], unused=["E"])


# TILE: FIGURES BY HAND

def views_by_hand(cell, grid=SPEC_POINT, **changes):
    return characterise.cell_views(cell, CORNERS[0], grid, figures_by_hand(cell, grid, **changes),
                                   len(characterise.steps_of(cell, grid)))


LEAK_FJ = 3.3 * 1e-9 * WINDOW_NS * 1e-9 * 1e15  # 1 nA at 3.3 V over one edge's window
LOAD_FJ = 10 * 3.3 ** 2


def test_tile_energy_by_hand(tile):
    views = views_by_hand(tile, en_x0_0_0_supply_rise=-20e-15, b0_x0_0_0_supply_fall=-100e-15)
    assert views.energy["EN_X0"]["rise_power"] == [[pytest.approx(3.3 * 20 - LEAK_FJ - LOAD_FJ)]]
    assert views.energy["EN_X0"]["fall_power"] == [[pytest.approx(3.3 * 50 - LEAK_FJ)]]

    # Four slices rise in one transient, charge four loads and share its energy.
    assert views.energy["A3_X3"]["rise_power"] == [[pytest.approx(3.3 * 60 - LEAK_FJ / 4 - LOAD_FJ)]]
    assert views.energy["A0_X0"] == views.energy["A3_X3"]
    for number in range(4):
        assert views.energy[f"B{number}_X{number}"]["fall_power"] == [[pytest.approx((3.3 * 100 - LEAK_FJ) / 4)]]
    assert views.transients == 9


# Rise power of -42.9 fJ, so the fall must bring more than 42.9 fJ
@pytest.mark.parametrize("margin, passes", [(1e-6, True), (-1e-6, False)])
def test_enable_energy_needs_a_positive_sum(tile, margin, passes):
    fall = -(3.3 * 20 - LEAK_FJ - LOAD_FJ) + margin
    charge = -(fall + LEAK_FJ) / 3.3 * 1e-15
    changes = {"en_x1_0_0_supply_rise": -20e-15, "en_x1_0_0_supply_fall": charge}
    if passes:
        assert views_by_hand(tile, **changes).energy["EN_X1"]["fall_power"][0][0] == pytest.approx(fall)
    else:
        with pytest.raises(characterise.CharacteriseError,
                           match="EN to X1 at 0.3 ns and 10 fF: rise_power plus fall_power of .* is not positive"):
            views_by_hand(tile, **changes)


# Four loads of 10 fF take 435.6 fJ, so a rise that draws 132 fC at 3.3 V just fails.
@pytest.mark.parametrize("charge, passes", [(132.1e-15, True), (131.9e-15, False)])
def test_negative_rise_energy_of_an_unshared_input_fails(tile, charge, passes):
    charge += LEAK_FJ * 1e-15 / 3.3
    if passes:
        assert views_by_hand(tile, a0_x0_0_0_supply_rise=-charge).energy["A2_X2"]["rise_power"][0][0] > 0
    else:
        with pytest.raises(characterise.CharacteriseError,
                           match="chox_and4a_tile4 at tt, A0 to X0, A1 to X1, A2 to X2 and A3 to X3 at 0.3 ns and "
                                 "10 fF: rise_power of .* is not positive"):
            views_by_hand(tile, a0_x0_0_0_supply_rise=-charge)


def enable_charges(**farads):
    names = {"open": "en_others_1", "closed": "en_others_0", "first": "en_x0_0_0", "last": "en_x3_0_0"}
    changes = {}
    for state, (rise, fall) in farads.items():
        changes[f"{names[state]}_input_rise"] = -rise * 1e-15 * 3.3
        changes[f"{names[state]}_input_fall"] = fall * 1e-15 * 3.3
    return changes


@pytest.mark.parametrize("first, last", [(6.0, 6.5), (6.5, 6.0)])
def test_enable_capacitance_is_the_largest_over_its_arcs(tile, first, last):
    views = views_by_hand(tile, **enable_charges(first=(first, last), last=(last, first), open=(5.0, 5.0)))
    assert views.capacitance["EN"] == (pytest.approx(6.5), pytest.approx(6.5))
    assert views.capacitance_range["EN"] == ((pytest.approx(3.0), pytest.approx(6.5)),
                                              (pytest.approx(2.9), pytest.approx(6.5)))
    assert views.capacitance["A0"] == (pytest.approx(4.4), pytest.approx(4.3))
    assert list(views.capacitance_range) == ["EN"]


# Every slice open against one slice open, and every input low against one
# slice open, each in both orders
@pytest.mark.parametrize("charges, largest, least", [
    ({"open": (20.1, 20.2), "first": (15.8, 15.7)}, (20.1, 20.2), (3.0, 2.9)),
    ({"open": (15.7, 15.8), "first": (20.2, 20.1)}, (20.2, 20.1), (3.0, 2.9)),
    ({"closed": (14.0, 14.3), "first": (4.4, 4.5), "open": (20.1, 20.2)}, (20.1, 20.2), (4.4, 4.3)),
    ({"closed": (4.0, 4.2), "first": (14.0, 14.3), "open": (20.1, 20.2)}, (20.1, 20.2), (4.0, 4.2)),
])
def test_enable_capacitance_picks_the_largest_and_least_state(tile, charges, largest, least):
    views = views_by_hand(tile, **enable_charges(**charges))
    assert views.capacitance["EN"] == pytest.approx(largest)
    rise, fall = views.capacitance_range["EN"]
    assert (rise[0], fall[0]) == pytest.approx(least)
    assert (rise[1], fall[1]) == pytest.approx(largest)


def test_enable_charge_steps_by_hand(tile):
    steps = characterise.charge_steps(tile)
    assert [(step.pin, step.level, step.transition, step.load) for step in steps] == [
        ("EN", 0, 0.3, 10.0), ("EN", 1, 0.3, 10.0)]
    assert [step.describe(tile) for step in steps] == [
        "EN with every other input low at 0.3 ns and 10 fF", "EN with every other input high at 0.3 ns and 10 fF"]
    assert steps[0].outputs(tile) == [(f"X{number}", 0, 0) for number in range(4)]
    assert steps[1].outputs(tile) == [(f"X{number}", 0, 1) for number in range(4)]

    commands = characterise.charge_commands(tile, CORNERS[0].corner, steps[1])
    steady = {line.split("[pwl]")[0][len("alter @v"):] for line in commands if line.endswith("[ 0 3.3 1 3.3 ]")}
    assert steady == {pin.lower() for pin in TILE_INPUTS if pin != "EN"}
    assert any(line.startswith("alter @ven[pwl] = [ 0 0 1e-09 0 1.5e-09 3.3 ") for line in commands)
    assert "meas tran en_others_1_input_rise integ i(ven) from=1e-09 to=3.5e-09" in commands
    assert "meas tran en_others_1_x2_high find v(out_x2) at=3.5e-09" in commands
    assert characterise.charge_steps(characterise.read_cell(CONFIG, "chox_and4a")) == []


@pytest.mark.parametrize("changes, message", [
    ({"en_others_1_x1_high": 0.98 * 3.3}, "EN with every other input high at 0.3 ns and 10 fF: X1 stood at 3.234 V "
                                          "when the input fell, off the upper rail"),
    ({"en_others_0_x3_low": 0.02 * 3.3}, "EN with every other input low at 0.3 ns and 10 fF: X3 stood at 0.066 V "
                                         "at the end, off the lower rail"),
    ({"en_others_1_input_fall": -1e-18}, "EN with every other input high at 0.3 ns and 10 fF: input charge"),
    ({"en_others_0_end": 2e-9}, "EN with every other input low at 0.3 ns and 10 fF: the transient stopped at 2 ns"),
])
def test_enable_charge_step_out_of_bounds_names_the_state(tile, changes, message):
    with pytest.raises(characterise.CharacteriseError, match=f"chox_and4a_tile4 at tt, {re.escape(message)}"):
        views_by_hand(tile, **changes)


def test_settling_grows_with_the_load():
    assert characterise.settle_ns(1.0) == pytest.approx(1.1)
    assert characterise.settle_ns(50.0) == pytest.approx(6.0)
    # 2 ns from 20 % to 80 % is a 3.333 ns ramp, and each is followed by 6 ns at 50 fF
    step = characterise.Step("A", 4, 4, 2.0, 50.0)
    assert step.fall_start == pytest.approx(1 + 10 / 3 + 6)
    assert step.stop == pytest.approx(1 + 20 / 3 + 12)


@pytest.mark.parametrize("share, passes", [(0.1 - 1e-6, True), (0.1 + 1e-6, False)])
def test_quiet_output_glitch_just_past_its_limit(tile, share, passes):
    if passes:
        views_by_hand(tile, en_x0_0_0_quiet_x1=share * 3.3)
    else:
        with pytest.raises(characterise.CharacteriseError,
                           match="EN to X0 at 0.3 ns and 10 fF: X1 rose to .* beyond the glitch it may show"):
            views_by_hand(tile, en_x0_0_0_quiet_x1=share * 3.3)


@pytest.mark.parametrize("moment, when", [("fall", "when the input fell"), ("end", "at the end")])
@pytest.mark.parametrize("share, passes", [(0.01 - 1e-6, True), (0.01 + 1e-6, False)])
def test_quiet_output_just_off_its_rail_after_an_edge(tile, moment, when, share, passes):
    changes = {f"en_x0_0_0_quiet_x1_{moment}": share * 3.3}
    if passes:
        views_by_hand(tile, **changes)
    else:
        with pytest.raises(characterise.CharacteriseError,
                           match=f"EN to X0 at 0.3 ns and 10 fF: X1 stood at .* {when}, off the lower rail"):
            views_by_hand(tile, **changes)


@pytest.mark.parametrize("peak, fall, problem", [
    (0.9 * 3.3 + 1e-6, 3.3, None),
    (0.9 * 3.3 - 1e-6, 3.3, "X1 fell to .* beyond the glitch"),
    (3.0, 0.99 * 3.3 + 1e-6, None),
    (3.0, 0.99 * 3.3 - 1e-6, "X1 stood at .* when the input fell, off the upper rail"),
])
def test_quiet_output_held_high(peak, fall, problem):
    step = characterise.Step("A_X0", 0, 0, 0.3, 10.0, (("X1", 1),))
    figures = {f"{step.key}_{name}": value for name, value in {
        "delay_rise": 3e-10, "delay_fall": 5e-10, "slew_rise": 1.5e-10, "slew_fall": 1.6e-10,
        "supply_rise": -60e-15, "supply_fall": -50e-15, "input_rise": -1e-15, "input_fall": 1e-15,
        "high": 3.3, "end": step.stop * 1e-9, "low": 0.0,
        "quiet_x1": peak, "quiet_x1_fall": fall, "quiet_x1_end": 3.3}.items()}
    found = characterise.step_problem(figures, step, 3.3)
    if problem is None:
        assert found is None
    else:
        assert re.match(problem, found)


@pytest.mark.parametrize("figure, step", [
    ("en_x2_0_0_input_fall", "EN to X2 at 0.3 ns and 10 fF"),
    ("a3_x3_0_0_delay_rise", "A0 to X0, A1 to X1, A2 to X2 and A3 to X3 at 0.3 ns and 10 fF"),
    ("en_others_1_input_rise", "EN with every other input high at 0.3 ns and 10 fF"),
])
def test_missing_tile_figure_names_the_step(tile, figure, step):
    figures = dict(figures_by_hand(tile, SPEC_POINT))
    del figures[figure]
    with pytest.raises(characterise.CharacteriseError,
                       match=re.escape(f"chox_and4a_tile4 at tt, {step}: {figure} not measured")):
        characterise.cell_views(tile, CORNERS[0], SPEC_POINT, spice.Figures(figures, "hand figures"), 9)


def test_missing_leakage_before_an_edge_fails(tile):
    levels = characterise.arc_state(tile, tile.arcs["EN_X2"], 0)
    assert levels not in characterise.leakage_states(tile)
    figures = dict(figures_by_hand(tile, SPEC_POINT))
    del figures[characterise.state_key(levels)]
    with pytest.raises(characterise.CharacteriseError,
                       match=re.escape(f"leakage at {tile_state('A2', 'B2', 'C2')}: leak_0000001110000 not measured")):
        characterise.cell_views(tile, CORNERS[0], SPEC_POINT, spice.Figures(figures, "hand figures"), 16)


def test_garbled_tile_figure_names_the_arc(tile):
    figures = figures_by_hand(tile, SPEC_POINT)
    lines = []
    for step in characterise.arc_steps(tile, SPEC_POINT):
        lines += [characterise.STEP_MARK + step.describe(tile), spice.FIGURES_BEGIN]
        lines += [f"{name} = {'1.2.3' if name == 'c3_x3_0_0_slew_fall' else figures[name]}"
                  for name in characterise.step_figures(step)]
        lines.append(spice.FIGURES_END)
    log = "\n".join(lines)
    with pytest.raises(spice.SpiceError) as raised:
        spice.read_figures(log, "deck")
    error = characterise.locate_failure(tile, CORNERS[0], SPEC_POINT, log, raised.value)
    assert str(error).startswith("chox_and4a_tile4 at tt, C0 to X0, C1 to X1, C2 to X2 and C3 to X3 at 0.3 ns and "
                                 "10 fF: c3_x3_0_0_slew_fall not measured")


# TILE: LIBERTY BY HAND

def output_pins(group):
    return [pin for pin in group.every("pin") if pin.attributes["direction"] == "output"]


def test_tile_liberty_by_hand(cell, tile):
    text = characterise.liberty_text(CORNERS[0], [hand_views(cell), views_by_hand(tile, TWO_POINTS)])
    library = parse_liberty(text)
    assert sorted(group.name for group in library.every("lu_table_template")) == ["delay_1x1", "delay_2x1"]
    assert sorted(group.name for group in library.every("power_lut_template")) == ["energy_1x1", "energy_2x1"]
    assert index(library, 1) == [0.3]
    assert index(library, 1, TILE) == [0.03, 0.3]

    group = library.find("cell", TILE)
    assert float(group.attributes["area"]) == pytest.approx(134.4)
    assert [pin.name for pin in group.every("pin")] == list(TILE_INPUTS) + ["X0", "X1", "X2", "X3"]
    for number, pin in enumerate(output_pins(group)):
        assert pin.attributes["function"] == f"(A{number} & B{number} & C{number} & EN)"
        related = [f"A{number}", f"B{number}", f"C{number}", "EN"]
        assert [arc.attributes["related_pin"] for arc in pin.every("timing")] == related
        assert [arc.attributes["related_pin"] for arc in pin.every("internal_power")] == related
        for arc in pin.every("timing"):
            assert arc.find("cell_rise").name == "delay_2x1"
            assert values(arc.find("cell_rise")) == [[pytest.approx(0.3)], [pytest.approx(0.3)]]

    states = {leak.attributes["when"]: float(leak.attributes["value"]) for leak in group.every("leakage_power")}
    assert list(states) == [characterise.state_when(tile, levels) for levels in characterise.leakage_states(tile)]
    assert float(group.attributes["cell_leakage_power"]) == pytest.approx(3300)

    header = " ".join(text[:text.index("library (")].replace("/*", " ").replace("*/", " ").split())
    assert ("chox_and4a takes the 1 by 1 grid of delay_1x1 and energy_1x1. chox_and4a_tile4 takes the 2 by 1 "
            "grid of delay_2x1 and energy_2x1.") in header
    assert "EN to X0 is taken with only A0, B0 and C0 high" in header
    assert "one output switches and internal_power charges one load" in header
    assert ("The arcs from A0, A1, A2 and A3, from B0, B1, B2 and B3 and from C0, C1, C2 and C3 are taken in one "
            "transient for each set") in header
    assert "internal_power gives it 1/4 of the transient's energy" in header
    assert ("Its pin charge is also taken with every other input low, when no output switches, and with every other "
            "input high, when every output switches. The capacitance of EN is its largest charge over these states "
            "and its arcs' states") in header

    # EN's figures by hand: 8.0 and 8.1 fF every slice open, 3.0 and 2.9 fF every input low
    enable = group.find("pin", "EN").attributes
    assert (enable["capacitance"], enable["rise_capacitance"], enable["fall_capacitance"]) == ("8.1", "8", "8.1")
    assert enable["rise_capacitance_range"] == [["3", "8"]]
    assert enable["fall_capacitance_range"] == [["2.9", "8.1"]]
    assert "rise_capacitance_range" not in group.find("pin", "A0").attributes
    assert ("Of the 8192 input states of chox_and4a_tile4, leakage_power lists 7 and cell_leakage_power is their "
            "mean. They are every input low, every input high, each output's own inputs high with the rest low, "
            "and EN low with every other input high.") in header


def test_two_grids_of_one_size_fail(cell, tile):
    other = characterise.Grid((0.3, 2.0), (10.0,))
    with pytest.raises(characterise.CharacteriseError, match="chox_tt_025C_3v30.lib: two grids of 2x1 points"):
        characterise.liberty_text(CORNERS[0], [views_by_hand(cell, other), views_by_hand(tile, TWO_POINTS)])


# TILE: STAND-IN NETLIST

SLICE_NETS = {"A": "A{i}", "B": "B{i}", "C": "C{i}", "D": "EN", "X": "X{i}", "VPWR": "VPWR", "VGND": "VGND"}
TILE_BUS = (("EN", "VGND", "9e-16"), ("EN", "VPWR", "6e-16"))  # 1.5 fF of met3 over 24 um


def tile_stand_in(slice_text):
    body = re.search(r"^\.subckt chox_and4a A B C D X VPWR VGND\n(.*?)^\.ends", slice_text, re.M | re.S)[1]
    devices = []
    capacitors = []
    for number in range(4):
        def net(name):
            return SLICE_NETS[name].format(i=number) if name in SLICE_NETS else f"xs{number}_{name}"
        for line in body.splitlines():
            fields = line.split()
            if fields[0].startswith("X"):
                devices.append([*map(net, fields[1:5]), *fields[5:]])
            elif fields[0].startswith("C"):
                capacitors.append([*map(net, fields[1:3]), *fields[3:]])
            else:
                raise ValueError(f"line not understood: {line}")
    capacitors += [list(bus) for bus in TILE_BUS]
    lines = [
        "* chox_and4a_tile4 stand-in: four copies of build/extracted/chox_and4a.spice with EN on every D,",
        "* and 1.5 fF of met3 EN bus to the rails",
        f".subckt {TILE} {' '.join(TILE_INPUTS)} X0 X1 X2 X3 VPWR VGND",
        *(f"X{number} {' '.join(fields)}" for number, fields in enumerate(devices)),
        *(f"Cw{number} {' '.join(fields)}" for number, fields in enumerate(capacitors)),
        f".ends {TILE}",
    ]
    return "\n".join(lines) + "\n"


def wiring(netlist, net, other=None):
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C") and net in fields[1:3]:
            if other is None or other in fields[1:3]:
                total += float(fields[3]) * 1e15
    return total


def test_tile_stand_in_is_four_extracted_slices(tile):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} missing, run signoff extract signoff/choxstack_3v3.toml chox_and4a")
    assert TILE_NETLIST.read_text() == tile_stand_in(NETLIST.read_text()), (
        f"{TILE_NETLIST} is stale: write tile_stand_in() of {NETLIST} to it")
    characterise.check_netlist(TILE_NETLIST, TILE, tile.ports)
    assert wiring(TILE_NETLIST, "EN") - 4 * wiring(NETLIST, "D") == pytest.approx(1.5)


# TILE: RUNS AT TT

def idle_slice_run(runs):
    corner = CORNERS[0].corner
    vdd = corner.vdd
    fall_ns = 1 + WINDOW_NS
    end_ns = fall_ns + WINDOW_NS
    names = ["supply_up", "supply_down", "input_up", "input_down"]
    lines = [
        spice.deck_header("chox_and4a at tt, D at 0.5 ns and 10 fF with A, B and C low", corner),
        f'.include "{NETLIST}"',
        f"Vdd dd 0 {vdd:g}",
        f"Vin in 0 PULSE(0 {vdd:g} 1n 0.5n 0.5n {WINDOW_NS - 0.5:g}n 100n)",
        "Xidle 0 0 0 in x dd 0 chox_and4a",
        "Cx x 0 10f",
        ".control",
        f"tran 1p {end_ns:g}n 0 0.5p",
        f"meas tran supply_up integ i(vdd) from=1n to={fall_ns:g}n",
        f"meas tran supply_down integ i(vdd) from={fall_ns:g}n to={end_ns:g}n",
        f"meas tran input_up integ i(vin) from=1n to={fall_ns:g}n",
        f"meas tran input_down integ i(vin) from={fall_ns:g}n to={end_ns:g}n",
        spice.echo_figures({name: name for name in names}),
        "quit", ".endc", ".end",
    ]
    figures = spice.run(runs / "idle_slice", "\n".join(lines), names)
    return {
        "rise_capacitance": -figures["input_up"] / vdd * 1e15,
        "fall_capacitance": figures["input_down"] / vdd * 1e15,
        "rise_energy": -vdd * figures["supply_up"] * 1e15,
        "fall_energy": -vdd * figures["supply_down"] * 1e15,
    }


@pytest.fixture(scope="module")
def tile_run(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} missing, run signoff extract signoff/choxstack_3v3.toml chox_and4a")
    tile = characterise.read_cell(TILE_CONFIG, TILE)
    cell = characterise.read_cell(TILE_CONFIG, "chox_and4a")
    runs = tmp_path_factory.mktemp("tile_run")
    with ThreadPoolExecutor(max_workers=3) as pool:
        tile_views = pool.submit(characterise.characterise_cell, tile, CORNERS[0], OPTIONS, SPEC_POINT, runs, "tile",
                                 TILE_NETLIST)
        slice_views = pool.submit(characterise.characterise_cell, cell, CORNERS[0], OPTIONS, SPEC_POINT, runs, "tile",
                                  NETLIST)
        idle = pool.submit(idle_slice_run, runs)
    return tile_views.result(), slice_views.result(), idle.result()


@pytest.mark.parametrize("arc, pin", [("A0_X0", "A"), ("B1_X1", "B"), ("C2_X2", "C"), ("EN_X3", "D")])
def test_tile_delays_are_the_slice_delays(tile_run, arc, pin):
    tile_views, slice_views, _ = tile_run
    for kind, rows in slice_views.timing[pin].items():
        assert tile_views.timing[arc][kind] == [[pytest.approx(rows[0][0], rel=0.01)]], kind


def test_enable_energy_is_one_slice_switching(tile_run):
    tile_views, slice_views, idle = tile_run
    vdd = CORNERS[0].corner.vdd
    slice_rise = slice_views.energy["D"]["rise_power"][0][0]
    slice_fall = slice_views.energy["D"]["fall_power"][0][0]
    rise = tile_views.energy["EN_X0"]["rise_power"][0][0]
    fall = tile_views.energy["EN_X0"]["fall_power"][0][0]

    # The three other slices' D pins switch with A, B and C low, and the bus's
    # coupling to VPWR returns its charge to the supply on the rise.
    coupled = (wiring(TILE_NETLIST, "EN", "VPWR") - 4 * wiring(NETLIST, "D", "VPWR")) * vdd ** 2
    cycle = slice_rise + slice_fall
    assert rise == pytest.approx(slice_rise + 3 * idle["rise_energy"] - coupled, abs=0.01 * cycle)
    assert fall == pytest.approx(slice_fall + 3 * idle["fall_energy"] + coupled, abs=0.01 * cycle)

    # Four slices switching would come near four cycles; the idle slices add about 8 %.
    assert rise + fall == pytest.approx(cycle, rel=0.15)


def test_enable_capacitance_is_four_d_pins_and_the_bus(tile_run):
    tile_views, slice_views, idle = tile_run
    bus = wiring(TILE_NETLIST, "EN") - 4 * wiring(NETLIST, "D")
    slice_rise, slice_fall = slice_views.capacitance["D"]

    # Every slice open: four D pins with A, B and C high
    rise, fall = tile_views.capacitance["EN"]
    assert rise == pytest.approx(4 * slice_rise + bus, rel=0.01)
    assert fall == pytest.approx(4 * slice_fall + bus, rel=0.01)

    # Every input low: four D pins whose stacks are off
    (least_rise, largest_rise), (least_fall, largest_fall) = tile_views.capacitance_range["EN"]
    assert (largest_rise, largest_fall) == (rise, fall)
    assert least_rise == pytest.approx(4 * idle["rise_capacitance"] + bus, rel=0.01)
    assert least_fall == pytest.approx(4 * idle["fall_capacitance"] + bus, rel=0.01)

    # A D pin whose stack is off carries a third less, so the range is wide.
    assert least_rise < 0.8 * rise


def test_data_energy_is_one_slice_switching(tile_run):
    tile_views, slice_views, _ = tile_run
    for number, pin in enumerate("ABC"):
        arc = f"{pin}{number}_X{number}"
        for kind, rows in slice_views.energy[pin].items():
            assert tile_views.energy[arc][kind] == [[pytest.approx(rows[0][0], rel=0.01)]], (arc, kind)


def test_tile_leakage_is_the_sum_of_its_slices(tile, tile_run):
    tile_views, slice_views, _ = tile_run
    assert list(tile_views.leakage) == characterise.leakage_states(tile)
    for levels, value in tile_views.leakage.items():
        own = [levels[3 * number:3 * number + 3] + levels[-1:] for number in range(4)]
        expected = sum(slice_views.leakage[state] for state in own)
        assert value == pytest.approx(expected, rel=0.02), characterise.state_when(tile, levels)


def test_tile_liberty_from_the_runs(tile, tile_run):
    tile_views, slice_views, _ = tile_run
    library = parse_liberty(characterise.liberty_text(CORNERS[0], [slice_views, tile_views]))
    group = library.find("cell", TILE)
    enable = group.find("pin", "EN").attributes
    assert float(enable["capacitance"]) == pytest.approx(max(tile_views.capacitance["EN"]), rel=1e-4)
    for edge, (least, largest) in zip(("rise", "fall"), tile_views.capacitance_range["EN"]):
        assert [float(value) for value in enable[f"{edge}_capacitance_range"][0]] == [
            pytest.approx(least, rel=1e-4), pytest.approx(largest, rel=1e-4)]
    for pin in output_pins(group):
        power = pin.related("internal_power", "EN")
        assert values(power.find("rise_power"))[0][0] + values(power.find("fall_power"))[0][0] > 0
    states = [float(leak.attributes["value"]) for leak in group.every("leakage_power")]
    assert len(states) == 7
    assert float(group.attributes["cell_leakage_power"]) == pytest.approx(sum(states) / 7, rel=1e-3)


# TILE: BUILT LIBERTY

BUILT_LIBRARIES = [corner.library for config in (CONFIG, ROOT / "signoff" / "choxstack_5v0.toml")
                   for corner in characterise.read_corners(config)]


@pytest.mark.parametrize("name", BUILT_LIBRARIES)
def test_built_liberty_holds_the_tile(name):
    library = parse_liberty((ROOT / "build" / "lib" / name).read_text())
    group = library.find("cell", TILE)
    assert [pin.name for pin in output_pins(group)] == ["X0", "X1", "X2", "X3"]
    assert len(group.every("leakage_power")) == 7
    assert len(index(library, 1)) == len(index(library, 2)) == 5
    assert len(index(library, 1, TILE)) == len(index(library, 2, TILE)) == 3
    for pin in output_pins(group):
        assert len(pin.every("timing")) == len(pin.every("internal_power")) == 4
    enable = group.find("pin", "EN").attributes
    for edge in ("rise", "fall"):
        least, largest = (float(value) for value in enable[f"{edge}_capacitance_range"][0])
        assert least < largest == float(enable[f"{edge}_capacitance"])


# Every slice open, EN drives four D pins with A, B and C high and the met3 bus.
@pytest.mark.parametrize("name", BUILT_LIBRARIES)
def test_built_enable_capacitance_is_four_open_d_pins_and_the_bus(name):
    extracted = ROOT / "build" / "extracted"
    library = parse_liberty((ROOT / "build" / "lib" / name).read_text())
    bus = wiring(extracted / f"{TILE}.spice", "EN") - 4 * wiring(extracted / "chox_and4a.spice", "D")
    assert 1.0 < bus < 5.0
    slice_pin = library.find("cell", "chox_and4a").find("pin", "D").attributes
    enable = library.find("cell", TILE).find("pin", "EN").attributes
    for edge in ("rise", "fall"):
        expected = 4 * float(slice_pin[f"{edge}_capacitance"]) + bus
        assert float(enable[f"{edge}_capacitance"]) == pytest.approx(expected, rel=0.03), edge


# TILE: SHARED TRANSIENTS

TILE_EXTRACTED = ROOT / "build" / "extracted" / f"{TILE}.spice"


@pytest.fixture(scope="module")
def shared_run(tmp_path_factory):
    if not TILE_EXTRACTED.is_file():
        pytest.fail(f"{TILE_EXTRACTED} missing, run signoff extract signoff/choxstack_3v3.toml {TILE}")
    shared = characterise.read_cell(CONFIG, TILE)
    alone = dataclasses.replace(shared, grouped=False)
    runs = tmp_path_factory.mktemp("shared_run")
    with ThreadPoolExecutor(max_workers=2) as pool:
        together = pool.submit(characterise.characterise_cell, shared, CORNERS[0], OPTIONS, SPEC_POINT, runs,
                               "shared", TILE_EXTRACTED)
        apart = pool.submit(characterise.characterise_cell, alone, CORNERS[0], OPTIONS, SPEC_POINT, runs, "alone",
                            TILE_EXTRACTED)
    return together.result(), apart.result()


def test_alone_every_arc_has_its_own_transient(tile):
    alone = dataclasses.replace(tile, grouped=False)
    assert alone.groups == tuple((name,) for name in tile.arcs)
    assert len(characterise.steps_of(alone, SPEC_POINT)) == 16 + 2
    assert [len(group) for group in tile.groups] == [4, 4, 4, 1, 1, 1, 1]


SHARED_ARCS = [f"{pin}{number}_X{number}" for number in range(4) for pin in "ABC"]


@pytest.mark.parametrize("arc", SHARED_ARCS)
def test_arc_taken_with_its_neighbours_as_alone(shared_run, arc):
    together, apart = shared_run
    assert together.transients == 9 and apart.transients == 18
    for kind, rows in apart.timing[arc].items():
        assert together.timing[arc][kind] == [[pytest.approx(rows[0][0], rel=0.005)]], kind
    pin = arc.split("_")[0]
    assert together.capacitance[pin] == pytest.approx(apart.capacitance[pin], rel=0.005)


# X of slices 0 to 2 couples 0.061 fF to the NAND4 output of the next slice,
# which falls as X rises once both slices switch, and the even split of the
# shared energy hides the spread between the slices taken alone.
SHARED_ENERGY_MISSES = {arc: "slice with a right-hand neighbour, rise_power of its share 0.7 to 1.3 % above "
                        "the arc taken alone at tt 3.3 V" for arc in SHARED_ARCS if arc[1] in "012"}


@pytest.mark.parametrize("arc", [
    pytest.param(arc, marks=pytest.mark.xfail(strict=True, reason=SHARED_ENERGY_MISSES[arc]))
    if arc in SHARED_ENERGY_MISSES else arc for arc in SHARED_ARCS])
def test_arc_energy_taken_with_its_neighbours_as_alone(shared_run, arc):
    together, apart = shared_run
    for kind, rows in apart.energy[arc].items():
        assert together.energy[arc][kind] == [[pytest.approx(rows[0][0], rel=0.005)]], kind


@pytest.mark.parametrize("arc", SHARED_ARCS)
def test_arc_cycle_energy_taken_with_its_neighbours_as_alone(shared_run, arc):
    together, apart = shared_run
    cycle = [sum(views.energy[arc][kind][0][0] for kind in ("rise_power", "fall_power")) for views in (together, apart)]
    assert cycle[0] == pytest.approx(cycle[1], rel=0.005)


def test_slice_arcs_each_take_a_transient(cell):
    assert cell.groups == (("A",), ("B",), ("C",), ("D",))
    assert [step.arcs for step in characterise.arc_steps(cell, SPEC_POINT)] == [("A",), ("B",), ("C",), ("D",)]


def test_unshared_arcs_of_two_outputs_share_a_transient(tmp_path):
    case = read_case(tmp_path, ["X0 = A0 & B0 & EN", "X1 = A1 & EN & C1 & B1"])
    assert case.inputs == ("A0", "B0", "EN", "A1", "C1", "B1")
    assert case.groups == (("A0_X0", "A1_X1"), ("B0_X0", "C1_X1"), ("EN_X0",), ("EN_X1",), ("B1_X1",))
    assert case.side_of(("B0_X0", "C1_X1")) == {"A0": 1, "EN": 1, "A1": 1, "B1": 1}
    assert case.quiet_of(("A0_X0", "A1_X1")) == ()
    assert case.quiet_of(("B1_X1",)) == (("X0", 0),)
    assert characterise.group_state(case, ("A0_X0", "A1_X1"), 1) == (1, 1, 1, 1, 1, 1)
    assert characterise.group_state(case, ("A0_X0", "A1_X1"), 0) == (0, 1, 1, 0, 1, 1)
