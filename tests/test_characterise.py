import re
import shutil
import tomllib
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
WINDOW_NS = 0.5 + characterise.SETTLE_NS  # the spec ramp and the settling after it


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


def index(library, number):
    template = library.find("lu_table_template")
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
    assert (cell.inputs, cell.output, cell.function) == (("A", "B", "C", "D"), "X", "(A & B & C & D)")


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

def hand_figures(cell, corner, **changes):
    vdd = corner.corner.vdd
    figures = {}
    for step in characterise.arc_steps(cell, SPEC_POINT):
        key = step.key
        figures.update({
            f"{key}_delay_rise": 3e-10, f"{key}_delay_fall": 5e-10,
            f"{key}_slew_rise": 1.5e-10, f"{key}_slew_fall": 1.6e-10,
            f"{key}_supply_rise": -60e-15, f"{key}_supply_fall": -50e-15,
            f"{key}_input_rise": -4.4e-15 * vdd, f"{key}_input_fall": 4.3e-15 * vdd,
            f"{key}_high": vdd, f"{key}_end": step.stop * 1e-9, f"{key}_low": 0.0,
        })
    for levels in characterise.leakage_states(cell):
        figures[characterise.state_key(levels)] = 1e-9
    figures["leak_1111"] = 1e-6
    figures["leak_0111"] = 0.5e-6
    figures.update(changes)
    return spice.Figures(figures, "hand figures")


def hand_views(cell, **changes):
    corner = CORNERS[0]
    return characterise.cell_views(cell, corner, SPEC_POINT, hand_figures(cell, corner, **changes), 4)


def test_energy_by_hand(cell):
    views = hand_views(cell)
    window = WINDOW_NS * 1e-9
    # 3.3 V times 60 fC, less 1 uA of leakage with all inputs high, less 10 fF times 3.3 V squared
    rise = (3.3 * 60e-15 - 3.3 * 1e-6 * window - 10e-15 * 3.3 ** 2) * 1e15
    # 3.3 V times 50 fC, less the leakage of the state after the edge
    fall_a = (3.3 * 50e-15 - 3.3 * 0.5e-6 * window) * 1e15
    fall_b = (3.3 * 50e-15 - 3.3 * 1e-9 * window) * 1e15
    assert rise == pytest.approx(67.65)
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
    cell = characterise.Cell("chox_buf", ("A", "X", "VPWR", "VGND"), ("A",), "X", "A", {"A": {}}, 2.5)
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
