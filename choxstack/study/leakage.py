import argparse
import itertools
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from choxstack import spice
from choxstack.study import topology
from choxstack.study.topology import INPUTS, OUTPUT, PORTS

ROOT = spice.ROOT
CELL = "chox_and4a"  # when the command names none
EXTRACTED = ROOT / "build" / "extracted"
STUDY = ROOT / "build" / "study"
RUNS = ROOT / "build" / "runs"
SUPPLY = "3v3"
CORNERS = ("tt", "ff")
VECTORS = list(itertools.product((0, 1), repeat=len(INPUTS)))

RAIL_SHARE = 0.1  # of VDD, the farthest an input may sit from its rail
RELATIVE_TOLERANCE = 0.01
ABSOLUTE_TOLERANCE_PA = 0.01

SLEEP = "sleep"
UNMARKED = "-"
LEADING = ("vector", "i_vpwr_pa", "p_static_pw")
STACK_COLUMN = re.compile(r"i_((?:nfet|pfet)_\S+)_pa")
NODE_COLUMN = re.compile(r"v_(\S+)_v")


class LeakageError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str  # input levels, A first
    current: float  # pA
    power: float  # pW
    stacks: dict  # stack name: pA through its position nearest the output
    voltages: dict  # node: V
    mark: str


@dataclass(frozen=True)
class Table:
    cell: str
    corner: str
    vdd: float
    temp: float
    stacks: tuple  # stack names, in column order
    nodes: tuple  # internal nodes, in column order
    rows: dict  # key: Row
    source: str


# NETLIST

def netlist_path(cell):
    return EXTRACTED / f"{cell}.spice"


def read_netlist(path, cell):
    try:
        return topology.read_slice(path, cell)
    except topology.TopologyError as error:
        raise LeakageError(str(error)) from None


def channel_current(instance, device):
    # The kit wraps each FET in a subcircuit around one BSIM4 instance named
    # after the model. ngspice gives that instance's channel current as a
    # magnitude, so the netlist's choice of drain does not change the figure.
    return f"@m.{instance}.{device.name.lower()}.m{device.model}[id]"


def nearest_current(instance, stack):
    return " + ".join(channel_current(instance, device) for device in stack.nearest)


# COLUMNS

def probed(nodes):
    return (*INPUTS, *nodes, OUTPUT)


def stack_column(name):
    return f"i_{name}_pa"


def node_column(node):
    return f"v_{node.lower() if node in PORTS else node}_v"


def columns(stacks, nodes):
    return (*LEADING, *[stack_column(name) for name in stacks], *[node_column(node) for node in probed(nodes)],
            "mark")


def read_columns(path, line):
    fields = line.split()
    inputs = [node_column(pin) for pin in INPUTS]
    tail = [node_column(OUTPUT), "mark"]
    problem = LeakageError(f"{path}:5: columns are not {' '.join(LEADING)}, i_STACK_pa for each stack, "
                           f"{' '.join(inputs)}, v_NODE_v for each internal node, {' '.join(tail)}")
    if tuple(fields[:len(LEADING)]) != LEADING or fields[-len(tail):] != tail:
        raise problem
    middle = fields[len(LEADING):-len(tail)]
    if inputs[0] not in middle:
        raise problem
    start = middle.index(inputs[0])
    if middle[start:start + len(inputs)] != inputs:
        raise problem
    stacks = [STACK_COLUMN.fullmatch(field) for field in middle[:start]]
    nodes = [NODE_COLUMN.fullmatch(field) for field in middle[start + len(inputs):]]
    if not stacks or None in stacks or None in nodes:
        raise problem
    stacks = tuple(match[1] for match in stacks)
    nodes = tuple(match[1] for match in nodes)
    spelled = [name.lower() for name in (*PORTS, *nodes)]
    if len(set(stacks)) != len(stacks) or len(set(spelled)) != len(spelled):
        raise LeakageError(f"{path}:5: a stack or node column is given twice")
    return stacks, nodes


# LEVELS

