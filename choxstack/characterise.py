import argparse
import itertools
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from choxstack import spice
from choxstack.layout.lef import LefError, read_ports

ROOT = spice.ROOT
RUNS = ROOT / "build" / "runs"
EXTRACTED = ROOT / "build" / "extracted"
BUILT = ROOT / "build" / "lib"
GENERATOR = "choxstack/characterise.py"

SUPPLY = "VPWR"
GROUND = "VGND"

# GRID
# From a strong driver's sharp edge to a slow control line, and from one gate input to a bus of ten gates
TRANSITIONS_NS = (0.03, 0.1, 0.3, 0.8, 2.0)  # 20 % to 80 %
LOADS_FF = (1.0, 3.0, 10.0, 25.0, 50.0)
SPEC_TRANSITION_NS = 0.3  # a 0.5 ns ramp from rail to rail
SPEC_LOAD_FF = 10.0

# THRESHOLDS
DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SETTLED_SHARE = 0.01  # of the swing, left at the end of an edge's window

# TRANSIENT
START_NS = 1.0
SETTLE_NS = 6.0  # after each ramp, before the next edge or the end
STEP_NS = 0.002  # largest time step, as 5 ps puts 0.4 % on the fastest transitions
END_SHARE = 1e-3  # of the stop time, as figures print with six digits

STEP_MARK = "@@ step "


class CharacteriseError(Exception):
    pass


def failure(cell, corner, step, problem):
    return CharacteriseError(f"{cell} at {corner}, {step}: {problem}")


@dataclass(frozen=True)
class Grid:
    transitions: tuple  # ns, 20 % to 80 %
    loads: tuple  # fF

    def __post_init__(self):
        if SPEC_TRANSITION_NS not in self.transitions or SPEC_LOAD_FF not in self.loads:
            raise CharacteriseError(
                f"grid lacks the spec point of {SPEC_TRANSITION_NS:g} ns and {SPEC_LOAD_FF:g} fF")

    def points(self):
        return itertools.product(enumerate(self.transitions), enumerate(self.loads))


GRID = Grid(TRANSITIONS_NS, LOADS_FF)


@dataclass(frozen=True)
class LibraryCorner:
    corner: spice.Corner
    library: str  # file name under lib/ and build/lib/


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple  # subcircuit order
    inputs: tuple
    output: str
    function: str  # Liberty syntax
    side_states: dict  # input: {other input: level}
    area: float  # um2


@dataclass
class CellViews:
    cell: Cell
    corner: LibraryCorner
    timing: dict  # input: {table: rows}, ns
    energy: dict  # input: {"rise_power" or "fall_power": rows}, fJ
    capacitance: dict  # input: (rise, fall), fF
    leakage: dict  # input levels: pW
    transients: int


# CONFIGURATION

def _read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None


def _corner_library(path, entry):
    libs = entry.get("lib")
    if isinstance(libs, str):
        libs = [libs]
    if not isinstance(libs, list) or len(libs) != 1 or not str(libs[0]).endswith(".lib"):
        raise CharacteriseError(f"{path}: corner {entry.get('name')} needs one lib file")
    return Path(libs[0]).name


def read_corners(config):
    table = _read_toml(config)
    includes = table.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    corners = []
    for path in [Path(config)] + [ROOT / include for include in includes]:
        entries = _read_toml(path).get("corner", [])
        if not entries:
            continue
        try:
            found = spice.read_corners(path)
        except spice.SpiceError as error:
            raise CharacteriseError(str(error)) from None
        corners += [LibraryCorner(found[entry["name"]], _corner_library(path, entry)) for entry in entries]
    if not corners:
        raise CharacteriseError(f"{config}: no [[corner]] tables in it or its includes")
    names = [corner.corner.name for corner in corners]
    libraries = [corner.library for corner in corners]
    if len(set(names)) < len(names) or len(set(libraries)) < len(libraries):
        raise CharacteriseError(f"{config}: a corner or lib file is given twice")
    return corners


