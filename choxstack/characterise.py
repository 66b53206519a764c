import argparse
import itertools
import os
import re
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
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
# An output that holds its level while another switches is still pushed off
# its rail while the edge lasts. The tile's EN bus crosses the X pins with up to
# 0.036 fF of coupling in the extraction, and EN's sharp rise lifts an idle
# output by 30 mV at ss 3.0 V and 1 fF. Such a glitch may reach this share of
# the swing, the band of signoff's logic check, and the output must be back
# within SETTLED_SHARE of its rail at the end of each window.
GLITCH_SHARE = 0.1

# TRANSIENT
START_NS = 1.0
# The output settles after each ramp for a time that grows with its load.
# With an 8 ns window at tt and ss of both supplies, the slowest to come within
# 1 % of its rail was chox_and4c's A to X at ss 3.0 V, after 0.69 ns at 1 fF,
# 1.37 ns at 10 fF and 4.46 ns at 50 fF. The window below is at least 1.34
# times that at every load, and the rail checks of step_problem fail a step
# whose output is still moving at its end. Against the 6 ns window used
# before, the four slices' delays moved by at most 0.5 % and their slews by
# 0.01 % in all six corners, and energies came out up to 2.6 % lower where
# the window is shortest (chox_and4a, A falling in 0.03 ns into 1 fF at ss
# 3.0 V), because some supply charge still flows after the window closes.
SETTLE_BASE_NS = 1.0
SETTLE_PER_FF_NS = 0.1
STEP_NS = 0.002  # largest time step, as 5 ps puts 0.4 % on the fastest transitions
END_SHARE = 1e-3  # of the stop time, as figures print with six digits

STEP_MARK = "@@ step "

# LEAKAGE
# A cell of up to four inputs lists every input state. The tile's 13 inputs would
# take 8192 operating points per corner, about 40 minutes of CI over six corners,
# so wider cells list the few states of leakage_states instead.
FULL_LEAKAGE_INPUTS = 4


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

    @property
    def size(self):
        return f"{len(self.transitions)}x{len(self.loads)}"


GRID = Grid(TRANSITIONS_NS, LOADS_FF)

# The tile has 16 arcs on a netlist four slices large, so 5 by 5 would cost 400
# transients against a slice's 100. It takes the ends of the slices' grid and the
# spec point, 144 transients, to keep the library build within CI's time, and
# Liberty interpolates it more coarsely.
TILE_GRID = Grid((0.03, 0.3, 2.0), (1.0, 10.0, 50.0))
CELL_GRIDS = {"chox_and4a_tile4": TILE_GRID}


def cell_grid(cell):
    return CELL_GRIDS.get(cell.name, GRID)


@dataclass(frozen=True)
class LibraryCorner:
    corner: spice.Corner
    library: str  # file name under lib/ and build/lib/