def level(voltage, vdd, what):
    if abs(voltage) <= RAIL_SHARE * vdd:
        return "0"
    if abs(voltage - vdd) <= RAIL_SHARE * vdd:
        return "1"
    raise LeakageError(f"{what} sits at {voltage:.4g} V, on neither rail of {vdd:g} V")


def vector_key(levels):
    return "".join(str(value) for value in levels)


def read_key(voltages, vdd, what):
    return "".join(level(voltage, vdd, f"{what}, input {pin},") for pin, voltage in zip(INPUTS, voltages))


def tolerance(copy):
    return max(RELATIVE_TOLERANCE * abs(copy), ABSOLUTE_TOLERANCE_PA)


# TABLE SESSION

def _pin_node(pin):
    return f"in_{pin.lower()}"


def _probe(node):
    if node in INPUTS:
        return _pin_node(node)
    return "x" if node == OUTPUT else f"xcell.{node}"


# Vectors are numbered rather than named after nets. Magic names an
# unlabelled net like a_n12_34#, and the figure reader of spice.py takes
# word characters and dots only.
def step_names(step, stacks, nodes):
    names = {"i_vpwr": f"step{step}_i_vpwr"}
    names.update({("i", name): f"step{step}_i_stack{number}" for number, name in enumerate(stacks)})
    names.update({("v", pin): f"step{step}_v_{pin.lower()}" for pin in INPUTS})
    names.update({("v", node): f"step{step}_v_node{number}" for number, node in enumerate(nodes)})
    names[("v", OUTPUT)] = f"step{step}_v_{OUTPUT.lower()}"
    return names


