import argparse
import itertools
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from choxstack import cdl, spice

ROOT = spice.ROOT
CELL = "chox_and4a"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
STUDY = ROOT / "build" / "study"
RUNS = ROOT / "build" / "runs"
SUPPLY = "3v3"
CORNERS = ("tt", "ff")

PORTS = ("A", "B", "C", "D", "X", "VPWR", "VGND")
INPUTS = PORTS[:4]
OUTPUT = "X"
STACK_OUTPUT = "nand"
INTERNAL = ("nand", "s1", "s2", "s3")
PROBED = INTERNAL + (OUTPUT,)  # printed with the inputs
MODELS = {
    "sky130_fd_pr__nfet_g5v0d10v5": "nfet",
    "sky130_fd_pr__pfet_g5v0d10v5": "pfet",
}
GEOMETRY = ("ad", "as", "pd", "ps")
VECTORS = list(itertools.product((0, 1), repeat=len(INPUTS)))

RAIL_SHARE = 0.1  # of VDD, the farthest an input may sit from its rail
RELATIVE_TOLERANCE = 0.01
ABSOLUTE_TOLERANCE_PA = 0.01

SLEEP = "sleep"
UNMARKED = "-"
COLUMNS = (
    "vector", "i_vpwr_pa", "p_static_pw", "i_top_pa",
    *[f"v_{pin.lower()}_v" for pin in INPUTS],
    *[f"v_{node.lower()}_v" for node in PROBED],
    "mark",
)


class LeakageError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str  # input levels, A first
    current: float  # pA
    power: float  # pW
    top: float  # pA, channel current of the stack's top NMOS
    voltages: dict  # node: V
    mark: str


@dataclass(frozen=True)
class Table:
    corner: str
    vdd: float
    temp: float
    rows: dict  # key: Row
    source: str


# NETLIST

def kind(device):
    return MODELS[device.model]


def geometry(device):
    values = (device.drain_area, device.source_area, device.drain_perimeter, device.source_perimeter)
    return tuple((key, value) for key, value in zip(GEOMETRY, values) if value is not None)


def read_netlist(path=NETLIST):
    path = Path(path)
    try:
        cell = cdl.read_netlist(path, CELL)
    except cdl.CdlError as error:
        raise LeakageError(str(error)) from None
    if cell.ports != PORTS:
        raise LeakageError(f"{path}:{cell.line}: subcircuit is not {CELL} {' '.join(PORTS)}")
    for device in cell.devices:
        if device.model not in MODELS:
            raise LeakageError(f"{path}:{device.line}: {device.name} is a {device.model}, "
                               f"not a thick-oxide FET of the kit")

    devices = cell.devices
    nets = {net for device in devices for net in (device.drain, device.gate, device.source, device.body)}
    unknown = sorted(nets - set(PORTS) - set(INTERNAL))
    if unknown:
        raise LeakageError(f"{path}: devices on nets {', '.join(unknown)}, which the study does not probe")
    top_device(devices, path)
    return devices


def stack_devices(devices, source="netlist"):
    stack = [device for device in devices if kind(device) == "nfet" and device.gate in INPUTS]
    if sorted(device.gate for device in stack) != sorted(INPUTS):
        raise LeakageError(f"{source}: the NAND4 stack is not one NMOS per input")
    return stack


def top_device(devices, source="netlist"):
    top = [device for device in stack_devices(devices, source) if STACK_OUTPUT in (device.drain, device.source)]
    if len(top) != 1:
        raise LeakageError(f"{source}: {len(top)} stack NMOS reach {STACK_OUTPUT}, not one")
    return top[0]


def channel_current(instance, device):
    # The kit wraps each FET in a subcircuit around one BSIM4 instance named
    # after the model. ngspice gives that instance's channel current as a
    # magnitude, so the netlist's choice of drain does not change the figure.
    return f"@m.{instance}.{device.name.lower()}.m{device.model}[id]"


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


def step_names(step):
    names = {"i_vpwr": f"step{step}_i_vpwr", "i_top": f"step{step}_i_top"}
    names.update({pin: f"step{step}_v_{pin.lower()}" for pin in INPUTS})
    names.update({node: f"step{step}_v_{node.lower()}" for node in PROBED})
    return names