@dataclass(frozen=True)
class Arc:
    name: str  # the input, or input and output where the cell has several outputs
    pin: str
    output: str
    side: dict  # every other input: level
    quiet: tuple  # (other output, level it holds)


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple  # subcircuit order
    inputs: tuple
    outputs: tuple
    functions: dict  # output: Liberty syntax
    side_states: dict  # output: {input it depends on: {other such input: level}}
    area: float  # um2
    logic: dict = None  # output: evaluate(state), needed with several outputs
    grouped: bool = True  # arcs to distinct outputs may share a transient
    arcs: dict = field(init=False, repr=False, compare=False)  # name: Arc
    groups: tuple = field(init=False, repr=False, compare=False)  # arc names that share a transient

    def __post_init__(self):
        object.__setattr__(self, "arcs", self._arcs())
        object.__setattr__(self, "groups", self._groups())

    # Inputs that do not reach the arc's output are held low, so that no other
    # output switches with it and the arc's energy charges one load.
    def _arcs(self):
        arcs = {}
        for output in self.outputs:
            for pin, levels in self.side_states[output].items():
                name = pin if len(self.outputs) == 1 else f"{pin}_{output}"
                side = {other: levels.get(other, 0) for other in self.inputs if other != pin}
                quiet = []
                for other in self.outputs:
                    if other == output:
                        continue
                    if self.logic is None:
                        raise CharacteriseError(f"{self.name}: no logic for {other}")
                    before = self.logic[other]({**side, pin: 0})
                    if self.logic[other]({**side, pin: 1}) != before:
                        raise CharacteriseError(f"{self.name}: {pin} to {output} also switches {other}")
                    quiet.append((other, before))
                arcs[name] = Arc(name, pin, output, side, tuple(quiet))
        return arcs

    def pin_arcs(self, pin):
        return [arc for arc in self.arcs.values() if arc.pin == pin]

    # The k-th unshared input of every output rises in one transient, which
    # takes the tile from 16 transients a grid point to 7. Outputs whose inputs
    # are apart (the tile's slices) share only the rails, a quiet shared input
    # and the coupling between neighbours. A shared input's arcs stay alone,
    # each taken in its own side state.
    def _groups(self):
        shared = {pin for pin in self.inputs if len(self.pin_arcs(pin)) > 1}
        lanes = {}
        for output in self.outputs:
            own = [arc.name for arc in self.arcs.values() if arc.output == output and arc.pin not in shared]
            for place, name in enumerate(own):
                lanes.setdefault(place, []).append(name)
        groups = [(arc.name,) for arc in self.arcs.values() if arc.pin in shared]
        for names in lanes.values():
            if self.grouped and len(names) > 1 and self._together(names) is not None:
                groups.append(tuple(names))
            else:
                groups += [(name,) for name in names]
        order = list(self.arcs)
        return tuple(sorted(groups, key=lambda group: order.index(group[0])))

    # The steady inputs of a group, and the outputs that must hold, or None
    # where the arcs' side states clash or another output would switch
    def _together(self, names):
        arcs = [self.arcs[name] for name in names]
        pins = {arc.pin for arc in arcs}
        side = {}
        for arc in arcs:
            for pin, level in self.side_states[arc.output][arc.pin].items():
                if pin in pins or side.setdefault(pin, level) != level:
                    return None
        side = {pin: side.get(pin, 0) for pin in self.inputs if pin not in pins}
        switched = {arc.output for arc in arcs}
        quiet = []
        for output in self.outputs:
            before = self.logic[output]({**side, **{pin: 0 for pin in pins}})
            after = self.logic[output]({**side, **{pin: 1 for pin in pins}})
            if output in switched and (before, after) != (0, 1):
                return None
            if output not in switched:
                if before != after:
                    return None
                quiet.append((output, before))
        return side, tuple(quiet)

    def side_of(self, names):
        if len(names) == 1:
            return self.arcs[names[0]].side
        return self._together(names)[0]

    def quiet_of(self, names):
        if len(names) == 1:
            return self.arcs[names[0]].quiet
        return self._together(names)[1]