def read_options(config):
    try:
        return spice.read_options(config)
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None


def _cell_entry(table, name, key):
    for entry in table.get("cell", []):
        if entry.get("name") == name and key in entry:
            return entry[key]
    return table.get("library", {}).get(key)


def library_cells(config):
    cells = _read_toml(config).get("library", {}).get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise CharacteriseError(f"{config}: [library] cells is not a list of cell names")
    return cells


def read_cell(config, name):
    table = _read_toml(config)
    verilog = _cell_entry(table, name, "verilog")
    lefs = _cell_entry(table, name, "lef")
    if not isinstance(verilog, str):
        raise CharacteriseError(f"{config}: no verilog for {name}")
    if isinstance(lefs, str):
        lefs = [lefs]
    own = [lef for lef in lefs or [] if "{cell}" in lef]
    if len(own) != 1:
        raise CharacteriseError(f"{config}: no lef of {name} with {{cell}} in its path")
    verilog = ROOT / verilog.format(cell=name)
    lef = ROOT / own[0].format(cell=name)

    try:
        directions = read_ports(verilog, name)
    except LefError as error:
        raise CharacteriseError(str(error)) from None
    ports = _cell_entry(table, name, "ports")
    ports = tuple(ports.split()) if isinstance(ports, str) else tuple(directions)
    if sorted(ports) != sorted(directions):
        raise CharacteriseError(f"{config}: ports of {name} differ from those of {verilog}")
    inputs = tuple(port for port in ports if directions[port] == "INPUT")
    outputs = [port for port in ports if directions[port] == "OUTPUT"]
    if len(outputs) != 1 or not inputs or {SUPPLY, GROUND} - set(ports):
        raise CharacteriseError(f"{verilog}: {name} needs inputs, one output, {SUPPLY} and {GROUND}")
    output = outputs[0]

    function, evaluate = read_function(verilog, name, output, inputs)
    return Cell(
        name=name,
        ports=ports,
        inputs=inputs,
        output=output,
        function=function,
        side_states=side_states(name, inputs, evaluate),
        area=read_area(lef, name),
    )


# FUNCTION

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<operator>[&|^~()]))")


def read_function(verilog, cell, output, inputs):
    text = re.sub(r"//[^\n]*", "", Path(verilog).read_text(encoding="utf-8"))
    assigns = re.findall(rf"\bassign\s+{re.escape(output)}\s*=\s*([^;]*);", text)
    if len(assigns) != 1:
        raise CharacteriseError(f"{verilog}: {cell} needs one assign of {output}")
    return parse_function(assigns[0], inputs, f"{verilog}: {cell}")


def parse_function(expression, inputs, source):
    expression = " ".join(expression.split())
    python = []
    position = 0
    while position < len(expression):
        match = TOKEN.match(expression, position)
        if match is None:
            raise CharacteriseError(f"{source}: function '{expression}' not understood at '{expression[position:]}'")
        if match["name"] is not None:
            if match["name"] not in inputs:
                raise CharacteriseError(f"{source}: function names {match['name']}, which is no input")
            python.append(f"state[{match['name']!r}]")
        else:
            python.append(match["operator"])
        position = match.end()

    # Inputs are 0 or 1, so bit 0 of Python's bitwise operators on integers
    # gives Verilog's logic.
    try:
        code = compile(" ".join(python), source, "eval")
    except SyntaxError:
        raise CharacteriseError(f"{source}: function '{expression}' not understood") from None

    def evaluate(state):
        return eval(code, {"__builtins__": {}}, {"state": state}) & 1

    try:
        for levels in itertools.product((0, 1), repeat=len(inputs)):
            evaluate(dict(zip(inputs, levels)))
    except TypeError:
        raise CharacteriseError(f"{source}: function '{expression}' not understood") from None
    return f"({expression.replace('~', '!')})", evaluate


