import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from choxstack import spice
from choxstack.study import leakage, topology
from choxstack.study.leakage import LeakageError

STUDY = leakage.STUDY
RUNS = leakage.RUNS
OFF_SHARE = 0.5  # of VDD, for both the gate drive and the voltage across


@dataclass(frozen=True)
class Single:
    model: str
    w: float  # um
    l: float  # um
    geometry: tuple  # of the first X line with this model, w and l

    @property
    def kind(self):
        return topology.MODELS[self.model]

    @property
    def label(self):
        return device_label(self.kind, self.w, self.l)


@dataclass(frozen=True)
class StackFactor:
    current: float  # pA, through the position nearest the output
    singles: float  # pA, summed off-currents of the stack's devices
    factor: float


@dataclass(frozen=True)
class Factors:
    key: str
    cell: float  # pA
    counted: tuple  # device names
    counted_sum: float  # pA
    cell_factor: float
    stacks: dict  # stack name: StackFactor


# DISTINCT DEVICES

def device_label(kind, w, l):
    return f"{kind}_w{w:g}_l{l:g}"


def label_of(device):
    return device_label(topology.kind(device), device.w, device.l)


def distinct_devices(devices):
    singles = {}
    for device in devices:
        single = Single(device.model, device.w, device.l, topology.geometry(device))
        singles.setdefault((device.model, device.w, device.l), single)
    return list(singles.values())


# DEVICE DECK

def device_deck(cell, corner, singles, options=None):
    vdd = corner.vdd
    lines = [
        spice.deck_header(f"{cell} single-device off-currents at {corner.name}, {vdd:g} V, "
                          f"{corner.temp:g} C", corner, options),
        "* ONE OFF DEVICE PER CIRCUIT, GATE AND BODY AT ITS SOURCE",
        # Each device keeps the diffusion areas and perimeters of its first X
        # line. Without them the models put a drain junction term of about
        # 10 fA at ff, more than a PMOS channel's own off-current there.
    ]
    for number, single in enumerate(singles):
        source = 0 if single.kind == "nfet" else vdd
        settings = " ".join(f"{key}={value:g}" for key, value in (("w", single.w), ("l", single.l), *single.geometry))
        lines += [
            f"Vdrain{number} drain{number} 0 {vdd - source:g}",
            f"Vsource{number} source{number} 0 {source:g}",
            f"Xdevice{number} drain{number} source{number} source{number} source{number} {single.model} {settings}",
        ]
    lines += ["", ".control", "op"]
    for number, single in enumerate(singles):
        sense = "-" if single.kind == "nfet" else ""
        lines.append(f"let device{number}_i = {sense}i(vdrain{number})")
    lines += [
        spice.echo_figures({f"device{number}_i": f"device{number}_i" for number in range(len(singles))}),
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines)


def device_currents(figures, singles, source):
    currents = {}
    for number, single in enumerate(singles):
        current = figures[f"device{number}_i"] * 1e12
        if current <= 0:
            raise LeakageError(f"{source}: off-current of {single.label} is {current:.4g} pA, not positive")
        currents[single.label] = current
    return currents


def measure_singles(cell, corner, singles, runs=RUNS, options=None):
    run_dir = Path(runs) / f"stack_{cell}_{corner.name}"
    names = [f"device{number}_i" for number in range(len(singles))]
    try:
        figures = spice.run(run_dir, device_deck(cell, corner, singles, options), names)
    except spice.SpiceError as error:
        raise LeakageError(f"{corner.name}: {error}") from None
    return device_currents(figures, singles, str(run_dir / "deck.spice"))


# OPERATING POINT

def node_voltages(row, vdd):
    return {**row.voltages, "VPWR": vdd, "VGND": 0.0}


def _voltage(voltages, node, device):
    if node not in voltages:
        raise LeakageError(f"{device.name}: no voltage for node {node} in the operating point")
    return voltages[node]


# A device is off when its gate drive, Vgs of an NMOS or Vsg of a PMOS taken
# from the source end of the channel, is below VDD/2.
def is_off(device, voltages, vdd):
    ends = (_voltage(voltages, device.drain, device), _voltage(voltages, device.source, device))
    gate = _voltage(voltages, device.gate, device)
    if topology.kind(device) == "nfet":
        drive = gate - min(ends)
    else:
        drive = max(ends) - gate
    return drive < OFF_SHARE * vdd


def across(device, voltages):
    return abs(_voltage(voltages, device.drain, device) - _voltage(voltages, device.source, device))


def counted_devices(devices, voltages, vdd):
    return [device for device in devices
            if is_off(device, voltages, vdd) and across(device, voltages) > OFF_SHARE * vdd]