@dataclass
class CellViews:
    cell: Cell
    corner: LibraryCorner
    timing: dict  # arc name: {table: rows}, ns
    energy: dict  # arc name: {"rise_power" or "fall_power": rows}, fJ
    capacitance: dict  # input: (rise, fall), fF
    leakage: dict  # input levels: pW
    transients: int
    grid: Grid = None  # the cell's own grid when not given
    capacitance_range: dict = None  # shared input: ((least rise, largest rise), (least fall, largest fall)), fF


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
    outputs = tuple(port for port in ports if directions[port] == "OUTPUT")
    if not outputs or not inputs or {SUPPLY, GROUND} - set(ports):
        raise CharacteriseError(f"{verilog}: {name} needs inputs, an output, {SUPPLY} and {GROUND}")

    functions = {}
    states = {}
    logic = {}
    for output in outputs:
        function, evaluate = read_function(verilog, name, output, inputs)
        named = set(re.findall(r"\w+", function))
        support = tuple(pin for pin in inputs if pin in named)
        source = name if len(outputs) == 1 else f"{name} {output}"
        functions[output] = function
        states[output] = side_states(source, support, evaluate)
        logic[output] = evaluate
    unused = [pin for pin in inputs if not any(pin in states[output] for output in outputs)]
    if unused:
        raise CharacteriseError(f"{verilog}: no output of {name} depends on {', '.join(unused)}")

    return Cell(
        name=name,
        ports=ports,
        inputs=inputs,
        outputs=outputs,
        functions=functions,
        side_states=states,
        area=read_area(lef, name),
        logic=logic,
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


# Each arc is taken in the one side state that lets its input through, so an
# output that an input passes in several states, or inverted, is refused.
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

def settle_ns(load):
    return SETTLE_BASE_NS + SETTLE_PER_FF_NS * load


# The input rises at START_NS, falls once the output has settled, and the
# transient ends when it has settled again.
class Edges:
    @property
    def ramp(self):
        return self.transition / (SLEW_HIGH - SLEW_LOW)

    @property
    def settle(self):
        return settle_ns(self.load)

    @property
    def fall_start(self):
        return START_NS + self.ramp + self.settle

    @property
    def stop(self):
        return self.fall_start + self.ramp + self.settle


@dataclass(frozen=True)
class Step(Edges):
    arc: str  # the first arc, whose key names the figures that the transient shares
    row: int
    column: int
    transition: float
    load: float
    quiet: tuple = ()  # (other output, level it must hold)
    partners: tuple = ()  # further arcs taken in the same transient

    @property
    def arcs(self):
        return (self.arc,) + self.partners

    def key_of(self, arc):
        return f"{arc.lower()}_{self.row}_{self.column}"

    @property
    def key(self):
        return self.key_of(self.arc)

    def describe(self, cell):
        arcs = _names(f"{cell.arcs[name].pin} to {cell.arcs[name].output}" for name in self.arcs)
        return f"{arcs} at {self.transition:g} ns and {self.load:g} fF"


def arc_steps(cell, grid):
    return [
        Step(group[0], row, column, transition, load, cell.quiet_of(group), group[1:])
        for group in cell.groups
        for (row, transition), (column, load) in grid.points()
    ]


# A shared input's charge depends on how many of the stages it feeds switch, so
# it is also taken with every other input low and with every other input high.
@dataclass(frozen=True)
class ChargeStep(Edges):
    pin: str
    level: int  # of every other input
    transition: float = SPEC_TRANSITION_NS
    load: float = SPEC_LOAD_FF

    @property
    def key(self):
        return f"{self.pin.lower()}_others_{self.level}"

    def describe(self, cell):
        return (f"{self.pin} with every other input {'high' if self.level else 'low'} "
                f"at {self.transition:g} ns and {self.load:g} fF")

    def state(self, cell, level):
        return tuple(level if pin == self.pin else self.level for pin in cell.inputs)

    def outputs(self, cell):
        before = dict(zip(cell.inputs, self.state(cell, 0)))
        after = dict(zip(cell.inputs, self.state(cell, 1)))
        return [(output, cell.logic[output](before), cell.logic[output](after)) for output in cell.outputs]


def charge_steps(cell):
    return [ChargeStep(pin, level) for pin in shared_inputs(cell) for level in (0, 1)]


def steps_of(cell, grid):
    return arc_steps(cell, grid) + charge_steps(cell)


def shared_inputs(cell):
    return [pin for pin in cell.inputs if len(cell.pin_arcs(pin)) > 1]


def leakage_states(cell):
    if len(cell.inputs) <= FULL_LEAKAGE_INPUTS:
        return list(itertools.product((0, 1), repeat=len(cell.inputs)))

    # All low, all high, each output alone high with its own inputs, and every
    # output low with only the shared inputs low
    shared = shared_inputs(cell)
    states = [tuple(0 for _ in cell.inputs), tuple(1 for _ in cell.inputs)]
    for output in cell.outputs:
        states.append(tuple(int(pin in cell.side_states[output]) for pin in cell.inputs))
    states.append(tuple(int(pin not in shared) for pin in cell.inputs))
    return list(dict.fromkeys(states))


def arc_state(cell, arc, level):
    return group_state(cell, (arc.name,), level)


def group_state(cell, names, level):
    side = cell.side_of(names)
    return tuple(side[pin] if pin in side else level for pin in cell.inputs)


# The states of Liberty, then those before and after each transient's edges,
# whose leakage comes off its energy.
def measured_states(cell):
    states = leakage_states(cell)
    for group in cell.groups:
        states += [group_state(cell, group, 0), group_state(cell, group, 1)]
    return list(dict.fromkeys(states))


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
    return f"{'out' if port in cell.outputs else 'in'}_{port.lower()}"


def _steady(level, vdd):
    value = f"{level * vdd:g}"
    return f"[ 0 {value} 1 {value} ]"


def _edges(step, vdd):
    points = [(0, 0), (START_NS, 0), (START_NS + step.ramp, vdd), (step.fall_start, vdd),
              (step.fall_start + step.ramp, 0)]
    return "[ " + " ".join(f"{_seconds(moment)} {level:g}" for moment, level in points) + " ]"


def _load(output):
    return f"cload_{output.lower()}"


def step_commands(cell, corner, step):
    vdd = corner.vdd
    key = step.key
    arcs = [cell.arcs[name] for name in step.arcs]
    side = cell.side_of(step.arcs)
    half = DELAY_SHARE * vdd
    low = SLEW_LOW * vdd
    high = SLEW_HIGH * vdd
    rise = _seconds(START_NS)
    fall = _seconds(step.fall_start)
    stop = _seconds(step.stop)
    lines = [f'echo "{STEP_MARK}{step.describe(cell)}"', "destroy all"]
    for pin in cell.inputs:
        if pin in side:
            lines.append(f"alter @v{pin.lower()}[pwl] = {_steady(side[pin], vdd)}")
        else:
            lines.append(f"alter @v{pin.lower()}[pwl] = {_edges(step, vdd)}")
    lines += [f"alter {_load(output)} = {step.load * 1e-15:g}" for output in cell.outputs]
    lines.append(spice.transient(step.stop, STEP_NS * 1e3, reset=False))
    for arc in arcs:
        own = step.key_of(arc.name)
        source = f"v{arc.pin.lower()}"
        pin = _node(cell, arc.pin)
        out = _node(cell, arc.output)
        lines += [
            f"meas tran {own}_delay_rise trig v({pin}) val={half:g} rise=1 targ v({out}) val={half:g} rise=1",
            f"meas tran {own}_delay_fall trig v({pin}) val={half:g} fall=1 targ v({out}) val={half:g} fall=1",
            f"meas tran {own}_slew_rise trig v({out}) val={low:g} rise=1 targ v({out}) val={high:g} rise=1",
            f"meas tran {own}_slew_fall trig v({out}) val={high:g} fall=1 targ v({out}) val={low:g} fall=1",
        ]
        if arc is arcs[0]:
            lines += [
                f"meas tran {key}_supply_rise integ i(vsupply) from={rise} to={fall}",
                f"meas tran {key}_supply_fall integ i(vsupply) from={fall} to={stop}",
            ]
        lines += [
            f"meas tran {own}_input_rise integ i({source}) from={rise} to={fall}",
            f"meas tran {own}_input_fall integ i({source}) from={fall} to={stop}",
            f"meas tran {own}_high find v({out}) at={fall}",
        ]
        if arc is arcs[0]:
            lines.append(f"let {key}_end = time[length(time) - 1]")
        lines.append(f"let {own}_low = v({out})[length(time) - 1]")
    for output, level in step.quiet:
        node = _node(cell, output)
        name = f"{key}_quiet_{output.lower()}"
        lines += [
            f"meas tran {name} {'min' if level else 'max'} v({node})",
            f"meas tran {name}_fall find v({node}) at={fall}",
            f"let {name}_end = v({node})[length(time) - 1]",
        ]
    lines.append(spice.echo_figures({name: name for name in step_figures(step)}))
    return lines


ARC_FIGURES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "input_rise", "input_fall", "high", "low")