# Each arc is taken in the one side state that lets its input through, so a
# cell whose input passes in several states, or inverted, is refused.
def side_states(cell, inputs, evaluate):
    states = {}
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        found = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            low = evaluate({**state, pin: 0})
            high = evaluate({**state, pin: 1})
            if low != high:
                found.append((state, high))
        if not found:
            raise CharacteriseError(f"{cell}: the output does not depend on {pin}")
        if len(found) > 1:
            raise CharacteriseError(f"{cell}: {pin} passes in {len(found)} side states, not one")
        state, high = found[0]
        if not high:
            raise CharacteriseError(f"{cell}: {pin} inverts, and only positive_unate arcs are characterised")
        states[pin] = state
    return states


# AREA

def read_area(lef, cell):
    try:
        text = Path(lef).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CharacteriseError(f"{lef}: file not found") from None
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if macro is None:
        raise CharacteriseError(f"{lef}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro[1], re.M)
    if size is None:
        raise CharacteriseError(f"{lef}: MACRO {cell} has no SIZE")
    return round(float(size[1]) * float(size[2]), 6)


# NETLIST

SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
ELEMENT = re.compile(r"^[BCDMRX]\S*(?:\s+\S+){3,}$", re.IGNORECASE)


def check_netlist(path, cell, ports):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"{path}: unreadable ({error})") from None

    opened = closed = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        header = SUBCKT.match(line)
        if header is not None and not opened:
            if header[1] != cell or tuple(header[2].split()) != tuple(ports):
                raise CharacteriseError(f"{path}:{number}: subcircuit is not {cell} {' '.join(ports)}")
            opened = True
        elif ENDS.match(line) and opened and not closed:
            closed = True
        elif not opened or closed:
            raise CharacteriseError(f"{path}:{number}: line outside the subcircuit {cell}: {line!r}")
        elif not (line.startswith("+") or ELEMENT.match(line)):
            raise CharacteriseError(f"{path}:{number}: line not understood: {line!r}")
    if not opened:
        raise CharacteriseError(f"{path}: no subcircuit {cell}")
    if not closed:
        raise CharacteriseError(f"{path}: subcircuit {cell} has no .ends")


# STEPS

@dataclass(frozen=True)
class Step:
    pin: str
    row: int
    column: int
    transition: float  # ns, 20 % to 80 %
    load: float  # fF

    @property
    def key(self):
        return f"{self.pin.lower()}_{self.row}_{self.column}"

    @property
    def ramp(self):
        return self.transition / (SLEW_HIGH - SLEW_LOW)

    @property
    def fall_start(self):
        return START_NS + self.ramp + SETTLE_NS

    @property
    def stop(self):
        return self.fall_start + self.ramp + SETTLE_NS

    def describe(self, cell):
        return f"{self.pin} to {cell.output} at {self.transition:g} ns and {self.load:g} fF"


def arc_steps(cell, grid):
    return [
        Step(pin, row, column, transition, load)
        for pin in cell.inputs
        for (row, transition), (column, load) in grid.points()
    ]


def leakage_states(cell):
    return list(itertools.product((0, 1), repeat=len(cell.inputs)))


def state_key(levels):
    return "leak_" + "".join(str(level) for level in levels)


def state_when(cell, levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in zip(cell.inputs, levels))


def leakage_step(cell, levels):
    return f"leakage at {state_when(cell, levels)}"


# DECK

def _seconds(ns):
    return f"{ns * 1e-9:.6g}"


def _node(cell, port):
    if port == SUPPLY:
        return "vpwr"
    if port == GROUND:
        return "0"
    return f"{'out' if port == cell.output else 'in'}_{port.lower()}"


def _steady(level, vdd):
    value = f"{level * vdd:g}"
    return f"[ 0 {value} 1 {value} ]"