def table_deck(corner, netlist, devices, options=None):
    vdd = corner.vdd
    top = top_device(devices, netlist)
    lines = [
        spice.deck_header(f"{CELL} leakage at {corner.name}, {vdd:g} V, {corner.temp:g} C", corner, options),
        f'.include "{netlist}"',
        "",
        "* CELL, SUPPLY AND INPUTS",
        f"Vpwr vpwr 0 {vdd:g}",
        *[f"V{pin.lower()} {_pin_node(pin)} 0 0" for pin in INPUTS],
        f"Xcell {' '.join(_pin_node(pin) for pin in INPUTS)} x vpwr 0 {CELL}",
        "",
        ".control",
    ]
    for step, levels in enumerate(VECTORS):
        names = step_names(step)
        lines += [f"alter v{pin.lower()} dc = {value * vdd:g}" for pin, value in zip(INPUTS, levels)]
        lines += [
            "op",
            f"let {names['i_vpwr']} = -i(vpwr)",
            f"let {names['i_top']} = {channel_current('xcell', top)}",
            *[f"let {names[pin]} = v({_pin_node(pin)})" for pin in INPUTS],
            *[f"let {names[node]} = v({'x' if node == OUTPUT else f'xcell.{node}'})" for node in PROBED],
            spice.echo_figures({name: name for name in names.values()}),
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def table_figures():
    return [name for step in range(len(VECTORS)) for name in step_names(step).values()]


def sleep_mark(key):
    return SLEEP if set(key) == {"0"} else UNMARKED


def table_rows(figures, vdd, source):
    rows = {}
    for step in range(len(VECTORS)):
        names = step_names(step)
        key = read_key([figures[names[pin]] for pin in INPUTS], vdd, f"{source}: step {step}")
        if key in rows:
            raise LeakageError(f"{source}: vector {key} read back twice, the inputs did not follow the steps")
        current = figures[names["i_vpwr"]] * 1e12
        if current <= 0:
            raise LeakageError(f"{source}: VPWR current {current:.4g} pA at {key} is not positive")
        voltages = {pin: figures[names[pin]] for pin in INPUTS}
        voltages.update({node: figures[names[node]] for node in PROBED})
        # Static power as in "Static Dissipation" of "Circuit
        # Characterization and Performance Estimation".
        rows[key] = Row(key, current, current * vdd, figures[names["i_top"]] * 1e12, voltages, sleep_mark(key))
    return rows


def measure_table(corner, netlist=NETLIST, runs=RUNS, options=None):
    netlist = Path(netlist)
    devices = read_netlist(netlist)
    run_dir = Path(runs) / f"leakage_{corner.name}"
    deck = table_deck(corner, netlist.resolve(), devices, options)
    try:
        figures = spice.run(run_dir, deck, table_figures())
    except spice.SpiceError as error:
        raise LeakageError(f"{corner.name}: {error}") from None
    rows = table_rows(figures, corner.vdd, str(run_dir / "deck.spice"))
    return Table(corner.name, corner.vdd, corner.temp, rows, str(run_dir / "deck.spice"))


# TABLE FILE

def _number(value):
    return f"{value:.6g}"


def format_table(table):
    lines = [f"corner {table.corner}", f"vdd_v {table.vdd:g}", f"temp_c {table.temp:g}", " ".join(COLUMNS)]
    for key in sorted(table.rows):
        row = table.rows[key]
        values = [row.current, row.power, row.top, *[row.voltages[pin] for pin in INPUTS],
                  *[row.voltages[node] for node in PROBED]]
        lines.append(" ".join([key, *[_number(value) for value in values], row.mark]))
    return "\n".join(lines) + "\n"


def table_path(corner_name, study=STUDY):
    return Path(study) / f"leakage_{corner_name}.txt"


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
    if len(lines) < 4:
        raise LeakageError(f"{path}: {len(lines)} lines, too short for a leakage table")

    corner = _setting(path, 1, lines[0], "corner")
    vdd = _float(path, 2, _setting(path, 2, lines[1], "vdd_v"))
    temp = _float(path, 3, _setting(path, 3, lines[2], "temp_c"))
    if tuple(lines[3].split()) != COLUMNS:
        raise LeakageError(f"{path}:4: columns are not {' '.join(COLUMNS)}")

    rows = {}
    for number, line in enumerate(lines[4:], start=5):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise LeakageError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}: {line!r}")
        key, *numbers, mark = fields
        if not re.fullmatch(f"[01]{{{len(INPUTS)}}}", key):
            raise LeakageError(f"{path}:{number}: vector {key!r} is not {len(INPUTS)} levels of 0 or 1")
        if key in rows:
            raise LeakageError(f"{path}:{number}: vector {key} given twice")
        if mark not in (SLEEP, UNMARKED):
            raise LeakageError(f"{path}:{number}: mark {mark!r} is neither {SLEEP} nor {UNMARKED}")
        values = [_float(path, number, text) for text in numbers]
        current, power, top, *voltages = values
        names = list(INPUTS) + list(PROBED)
        rows[key] = Row(key, current, power, top, dict(zip(names, voltages)), mark)
    return Table(corner, vdd, temp, rows, str(path))