def step_figures(step):
    names = [f"{step.key}_{name}" for name in ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "supply_rise",
                                               "supply_fall", "input_rise", "input_fall", "high", "end", "low")]
    for arc in step.partners:
        names += [f"{step.key_of(arc)}_{name}" for name in ARC_FIGURES]
    for output, _ in step.quiet:
        names += [f"{step.key}_quiet_{output.lower()}{moment}" for moment in ("", "_fall", "_end")]
    return names


def charge_commands(cell, corner, step):
    vdd = corner.vdd
    key = step.key
    source = f"v{step.pin.lower()}"
    fall = _seconds(step.fall_start)
    stop = _seconds(step.stop)
    lines = [f'echo "{STEP_MARK}{step.describe(cell)}"', "destroy all"]
    for pin in cell.inputs:
        if pin == step.pin:
            lines.append(f"alter @{source}[pwl] = {_edges(step, vdd)}")
        else:
            lines.append(f"alter @v{pin.lower()}[pwl] = {_steady(step.level, vdd)}")
    lines += [f"alter {_load(output)} = {step.load * 1e-15:g}" for output in cell.outputs]
    lines += [
        spice.transient(step.stop, STEP_NS * 1e3, reset=False),
        f"meas tran {key}_input_rise integ i({source}) from={_seconds(START_NS)} to={fall}",
        f"meas tran {key}_input_fall integ i({source}) from={fall} to={stop}",
        f"let {key}_end = time[length(time) - 1]",
    ]
    for output in cell.outputs:
        node = _node(cell, output)
        lines += [
            f"meas tran {key}_{output.lower()}_high find v({node}) at={fall}",
            f"let {key}_{output.lower()}_low = v({node})[length(time) - 1]",
        ]
    lines.append(spice.echo_figures({name: name for name in charge_figures(cell, step)}))
    return lines