def _edges(step, vdd):
    points = [(0, 0), (START_NS, 0), (START_NS + step.ramp, vdd), (step.fall_start, vdd),
              (step.fall_start + step.ramp, 0)]
    return "[ " + " ".join(f"{_seconds(moment)} {level:g}" for moment, level in points) + " ]"


def step_commands(cell, corner, step):
    vdd = corner.vdd
    key = step.key
    source = f"v{step.pin.lower()}"
    pin = _node(cell, step.pin)
    out = _node(cell, cell.output)
    half = DELAY_SHARE * vdd
    low = SLEW_LOW * vdd
    high = SLEW_HIGH * vdd
    rise = _seconds(START_NS)
    fall = _seconds(step.fall_start)
    stop = _seconds(step.stop)
    lines = [f'echo "{STEP_MARK}{step.describe(cell)}"', "destroy all"]
    for other in cell.inputs:
        if other == step.pin:
            lines.append(f"alter @{source}[pwl] = {_edges(step, vdd)}")
        else:
            lines.append(f"alter @v{other.lower()}[pwl] = {_steady(cell.side_states[step.pin][other], vdd)}")
    lines += [
        f"alter cload = {step.load * 1e-15:g}",
        spice.transient(step.stop, STEP_NS * 1e3, reset=False),
        f"meas tran {key}_delay_rise trig v({pin}) val={half:g} rise=1 targ v({out}) val={half:g} rise=1",
        f"meas tran {key}_delay_fall trig v({pin}) val={half:g} fall=1 targ v({out}) val={half:g} fall=1",
        f"meas tran {key}_slew_rise trig v({out}) val={low:g} rise=1 targ v({out}) val={high:g} rise=1",
        f"meas tran {key}_slew_fall trig v({out}) val={high:g} fall=1 targ v({out}) val={low:g} fall=1",
        f"meas tran {key}_supply_rise integ i(vsupply) from={rise} to={fall}",
        f"meas tran {key}_supply_fall integ i(vsupply) from={fall} to={stop}",
        f"meas tran {key}_input_rise integ i({source}) from={rise} to={fall}",
        f"meas tran {key}_input_fall integ i({source}) from={fall} to={stop}",
        f"meas tran {key}_high find v({out}) at={fall}",
        f"let {key}_end = time[length(time) - 1]",
        f"let {key}_low = v({out})[length(time) - 1]",
        spice.echo_figures({name: name for name in step_figures(step)}),
    ]
    return lines


def step_figures(step):
    names = ["delay_rise", "delay_fall", "slew_rise", "slew_fall", "supply_rise", "supply_fall",
             "input_rise", "input_fall", "high", "end", "low"]
    return [f"{step.key}_{name}" for name in names]


def leakage_commands(cell, corner, levels):
    key = state_key(levels)
    lines = [f'echo "{STEP_MARK}{leakage_step(cell, levels)}"', "destroy all"]
    lines += [f"alter @v{pin.lower()}[pwl] = {_steady(level, corner.vdd)}" for pin, level in zip(cell.inputs, levels)]
    lines += ["op", f"let {key} = -i(vsupply)", spice.echo_figures({key: key})]
    return lines


def cell_deck(cell, corner, netlist, grid, options, pdk_root=None):
    vdd = corner.vdd
    header = spice.deck_header(
        f"{cell.name} characterisation at {corner.name}, {vdd:g} V, {corner.temp:g} C", corner, options, pdk_root)
    lines = [
        header,
        f'.include "{netlist}"',
        "",
        "* CELL, SUPPLY, INPUTS AND LOAD",
        f"Vsupply vpwr 0 {vdd:g}",
        *[f"V{pin.lower()} {_node(cell, pin)} 0 PWL(0 {vdd:g} 1 {vdd:g})" for pin in cell.inputs],
        f"Xcell {' '.join(_node(cell, port) for port in cell.ports)} {cell.name}",
        f"Cload {_node(cell, cell.output)} 0 {grid.loads[0]:g}f",
        "",
        ".control",
    ]
    for step in arc_steps(cell, grid):
        lines += step_commands(cell, corner, step)
    for levels in leakage_states(cell):
        lines += leakage_commands(cell, corner, levels)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