# FACTORS

def stack_singles(stacks, currents):
    return {stack.name: sum(currents[label_of(device)] for device in stack.devices) for stack in stacks}


def vector_factors(table, devices, stacks, currents):
    singles = stack_singles(stacks, currents)
    missing = [name for name in singles if name not in table.stacks]
    if missing:
        raise LeakageError(f"{table.source}: no column for the stack {' '.join(missing)}")
    factors = []
    for key in sorted(table.rows):
        row = table.rows[key]
        counted = counted_devices(devices, node_voltages(row, table.vdd), table.vdd)
        if not counted:
            raise LeakageError(f"{table.source}: no off device has more than VDD/2 across it at {key}")
        counted_sum = sum(currents[label_of(device)] for device in counted)
        factors.append(Factors(
            key=key,
            cell=row.current,
            counted=tuple(device.name for device in counted),
            counted_sum=counted_sum,
            cell_factor=row.current / counted_sum,
            stacks={name: StackFactor(row.stacks[name], total, row.stacks[name] / total)
                    for name, total in singles.items()},
        ))
    return factors


# REPORT

def _number(value):
    return f"{value:.6g}"


def stack_columns(name):
    return (f"i_{name}_pa", f"i_{name}_singles_pa", f"{name}_factor")


def stack_members(stack):
    return ",".join(f"{'+'.join(device.name for device in position)}:{position[0].gate}"
                    for position in stack.positions)


def format_factors(table, singles, currents, factors, devices, stacks):
    labels = {device.name: label_of(device) for device in devices}
    header = ["vector", "i_cell_pa", "i_counted_pa", "cell_factor",
              *[column for stack in stacks for column in stack_columns(stack.name)], "counted"]
    lines = [
        f"cell {table.cell}",
        f"corner {table.corner}",
        f"vdd_v {table.vdd:g}",
        f"temp_c {table.temp:g}",
        "device i_off_pa",
        *[f"{single.label} {_number(currents[single.label])}" for single in singles],
        "stack rail output devices",
        *[f"{stack.name} {stack.rail} {stack.output} {stack_members(stack)}" for stack in stacks],
        " ".join(header),
    ]
    for found in factors:
        counted = ",".join(f"{name}:{labels[name]}" for name in found.counted)
        values = [found.cell, found.counted_sum, found.cell_factor]
        for stack in stacks:
            figure = found.stacks[stack.name]
            values += [figure.current, figure.singles, figure.factor]
        lines.append(" ".join([found.key, *[_number(value) for value in values], counted]))
    return "\n".join(lines) + "\n"


def study_corner(cell, corner, netlist=None, study=STUDY, runs=RUNS, options=None):
    table = leakage.read_table(leakage.table_path(cell, corner.name, study))
    if table.cell != cell:
        raise LeakageError(f"{table.source} is for {table.cell}, not {cell}")
    if table.corner != corner.name or table.vdd != corner.vdd or table.temp != corner.temp:
        raise LeakageError(f"{table.source} is for {table.corner}, {table.vdd:g} V, {table.temp:g} C, "
                           f"not {corner.name}, {corner.vdd:g} V, {corner.temp:g} C")
    found = leakage.read_netlist(netlist or leakage.netlist_path(cell), cell)
    problems = leakage.layout_problems(table, found, corner.name)
    if problems:
        raise LeakageError("\n".join(problems))
    singles = distinct_devices(found.devices)
    currents = measure_singles(cell, corner, singles, runs, options)
    factors = vector_factors(table, found.devices, found.stacks, currents)
    return format_factors(table, singles, currents, factors, found.devices, found.stacks)


def stack_path(cell, corner_name, study=STUDY):
    return Path(study) / f"stack_{cell}_{corner_name}.txt"


def write_reports(cell, study=STUDY, runs=RUNS, netlist=None):
    corners = leakage._corners()
    reports, errors = leakage.parallel(
        lambda corner: study_corner(cell, corner, netlist, study, runs), corners)
    if errors:
        raise LeakageError("\n".join(errors))
    for corner, report in zip(corners, reports):
        stack_path(cell, corner.name, study).write_text(report)
        print(report, end="")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m choxstack.study.stack")
    parser.add_argument("cell", nargs="?", default=leakage.CELL,
                        help=f"slice with leakage tables in build/study (default {leakage.CELL})")
    arguments = parser.parse_args(argv)
    try:
        write_reports(arguments.cell)
    except (LeakageError, spice.SpiceError) as error:
        sys.exit(f"stack: {error}")


if __name__ == "__main__":
    main()