# PER-VECTOR RERUN

def copy_names(copy):
    names = {"i_vpwr": f"copy{copy}_i_vpwr"}
    names.update({pin: f"copy{copy}_v_{pin.lower()}" for pin in INPUTS})
    return names


# Each vector has a copy of the cell with its own supply, so no operating
# point starts from another vector's solution, and one ngspice process
# serves all sixteen.
def rerun_deck(corner, netlist, options=None):
    vdd = corner.vdd
    lines = [
        spice.deck_header(f"{CELL} per-vector leakage at {corner.name}, {vdd:g} V, {corner.temp:g} C",
                          corner, options),
        f'.include "{netlist}"',
        "",
        "* ONE COPY PER VECTOR, EACH WITH ITS OWN SUPPLY AND INPUTS",
    ]
    for copy, levels in enumerate(VECTORS):
        nodes = [f"in{copy}_{pin.lower()}" for pin in INPUTS]
        lines += [f"Vpwr{copy} vpwr{copy} 0 {vdd:g}"]
        lines += [f"V{node} {node} 0 {value * vdd:g}" for node, value in zip(nodes, levels)]
        lines += [f"Xcopy{copy} {' '.join(nodes)} x{copy} vpwr{copy} 0 {CELL}"]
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


def measure_copies(corner, netlist=NETLIST, runs=RUNS, options=None):
    netlist = Path(netlist)
    read_netlist(netlist)
    run_dir = Path(runs) / f"leakage_rerun_{corner.name}"
    try:
        figures = spice.run(run_dir, rerun_deck(corner, netlist.resolve(), options), rerun_figures())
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


def check_corner(corner, table_file, netlist=NETLIST, runs=RUNS, options=None):
    table = read_table(table_file)
    if table.corner != corner.name or table.vdd != corner.vdd or table.temp != corner.temp:
        return [f"{corner.name}: {table_file} is for {table.corner}, {table.vdd:g} V, {table.temp:g} C, "
                f"not {corner.name}, {corner.vdd:g} V, {corner.temp:g} C"]
    return compare(table, measure_copies(corner, netlist, runs, options))


# COMMAND

def _corners():
    return [spice.find_corner(SUPPLY, name) for name in CORNERS]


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


def write_tables(study=STUDY):
    tables, errors = parallel(measure_table, _corners())
    if errors:
        raise LeakageError("\n".join(errors))
    Path(study).mkdir(parents=True, exist_ok=True)
    for table in tables:
        text = format_table(table)
        table_path(table.corner, study).write_text(text)
        print(text, end="")


def check_tables(study=STUDY):
    corners = _corners()
    results, errors = parallel(lambda corner: check_corner(corner, table_path(corner.name, study)), corners)
    problems = errors + [problem for found in results for problem in found]
    if problems:
        for problem in problems:
            print(problem)
        raise LeakageError(f"{len(problems)} problems in the leakage tables")
    names = " and ".join(corner.name for corner in corners)
    print(f"leakage check: every row of the {names} tables agrees with its own copy, sleep mark on "
          f"{vector_key(VECTORS[0])}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m choxstack.study.leakage")
    parser.add_argument("--check", action="store_true", help="rerun one copy per vector and compare")
    arguments = parser.parse_args(argv)
    try:
        if arguments.check:
            check_tables()
        else:
            write_tables()
    except (LeakageError, spice.SpiceError) as error:
        sys.exit(f"leakage: {error}")


if __name__ == "__main__":
    main()