# FIGURES

def _loose_figures(log):
    values = {}
    for line in log.splitlines():
        match = spice.FIGURE.match(line.strip())
        if match is not None:
            values.setdefault(match["name"], float(match["value"]))
    return values


def step_problem(figures, step, vdd):
    names = step_figures(step)
    missing = [name for name in names if name not in figures]
    if missing:
        return f"{', '.join(missing)} not measured"
    value = {name[len(step.key) + 1:]: figures[name] for name in names}
    if abs(value["end"] * 1e9 - step.stop) > END_SHARE * step.stop:
        return f"the transient stopped at {value['end'] * 1e9:.6g} ns, not {step.stop:.6g} ns"
    if value["high"] < (1 - SETTLED_SHARE) * vdd:
        return f"the output reached {value['high']:.4g} V, not the upper rail, before the input fell"
    if value["low"] > SETTLED_SHARE * vdd:
        return f"the output fell to {value['low']:.4g} V, not the lower rail, by the end"
    for edge in ("rise", "fall"):
        if value[f"slew_{edge}"] <= 0:
            return f"{edge} transition of {value[f'slew_{edge}']:.4g} s is not positive"
    return None


def leakage_problem(figures, levels):
    key = state_key(levels)
    if key not in figures:
        return f"{key} not measured"
    if figures[key] <= 0:
        return f"supply current {figures[key]:.4g} A is not positive"
    return None


def locate_failure(cell, corner, grid, log, error):
    # ngspice buffers its standard output but not its errors, so the log
    # cannot tell which step an error line belongs to. The first step whose
    # own figures are missing or out of bounds is named instead, and a run
    # that stopped before its first step is blamed on every arc.
    figures = _loose_figures(log)
    started = {line.strip()[len(STEP_MARK):] for line in log.splitlines() if line.strip().startswith(STEP_MARK)}
    name = corner.corner.name
    steps = [(step.describe(cell), step_problem(figures, step, corner.corner.vdd)) for step in arc_steps(cell, grid)]
    steps += [(leakage_step(cell, levels), leakage_problem(figures, levels)) for levels in leakage_states(cell)]
    if started:
        for step, problem in steps:
            if step not in started:
                return failure(cell.name, name, step, f"the run stopped before this step; {error}")
            if problem is not None:
                return failure(cell.name, name, step, f"{problem}; {error}")
    return failure(cell.name, name, "every arc", str(error))


def pin_capacitance(rise, fall):
    return max(rise, fall)


def mean_leakage(leakage):
    return sum(leakage.values()) / len(leakage)