def charge_figures(cell, step):
    names = [f"{step.key}_{name}" for name in ("input_rise", "input_fall", "end")]
    for output in cell.outputs:
        names += [f"{step.key}_{output.lower()}_{moment}" for moment in ("high", "low")]
    return names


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
        "* CELL, SUPPLY, INPUTS AND LOADS",
        f"Vsupply vpwr 0 {vdd:g}",
        *[f"V{pin.lower()} {_node(cell, pin)} 0 PWL(0 {vdd:g} 1 {vdd:g})" for pin in cell.inputs],
        f"Xcell {' '.join(_node(cell, port) for port in cell.ports)} {cell.name}",
        *[f"{_load(output)} {_node(cell, output)} 0 {grid.loads[0]:g}f" for output in cell.outputs],
        "",
        ".control",
    ]
    for step in arc_steps(cell, grid):
        lines += step_commands(cell, corner, step)
    for step in charge_steps(cell):
        lines += charge_commands(cell, corner, step)
    for levels in measured_states(cell):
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


def run_problem(figures, names, step):
    missing = [name for name in names if name not in figures]
    if missing:
        return f"{', '.join(missing)} not measured"
    end = figures[f"{step.key}_end"]
    if abs(end * 1e9 - step.stop) > END_SHARE * step.stop:
        return f"the transient stopped at {end * 1e9:.6g} ns, not {step.stop:.6g} ns"
    return None


def step_problem(figures, step, vdd):
    problem = run_problem(figures, step_figures(step), step)
    if problem is not None:
        return problem
    for arc in step.arcs:
        value = {name: figures[f"{step.key_of(arc)}_{name}"] for name in ARC_FIGURES}
        output = f"the output of {arc}" if step.partners else "the output"
        if value["high"] < (1 - SETTLED_SHARE) * vdd:
            return f"{output} reached {value['high']:.4g} V, not the upper rail, before the input fell"
        if value["low"] > SETTLED_SHARE * vdd:
            return f"{output} fell to {value['low']:.4g} V, not the lower rail, by the end"
        for edge in ("rise", "fall"):
            if value[f"slew_{edge}"] <= 0:
                return f"{edge} transition of {value[f'slew_{edge}']:.4g} s of {output} is not positive"
    for output, level in step.quiet:
        name = f"{step.key}_quiet_{output.lower()}"
        rail = level * vdd
        if abs(figures[name] - rail) > GLITCH_SHARE * vdd:
            return f"{output} {'fell' if level else 'rose'} to {figures[name]:.4g} V, beyond the glitch it may show"
        for moment, when in (("_fall", "when the input fell"), ("_end", "at the end")):
            if abs(figures[name + moment] - rail) > SETTLED_SHARE * vdd:
                return (f"{output} stood at {figures[name + moment]:.4g} V {when}, "
                        f"off the {'upper' if level else 'lower'} rail it should hold")
    return None