def table_deck(corner, found, netlist, options=None):
    vdd = corner.vdd
    lines = [
        spice.deck_header(f"{found.cell} leakage at {corner.name}, {vdd:g} V, {corner.temp:g} C", corner, options),
        f'.include "{netlist}"',
        "",
        "* CELL, SUPPLY AND INPUTS",
        f"Vpwr vpwr 0 {vdd:g}",
        *[f"V{pin.lower()} {_pin_node(pin)} 0 0" for pin in INPUTS],
        f"Xcell {' '.join(_pin_node(pin) for pin in INPUTS)} x vpwr 0 {found.cell}",
        "",
        ".control",
    ]
    for step, levels in enumerate(VECTORS):
        names = step_names(step, found.stack_names, found.nodes)
        lines += [f"alter v{pin.lower()} dc = {value * vdd:g}" for pin, value in zip(INPUTS, levels)]
        lines += [
            "op",
            f"let {names['i_vpwr']} = -i(vpwr)",
            *[f"let {names[('i', stack.name)]} = {nearest_current('xcell', stack)}" for stack in found.stacks],
            *[f"let {names[('v', node)]} = v({_probe(node)})" for node in probed(found.nodes)],
            spice.echo_figures({name: name for name in names.values()}),
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def table_figures(stacks, nodes):
    return [name for step in range(len(VECTORS)) for name in step_names(step, stacks, nodes).values()]


def sleep_mark(key):
    return SLEEP if set(key) == {"0"} else UNMARKED


def table_rows(figures, stacks, nodes, vdd, source):
    rows = {}
    for step in range(len(VECTORS)):
        names = step_names(step, stacks, nodes)
        key = read_key([figures[names[("v", pin)]] for pin in INPUTS], vdd, f"{source}: step {step}")
        if key in rows:
            raise LeakageError(f"{source}: vector {key} read back twice, the inputs did not follow the steps")
        current = figures[names["i_vpwr"]] * 1e12
        if current <= 0:
            raise LeakageError(f"{source}: VPWR current {current:.4g} pA at {key} is not positive")
        voltages = {node: figures[names[("v", node)]] for node in probed(nodes)}
        nearest = {name: figures[names[("i", name)]] * 1e12 for name in stacks}
        # Static power as in "Static Dissipation" of "Circuit
        # Characterization and Performance Estimation".
        rows[key] = Row(key, current, current * vdd, nearest, voltages, sleep_mark(key))
    return rows


def measure_table(cell, corner, netlist=None, runs=RUNS, options=None):
    netlist = Path(netlist or netlist_path(cell))
    found = read_netlist(netlist, cell)
    run_dir = Path(runs) / f"leakage_{cell}_{corner.name}_{corner.vdd:g}v"
    deck = table_deck(corner, found, netlist.resolve(), options)
    try:
        figures = spice.run(run_dir, deck, table_figures(found.stack_names, found.nodes))
    except spice.SpiceError as error:
        raise LeakageError(f"{corner.name}: {error}") from None
    source = str(run_dir / "deck.spice")
    rows = table_rows(figures, found.stack_names, found.nodes, corner.vdd, source)
    return Table(cell, corner.name, corner.vdd, corner.temp, found.stack_names, found.nodes, rows, source)


# TABLE FILE

def _number(value):
    return f"{value:.6g}"


def format_table(table):
    lines = [f"cell {table.cell}", f"corner {table.corner}", f"vdd_v {table.vdd:g}", f"temp_c {table.temp:g}",
             " ".join(columns(table.stacks, table.nodes))]
    for key in sorted(table.rows):
        row = table.rows[key]
        values = [row.current, row.power, *[row.stacks[name] for name in table.stacks],
                  *[row.voltages[node] for node in probed(table.nodes)]]
        lines.append(" ".join([key, *[_number(value) for value in values], row.mark]))
    return "\n".join(lines) + "\n"


def table_path(cell, corner_name, study=STUDY, supply=SUPPLY):
    suffix = "" if supply == SUPPLY else f"_{supply}"
    return Path(study) / f"leakage_{cell}_{corner_name}{suffix}.txt"


def _setting(path, number, line, name):
    fields = line.split()
    if len(fields) != 2 or fields[0] != name:
        raise LeakageError(f"{path}:{number}: expected '{name} VALUE', found {line!r}")
    return fields[1]


def _float(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise LeakageError(f"{path}:{number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LeakageError(f"{path}:{number}: {text!r} is not finite")
    return value


def read_table(path):
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise LeakageError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LeakageError(f"{path}: unreadable ({error})") from None
    if len(lines) < 5:
        raise LeakageError(f"{path}: {len(lines)} lines, too short for a leakage table")

    cell = _setting(path, 1, lines[0], "cell")
    corner = _setting(path, 2, lines[1], "corner")
    vdd = _float(path, 3, _setting(path, 3, lines[2], "vdd_v"))
    temp = _float(path, 4, _setting(path, 4, lines[3], "temp_c"))
    stacks, nodes = read_columns(path, lines[4])
    width = len(columns(stacks, nodes))

    rows = {}
    for number, line in enumerate(lines[5:], start=6):
        fields = line.split()
        if len(fields) != width:
            raise LeakageError(f"{path}:{number}: {len(fields)} fields, not {width}: {line!r}")
        key, *numbers, mark = fields
        if not re.fullmatch(f"[01]{{{len(INPUTS)}}}", key):
            raise LeakageError(f"{path}:{number}: vector {key!r} is not {len(INPUTS)} levels of 0 or 1")
        if key in rows:
            raise LeakageError(f"{path}:{number}: vector {key} given twice")
        if mark not in (SLEEP, UNMARKED):
            raise LeakageError(f"{path}:{number}: mark {mark!r} is neither {SLEEP} nor {UNMARKED}")
        values = [_float(path, number, text) for text in numbers]
        current, power = values[:2]
        nearest = dict(zip(stacks, values[2:2 + len(stacks)]))
        voltages = dict(zip(probed(nodes), values[2 + len(stacks):]))
        rows[key] = Row(key, current, power, nearest, voltages, mark)
    return Table(cell, corner, vdd, temp, stacks, nodes, rows, str(path))


# PER-VECTOR RERUN

def copy_names(copy):
    names = {"i_vpwr": f"copy{copy}_i_vpwr"}
    names.update({pin: f"copy{copy}_v_{pin.lower()}" for pin in INPUTS})
    return names


# Each vector has a copy of the cell with its own supply, so no operating
# point starts from another vector's solution, and one ngspice process
# serves all sixteen.
def rerun_deck(corner, cell, netlist, options=None):
    vdd = corner.vdd
    lines = [
        spice.deck_header(f"{cell} per-vector leakage at {corner.name}, {vdd:g} V, {corner.temp:g} C",
                          corner, options),
        f'.include "{netlist}"',
        "",
        "* ONE COPY PER VECTOR, EACH WITH ITS OWN SUPPLY AND INPUTS",
    ]
    for copy, levels in enumerate(VECTORS):
        nodes = [f"in{copy}_{pin.lower()}" for pin in INPUTS]
        lines += [f"Vpwr{copy} vpwr{copy} 0 {vdd:g}"]
        lines += [f"V{node} {node} 0 {value * vdd:g}" for node, value in zip(nodes, levels)]
        lines += [f"Xcopy{copy} {' '.join(nodes)} x{copy} vpwr{copy} 0 {cell}"]
    lines += ["", ".control", "op"]
    for copy in range(len(VECTORS)):
        names = copy_names(copy)
        lines.append(f"let {names['i_vpwr']} = -i(vpwr{copy})")
        lines += [f"let {names[pin]} = v(in{copy}_{pin.lower()})" for pin in INPUTS]
    lines += [spice.echo_figures({name: name for name in rerun_figures()}), "quit", ".endc", ".end"]
    return "\n".join(lines)


def rerun_figures():
    return [name for copy in range(len(VECTORS)) for name in copy_names(copy).values()]


def copy_currents(figures, vdd, source):
    copies = {}
    for copy in range(len(VECTORS)):
        names = copy_names(copy)
        key = read_key([figures[names[pin]] for pin in INPUTS], vdd, f"{source}: copy {copy}")
        if key in copies:
            raise LeakageError(f"{source}: two copies read back as vector {key}")
        copies[key] = figures[names["i_vpwr"]] * 1e12
        if copies[key] <= 0:
            raise LeakageError(f"{source}: VPWR current {copies[key]:.4g} pA of copy {key} is not positive")
    return copies


def measure_copies(cell, corner, netlist=None, runs=RUNS, options=None):
    netlist = Path(netlist or netlist_path(cell))
    read_netlist(netlist, cell)
    run_dir = Path(runs) / f"leakage_rerun_{cell}_{corner.name}_{corner.vdd:g}v"
    try:
        figures = spice.run(run_dir, rerun_deck(corner, cell, netlist.resolve(), options), rerun_figures())
    except spice.SpiceError as error:
        raise LeakageError(f"{corner.name}: {error}") from None
    return copy_currents(figures, corner.vdd, str(run_dir / "deck.spice"))


# COMPARISON

def compare(table, copies):
    corner = table.corner
    problems = []
    for key in sorted(set(copies) - set(table.rows)):
        problems.append(f"{corner} row {key}: missing from {table.source}")
    for key in sorted(set(table.rows) - set(copies)):
        problems.append(f"{corner} row {key}: in {table.source} but no copy was run for it")
    for key in sorted(set(table.rows) & set(copies)):
        value, copy = table.rows[key].current, copies[key]
        if abs(value - copy) > tolerance(copy):
            problems.append(f"{corner} row {key}: table {value:.6g} pA, copy {copy:.6g} pA, "
                            f"apart by more than {tolerance(copy):.4g} pA")

    # The sleep copy is the one whose inputs all read back low, found here
    # and not taken from the code that marks the table.
    sleep = [key for key in copies if "1" not in key]
    marked = [key for key, row in table.rows.items() if row.mark == SLEEP]
    if len(sleep) != 1:
        problems.append(f"{corner}: {len(sleep)} copies with every input low, not one")
    elif not marked:
        problems.append(f"{corner}: no row marked {SLEEP}")
    else:
        for key in sorted(marked):
            if key != sleep[0]:
                problems.append(f"{corner}: sleep mark on {key}, not on {sleep[0]}")
            value, copy = table.rows[key].current, copies[sleep[0]]
            if abs(value - copy) > tolerance(copy):
                problems.append(f"{corner}: sleep row {key} carries {value:.6g} pA, "
                                f"the {sleep[0]} copy {copy:.6g} pA")
    return problems


def layout_problems(table, found, what):
    problems = []
    if table.stacks != found.stack_names:
        problems.append(f"{what}: {table.source} has the stacks {' '.join(table.stacks)}, "
                        f"{found.source} has {' '.join(found.stack_names)}")
    if table.nodes != found.nodes:
        problems.append(f"{what}: {table.source} has the nodes {' '.join(table.nodes)}, "
                        f"{found.source} has {' '.join(found.nodes)}")
    return problems


def check_corner(cell, corner, table_file, netlist=None, runs=RUNS, options=None):
    table = read_table(table_file)
    if table.cell != cell:
        return [f"{corner.name}: {table_file} is for {table.cell}, not {cell}"]
    if table.corner != corner.name or table.vdd != corner.vdd or table.temp != corner.temp:
        return [f"{corner.name}: {table_file} is for {table.corner}, {table.vdd:g} V, {table.temp:g} C, "
                f"not {corner.name}, {corner.vdd:g} V, {corner.temp:g} C"]
    netlist = Path(netlist or netlist_path(cell))
    problems = layout_problems(table, read_netlist(netlist, cell), corner.name)
    if problems:
        return problems
    return compare(table, measure_copies(cell, corner, netlist, runs, options))


# COMMAND

def _corners(supply=SUPPLY, names=CORNERS):
    return [spice.find_corner(supply, name) for name in names]


def parallel(job, corners):
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        futures = [pool.submit(job, corner) for corner in corners]
    results, errors = [], []
    for future in futures:
        try:
            results.append(future.result())
        except (LeakageError, spice.SpiceError) as error:
            errors.append(str(error))
    return results, errors


def write_tables(cell, study=STUDY, netlist=None, supply=SUPPLY, names=CORNERS):
    tables, errors = parallel(lambda corner: measure_table(cell, corner, netlist), _corners(supply, names))
    if errors:
        raise LeakageError("\n".join(errors))
    Path(study).mkdir(parents=True, exist_ok=True)
    for table in tables:
        text = format_table(table)
        table_path(cell, table.corner, study, supply).write_text(text)
        print(text, end="")


def check_tables(cell, study=STUDY, netlist=None, supply=SUPPLY, names=CORNERS):
    corners = _corners(supply, names)
    results, errors = parallel(
        lambda corner: check_corner(cell, corner, table_path(cell, corner.name, study, supply), netlist), corners)
    problems = errors + [problem for found in results for problem in found]
    if problems:
        for problem in problems:
            print(problem)
        raise LeakageError(f"{len(problems)} problems in the {cell} leakage tables")
    names = " and ".join(corner.name for corner in corners)
    print(f"leakage check: every row of the {cell} {names} tables agrees with its own copy, sleep mark on "
          f"{vector_key(VECTORS[0])}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m choxstack.study.leakage")
    parser.add_argument("cell", nargs="?", default=CELL, help=f"slice in build/extracted (default {CELL})")
    parser.add_argument("--check", action="store_true", help="rerun one copy per vector and compare")
    parser.add_argument("--supply", default=SUPPLY, choices=sorted(spice.LIMITS), help=f"configuration (default {SUPPLY})")
    parser.add_argument("--corner", action="append", dest="corners", metavar="NAME",
                        help=f"corner of the configuration, again for more (default {' and '.join(CORNERS)})")
    arguments = parser.parse_args(argv)
    names = tuple(arguments.corners or CORNERS)
    try:
        if arguments.check:
            check_tables(arguments.cell, supply=arguments.supply, names=names)
        else:
            write_tables(arguments.cell, supply=arguments.supply, names=names)
    except (LeakageError, spice.SpiceError) as error:
        sys.exit(f"leakage: {error}")


if __name__ == "__main__":
    main()