def cell_views(cell, corner, grid, figures, transients):
    vdd = corner.corner.vdd
    name = corner.corner.name
    steps = arc_steps(cell, grid)
    for step in steps:
        problem = step_problem(figures, step, vdd)
        if problem is not None:
            raise failure(cell.name, name, step.describe(cell), problem)

    leakage = {}
    for levels in leakage_states(cell):
        problem = leakage_problem(figures, levels)
        if problem is not None:
            raise failure(cell.name, name, leakage_step(cell, levels), problem)
        leakage[levels] = figures[state_key(levels)] * vdd

    def table():
        return [[None] * len(grid.loads) for _ in grid.transitions]

    timing = {pin: {kind: table() for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
              for pin in cell.inputs}
    energy = {pin: {"rise_power": table(), "fall_power": table()} for pin in cell.inputs}
    capacitance = {}
    for step in steps:
        value = {figure[len(step.key) + 1:]: figures[figure] for figure in step_figures(step)}
        for kind, figure in (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"),
                             ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall")):
            timing[step.pin][kind][step.row][step.column] = value[figure] * 1e9

        # The supply charges the load only while the output rises.
        side = cell.side_states[step.pin]
        high = leakage[tuple({**side, step.pin: 1}[pin] for pin in cell.inputs)]
        low = leakage[tuple({**side, step.pin: 0}[pin] for pin in cell.inputs)]
        rise_window = (step.fall_start - START_NS) * 1e-9
        fall_window = (step.stop - step.fall_start) * 1e-9
        load = step.load * 1e-15
        energies = {
            "rise_power": -vdd * value["supply_rise"] - high * rise_window - load * vdd ** 2,
            "fall_power": -vdd * value["supply_fall"] - low * fall_window,
        }
        for kind, joules in energies.items():
            if joules <= 0:
                raise failure(cell.name, name, step.describe(cell), f"{kind} of {joules * 1e15:.4g} fJ is not positive")
            energy[step.pin][kind][step.row][step.column] = joules * 1e15

        if (step.transition, step.load) == (SPEC_TRANSITION_NS, SPEC_LOAD_FF):
            rise = -value["input_rise"] / vdd * 1e15
            fall = value["input_fall"] / vdd * 1e15
            if rise <= 0 or fall <= 0:
                raise failure(cell.name, name, step.describe(cell),
                              f"input charge gives {rise:.4g} and {fall:.4g} fF, not positive")
            capacitance[step.pin] = (rise, fall)

    return CellViews(cell, corner, timing, energy, capacitance,
                     {levels: watts * 1e12 for levels, watts in leakage.items()}, transients)


# RUN

def characterise_cell(cell, corner, options, grid=GRID, runs=None, prefix="characterise", netlist=None,
                      pdk_root=None):
    name = corner.corner.name
    netlist = Path(netlist) if netlist is not None else EXTRACTED / f"{cell.name}.spice"
    try:
        check_netlist(netlist, cell.name, cell.ports)
        deck = cell_deck(cell, corner.corner, netlist.resolve(), grid, options, pdk_root)
    except (CharacteriseError, spice.SpiceError) as error:
        raise failure(cell.name, name, "every arc", str(error)) from None

    run_dir = Path(runs or RUNS) / f"{prefix}_{cell.name}_{Path(corner.library).stem}"
    try:
        figures = spice.run(run_dir, deck)
    except spice.SpiceError as error:
        log = run_dir / "deck.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        raise locate_failure(cell, corner, grid, text, error) from None
    return cell_views(cell, corner, grid, figures, len(arc_steps(cell, grid)))


def default_workers(jobs):
    return max(1, min(jobs, len(os.sched_getaffinity(0))))


def characterise(cells, corners, options, grid=GRID, runs=None, prefix="characterise", workers=None,
                 pdk_root=None):
    jobs = [(cell, corner) for corner in corners for cell in cells]
    workers = workers or default_workers(len(jobs))

    def timed(cell, corner):
        start = time.monotonic()
        views = characterise_cell(cell, corner, options, grid, runs, prefix, None, pdk_root)
        print(f"characterise: {cell.name} at {corner.corner.name}, {views.transients} transients "
              f"in {time.monotonic() - start:.1f} s", flush=True)
        return views

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(timed, cell, corner) for cell, corner in jobs]
    views = {}
    errors = []
    for (cell, corner), future in zip(jobs, futures):
        try:
            views[cell.name, corner.corner.name] = future.result()
        except CharacteriseError as error:
            errors.append(error)
    return views, errors


# LIBERTY

def _number(value):
    return f"{value:.5g}"


def _index(values):
    return f'"{", ".join(_number(value) for value in values)}"'


def _table(kind, template, rows, indent):
    pad = " " * indent
    body = f", \\\n{pad}    ".join(_index(row) for row in rows)
    return [
        f"{pad}{kind} ({template}) {{",
        f"{pad}  values ( \\",
        f"{pad}    {body} \\",
        f"{pad}  );",
        f"{pad}}}",
    ]


def _cell_text(views, grid, delay_template, energy_template):
    cell = views.cell
    lines = [
        f"  cell ({cell.name}) {{",
        f"    area : {_number(cell.area)};",
        f"    cell_leakage_power : {_number(mean_leakage(views.leakage))};",
        f"    pg_pin ({SUPPLY}) {{",
        "      pg_type : primary_power;",
        f'      voltage_name : "{SUPPLY}";',
        "    }",
        f"    pg_pin ({GROUND}) {{",
        "      pg_type : primary_ground;",
        f'      voltage_name : "{GROUND}";',
        "    }",
    ]
    for levels, value in views.leakage.items():
        lines += [
            "    leakage_power () {",
            f'      when : "{state_when(cell, levels)}";',
            f"      value : {_number(value)};",
            f'      related_pg_pin : "{SUPPLY}";',
            "    }",
        ]
    for pin in cell.inputs:
        rise, fall = views.capacitance[pin]
        lines += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            f'      related_power_pin : "{SUPPLY}";',
            f'      related_ground_pin : "{GROUND}";',
            f"      capacitance : {_number(pin_capacitance(rise, fall))};",
            f"      rise_capacitance : {_number(rise)};",
            f"      fall_capacitance : {_number(fall)};",
            "    }",
        ]
    lines += [
        f"    pin ({cell.output}) {{",
        "      direction : output;",
        f'      function : "{cell.function}";',
        f'      related_power_pin : "{SUPPLY}";',
        f'      related_ground_pin : "{GROUND}";',
        f"      max_capacitance : {_number(max(grid.loads))};",
    ]
    for pin in cell.inputs:
        lines += [
            "      timing () {",
            f'        related_pin : "{pin}";',
            "        timing_sense : positive_unate;",
            "        timing_type : combinational;",
        ]
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += _table(kind, delay_template, views.timing[pin][kind], 8)
        lines += ["      }"]
    for pin in cell.inputs:
        lines += [
            "      internal_power () {",
            f'        related_pin : "{pin}";',
            f'        related_pg_pin : "{SUPPLY}";',
        ]
        for kind in ("rise_power", "fall_power"):
            lines += _table(kind, energy_template, views.energy[pin][kind], 8)
        lines += ["      }"]
    lines += ["    }", "  }"]
    return lines