def charge_problem(cell, figures, step, vdd):
    problem = run_problem(figures, charge_figures(cell, step), step)
    if problem is not None:
        return problem
    for output, before, after in step.outputs(cell):
        for moment, level, when in (("high", after, "when the input fell"), ("low", before, "at the end")):
            value = figures[f"{step.key}_{output.lower()}_{moment}"]
            if abs(value - level * vdd) > SETTLED_SHARE * vdd:
                return f"{output} stood at {value:.4g} V {when}, off the {'upper' if level else 'lower'} rail"
    rise = -figures[f"{step.key}_input_rise"]
    fall = figures[f"{step.key}_input_fall"]
    if rise <= 0 or fall <= 0:
        return f"input charge gives {rise / vdd * 1e15:.4g} and {fall / vdd * 1e15:.4g} fF, not positive"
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
    vdd = corner.corner.vdd
    steps = [(step.describe(cell), step_problem(figures, step, vdd)) for step in arc_steps(cell, grid)]
    steps += [(step.describe(cell), charge_problem(cell, figures, step, vdd)) for step in charge_steps(cell)]
    steps += [(leakage_step(cell, levels), leakage_problem(figures, levels)) for levels in measured_states(cell)]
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
    for step in charge_steps(cell):
        problem = charge_problem(cell, figures, step, vdd)
        if problem is not None:
            raise failure(cell.name, name, step.describe(cell), problem)

    measured = {}
    for levels in measured_states(cell):
        problem = leakage_problem(figures, levels)
        if problem is not None:
            raise failure(cell.name, name, leakage_step(cell, levels), problem)
        measured[levels] = figures[state_key(levels)] * vdd

    def table():
        return [[None] * len(grid.loads) for _ in grid.transitions]

    timing = {arc: {kind: table() for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
              for arc in cell.arcs}
    energy = {arc: {"rise_power": table(), "fall_power": table()} for arc in cell.arcs}
    charges = {}
    for step in steps:
        for arc in step.arcs:
            value = {figure: figures[f"{step.key_of(arc)}_{figure}"] for figure in ARC_FIGURES}
            for kind, figure in (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"),
                                 ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall")):
                timing[arc][kind][step.row][step.column] = value[figure] * 1e9

        # The supply charges the loads only while the outputs rise. Arcs that
        # share a transient share its energy evenly.
        count = len(step.arcs)
        high = measured[group_state(cell, step.arcs, 1)]
        low = measured[group_state(cell, step.arcs, 0)]
        rise_window = (step.fall_start - START_NS) * 1e-9
        fall_window = (step.stop - step.fall_start) * 1e-9
        load = step.load * 1e-15
        energies = {
            "rise_power": (-vdd * figures[f"{step.key}_supply_rise"] - high * rise_window) / count - load * vdd ** 2,
            "fall_power": (-vdd * figures[f"{step.key}_supply_fall"] - low * fall_window) / count,
        }
        # An input that feeds several outputs couples to VPWR in each of their
        # stages, and that charge flows back into the supply while the input
        # rises, so its rise_power can be negative. Such arcs are held to a
        # positive sum over both edges instead.
        if len(cell.pin_arcs(cell.arcs[step.arc].pin)) > 1:
            checks = {"rise_power plus fall_power": sum(energies.values())}
        else:
            checks = energies
        for kind, joules in checks.items():
            if joules <= 0:
                raise failure(cell.name, name, step.describe(cell), f"{kind} of {joules * 1e15:.4g} fJ is not positive")
        for arc in step.arcs:
            for kind, joules in energies.items():
                energy[arc][kind][step.row][step.column] = joules * 1e15

        if (step.transition, step.load) == (SPEC_TRANSITION_NS, SPEC_LOAD_FF):
            for arc in step.arcs:
                rise = -figures[f"{step.key_of(arc)}_input_rise"] / vdd * 1e15
                fall = figures[f"{step.key_of(arc)}_input_fall"] / vdd * 1e15
                if rise <= 0 or fall <= 0:
                    raise failure(cell.name, name, step.describe(cell),
                                  f"input charge of {cell.arcs[arc].pin} gives {rise:.4g} and {fall:.4g} fF, "
                                  "not positive")
                charges.setdefault(cell.arcs[arc].pin, []).append((rise, fall))
    for step in charge_steps(cell):
        charges[step.pin].append((-figures[f"{step.key}_input_rise"] / vdd * 1e15,
                                  figures[f"{step.key}_input_fall"] / vdd * 1e15))

    # An input with several arcs takes the largest charge of each edge over
    # its states, and gives the range from the least.
    capacitance = {pin: largest_charge(pairs) for pin, pairs in charges.items()}
    ranges = {pin: charge_range(pairs) for pin, pairs in charges.items() if len(pairs) > 1}
    leakage = {levels: measured[levels] * 1e12 for levels in leakage_states(cell)}
    return CellViews(cell, corner, timing, energy, capacitance, leakage, transients, grid, ranges or None)


def largest_charge(pairs):
    return max(rise for rise, _ in pairs), max(fall for _, fall in pairs)


def charge_range(pairs):
    rises = [rise for rise, _ in pairs]
    falls = [fall for _, fall in pairs]
    return (min(rises), max(rises)), (min(falls), max(falls))


# RUN

def characterise_cell(cell, corner, options, grid=None, runs=None, prefix="characterise", netlist=None,
                      pdk_root=None):
    name = corner.corner.name
    grid = grid or cell_grid(cell)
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
    return cell_views(cell, corner, grid, figures, len(steps_of(cell, grid)))


def default_workers(jobs):
    return max(1, min(jobs, len(os.sched_getaffinity(0))))


def characterise(cells, corners, options, grid=None, runs=None, prefix="characterise", workers=None,
                 pdk_root=None):
    jobs = [(cell, corner) for corner in corners for cell in cells]
    workers = workers or default_workers(len(jobs))

    # Cells with the most arcs start first, so that no long run is left alone at the end.
    jobs.sort(key=lambda job: -len(job[0].arcs))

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
        ]
        if views.capacitance_range and pin in views.capacitance_range:
            for edge, (least, largest) in zip(("rise", "fall"), views.capacitance_range[pin]):
                lines.append(f"      {edge}_capacitance_range ({_number(least)}, {_number(largest)});")
        lines += ["    }"]
    for output in cell.outputs:
        arcs = [arc for arc in cell.arcs.values() if arc.output == output]
        lines += [
            f"    pin ({output}) {{",
            "      direction : output;",
            f'      function : "{cell.functions[output]}";',
            f'      related_power_pin : "{SUPPLY}";',
            f'      related_ground_pin : "{GROUND}";',
            f"      max_capacitance : {_number(max(grid.loads))};",
        ]
        for arc in arcs:
            lines += [
                "      timing () {",
                f'        related_pin : "{arc.pin}";',
                "        timing_sense : positive_unate;",
                "        timing_type : combinational;",
            ]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += _table(kind, delay_template, views.timing[arc.name][kind], 8)
            lines += ["      }"]
        for arc in arcs:
            lines += [
                "      internal_power () {",
                f'        related_pin : "{arc.pin}";',
                f'        related_pg_pin : "{SUPPLY}";',
            ]
            for kind in ("rise_power", "fall_power"):
                lines += _table(kind, energy_template, views.energy[arc.name][kind], 8)
            lines += ["      }"]
        lines += ["    }"]
    lines += ["  }"]
    return lines


def _names(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def _comment(text):
    lines = textwrap.wrap(text, 96, initial_indent="/* ", subsequent_indent="   ")
    lines[-1] += " */"
    return lines


def _cell_notes(cell):
    notes = []
    if len(cell.outputs) > 1:
        notes.append(
            f"{cell.name} has {len(cell.outputs)} outputs. Each of its arcs is taken with the other inputs "
            "of the arc's output at the levels that let it through.")
        sets = {}
        for group in cell.groups:
            if len(group) > 1:
                outputs = tuple(cell.arcs[name].output for name in group)
                sets.setdefault(outputs, []).append(_names(cell.arcs[name].pin for name in group))
        for outputs, pins in sets.items():
            listed = pins[0] if len(pins) == 1 else f"{', from '.join(pins[:-1])} and from {pins[-1]}"
            notes.append(
                f"The arcs from {listed} are taken in one transient for each set, with every input that the "
                f"set does not need low. {_names(outputs)} all switch, each into its own load. Each arc has its "
                f"own delay, transition and pin charge, and internal_power gives it 1/{len(outputs)} of the "
                "transient's energy, less the C V^2 of one load where the outputs rise.")
        notes.append("Every other arc is taken alone with every other input low, so that one output switches "
                     "and internal_power charges one load.")
        for pin in shared_inputs(cell):
            arcs = cell.pin_arcs(pin)
            high = [other for other, level in arcs[0].side.items() if level]
            notes.append(
                f"{pin} has one arc to each of {_names(arc.output for arc in arcs)}, and {pin} to "
                f"{arcs[0].output} is taken with only {_names(high)} high. Its rise_power can be negative, "
                f"because its coupling to {SUPPLY} in every stage it feeds returns charge to the supply while "
                f"it rises. Its pin charge is also taken with every other input low, when no output switches, "
                f"and with every other input high, when every output switches. The capacitance of {pin} is "
                f"its largest charge over these states and its arcs' states, and rise_capacitance_range and "
                f"fall_capacitance_range run from the least to the largest.")
    if len(cell.inputs) > FULL_LEAKAGE_INPUTS:
        shared = shared_inputs(cell)
        kinds = ["every input low", "every input high", "each output's own inputs high with the rest low"]
        if shared:
            kinds.append(f"{_names(shared)} low with every other input high")
        notes.append(
            f"Of the {2 ** len(cell.inputs)} input states of {cell.name}, leakage_power lists "
            f"{len(leakage_states(cell))} and cell_leakage_power is their mean. They are "
            f"{', '.join(kinds[:-1])}, and {kinds[-1]}.")
    return notes


def liberty_text(corner, cell_views_list, grid=None):
    spec = corner.corner
    name = Path(corner.library).stem

    # One pair of templates for each grid in the library
    grids = [views.grid or grid or cell_grid(views.cell) for views in cell_views_list]
    templates = {}
    for chosen in grids:
        if templates.setdefault(chosen.size, chosen) != chosen:
            raise CharacteriseError(f"{corner.library}: two grids of {chosen.size} points")

    netlists = ", ".join(
        os.path.relpath(EXTRACTED / f"{views.cell.name}.spice", ROOT) for views in cell_views_list)
    lines = [
        f"/* Generated by {GENERATOR} from {netlists}.",
        "   Do not edit; characterise again instead. */",
        f"/* Process {spec.process}, {spec.vdd:g} V, {spec.temp:g} C. */",
        "/* The driver is a straight ramp from rail to rail. Delays are taken at 50 % of the swing and",
        "   transitions from 20 % to 80 %, which index_1 also gives.",
        "   cell_leakage_power is the mean of leakage_power, which lists all input states of a cell of up",
        f"   to {FULL_LEAKAGE_INPUTS} inputs ({2 ** FULL_LEAKAGE_INPUTS} states).",
        "   internal_power is the supply energy over the edge less leakage over the same window and less",
        "   the load's C V^2 where the supply charges the load (output rising).",
        f"   Pin capacitance is charge over swing at {SPEC_TRANSITION_NS:g} ns and {SPEC_LOAD_FF:g} fF, and",
        "   capacitance is the larger of rise_capacitance and fall_capacitance. */",
    ]
    if len(templates) > 1:
        uses = []
        for size, chosen in templates.items():
            cells = [views.cell.name for views, own in zip(cell_views_list, grids) if own == chosen]
            uses.append(f"{_names(cells)} {'takes' if len(cells) == 1 else 'take'} the {len(chosen.transitions)} "
                        f"by {len(chosen.loads)} grid of delay_{size} and energy_{size}.")
        lines += _comment(" ".join(uses))
    for views in cell_views_list:
        for note in _cell_notes(views.cell):
            lines += _comment(note)
    lines += [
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
    ]
    for size, chosen in templates.items():
        lines += [
            f"  lu_table_template (delay_{size}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({_index(chosen.transitions)});",
            f"    index_2 ({_index(chosen.loads)});",
            "  }",
            f"  power_lut_template (energy_{size}) {{",
            "    variable_1 : input_transition_time;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({_index(chosen.transitions)});",
            f"    index_2 ({_index(chosen.loads)});",
            "  }",
        ]
    for views, chosen in zip(cell_views_list, grids):
        lines += _cell_text(views, chosen, f"delay_{chosen.size}", f"energy_{chosen.size}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_libraries(cells, corners, views, folder=None, grid=None):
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