def liberty_text(corner, cell_views_list, grid=GRID):
    spec = corner.corner
    name = Path(corner.library).stem
    size = f"{len(grid.transitions)}x{len(grid.loads)}"
    delay_template = f"delay_{size}"
    energy_template = f"energy_{size}"
    netlists = ", ".join(f"build/extracted/{views.cell.name}.spice" for views in cell_views_list)
    lines = [
        f"/* Generated by {GENERATOR} from {netlists}.",
        "   Do not edit; characterise again instead. */",
        f"/* Process {spec.process}, {spec.vdd:g} V, {spec.temp:g} C. */",
        "/* The driver is a straight ramp from rail to rail. Delays are taken at 50 % of the swing and",
        "   transitions from 20 % to 80 %, which index_1 also gives.",
        "   cell_leakage_power is the mean of leakage_power over all input states (16 for four inputs).",
        "   internal_power is the supply energy over the edge less leakage over the same window and less",
        "   the load's C V^2 where the supply charges the load (output rising).",
        f"   Pin capacitance is charge over swing at {SPEC_TRANSITION_NS:g} ns and {SPEC_LOAD_FF:g} fF, and",
        "   capacitance is the larger of rise_capacitance and fall_capacitance. */",
        f"library ({name}) {{",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1pW";',
        "  capacitive_load_unit (1, ff);",
        f"  input_threshold_pct_rise : {DELAY_SHARE * 100:g};",
        f"  input_threshold_pct_fall : {DELAY_SHARE * 100:g};",
        f"  output_threshold_pct_rise : {DELAY_SHARE * 100:g};",
        f"  output_threshold_pct_fall : {DELAY_SHARE * 100:g};",
        f"  slew_lower_threshold_pct_rise : {SLEW_LOW * 100:g};",
        f"  slew_lower_threshold_pct_fall : {SLEW_LOW * 100:g};",
        f"  slew_upper_threshold_pct_rise : {SLEW_HIGH * 100:g};",
        f"  slew_upper_threshold_pct_fall : {SLEW_HIGH * 100:g};",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_voltage : {spec.vdd:g};",
        f"  nom_temperature : {spec.temp:g};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    voltage : {spec.vdd:g};",
        f"    temperature : {spec.temp:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  voltage_map ({SUPPLY}, {spec.vdd:g});",
        f"  voltage_map ({GROUND}, 0);",
        f"  lu_table_template ({delay_template}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_index(grid.transitions)});",
        f"    index_2 ({_index(grid.loads)});",
        "  }",
        f"  power_lut_template ({energy_template}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_index(grid.transitions)});",
        f"    index_2 ({_index(grid.loads)});",
        "  }",
    ]
    for views in cell_views_list:
        lines += _cell_text(views, grid, delay_template, energy_template)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_libraries(cells, corners, views, folder=None, grid=GRID):
    written = []
    folder = Path(folder or BUILT)
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        keys = [(cell.name, corner.corner.name) for cell in cells]
        if not all(key in views for key in keys):
            continue
        target = folder / corner.library
        part = target.with_name(target.name + ".part")
        part.write_text(liberty_text(corner, [views[key] for key in keys], grid))
        part.replace(target)
        written.append(target)
    return written


# COMMAND

def select_cells(config, names):
    listed = library_cells(config)
    unknown = [name for name in names if name not in listed]
    if unknown:
        raise CharacteriseError(f"{config}: [library] cells lacks {', '.join(unknown)}")
    return [read_cell(config, name) for name in names or listed]


def bench(cells, corners, options, workers):
    start = time.monotonic()
    views, errors = characterise(cells, corners, options, prefix="bench_characterise", workers=workers)
    seconds = time.monotonic() - start
    for error in errors:
        print(f"characterise: {error}", file=sys.stderr)
    if errors:
        return 1

    # The Liberty text is built and dropped, so that the time holds it too.
    for corner in corners:
        liberty_text(corner, [views[cell.name, corner.corner.name] for cell in cells])
    print(f"bench.cells = {len(cells)}")
    print(f"bench.corners = {len(corners)}")
    print(f"bench.workers = {workers or default_workers(len(views))}")
    print(f"bench.ngspice_processes = {len(views)}")
    print(f"bench.transients = {sum(item.transients for item in views.values())}")
    print(f"bench.wall_s = {seconds:.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write one Liberty file per corner for the cells of a configuration")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells of [library] cells (default: all)")
    parser.add_argument("--config", default=str(spice.CONFIG), help="signoff configuration")
    parser.add_argument("--workers", type=int, help="ngspice processes side by side (default: one per core)")
    parser.add_argument("--bench", action="store_true", help="time a whole run and write no Liberty")
    args = parser.parse_args(argv)
    if args.workers is not None and args.workers < 1:
        parser.error("--workers must be at least 1")

    config = Path(args.config)
    try:
        cells = select_cells(config, args.cells)
        corners = read_corners(config)
        options = read_options(config)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    if args.bench:
        return bench(cells, corners, options, args.workers)

    start = time.monotonic()
    views, errors = characterise(cells, corners, options, workers=args.workers)
    print(f"characterise: {config.name}, {len(cells)} cells at {len(corners)} corners "
          f"in {time.monotonic() - start:.1f} s", flush=True)
    for path in write_libraries(cells, corners, views):
        print(f"characterise: wrote {os.path.relpath(path, ROOT)}")
    for error in errors:
        print(f"characterise: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
