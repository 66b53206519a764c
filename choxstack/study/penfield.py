import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from choxstack import cdl, spice
from choxstack.cdl import CdlError, read_cdl
from choxstack.study.mobility import LOAD_FF, NFET, PFET, RAMP_NS

ROOT = spice.ROOT
CELL = "chox_and4a"
CORNER = "tt"
SCHEMATIC = ROOT / "cells" / f"{CELL}.cdl"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
LAYOUT = ROOT / "build" / "gds" / f"{CELL}.gds"
STUDY = ROOT / "build" / "study"
RUNS = ROOT / "build" / "runs"
MAGICRC = Path("sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"
RC_SCRIPT = Path(__file__).with_name("rc_extract.tcl")

GROUND = "VGND"
SUPPLY = "VPWR"
OUTPUT = "X"
STACK_GATES = ("A", "B", "C", "D")  # from VGND up
MODEL_TAGS = {NFET: "nfet", PFET: "pfet"}

# PROBES
REQ_STEPS = 10  # drain steps from VDD to VDD/2
JUNCTION_WIDTH_UM = 1.0
JUNCTION_LENGTH_UM = 0.5
# AD in um2 and PD in um. PD stays above the width, as the model takes the
# gate edge out of it.
JUNCTION_PROBES = {"base": (1.0, 4.0), "area": (2.0, 4.0), "perimeter": (1.0, 8.0)}

# TRANSIENT
START_NS = 1.0
STOP_NS = 6.0
STEP_PS = 2.0

NODE_SUFFIX = re.compile(r"\.[nt]\d+$")  # Magic's points on a net in its rc netlist
DEVICE_KEYS = ("w", "l", "ad", "as", "pd", "ps")


class PenfieldError(Exception):
    pass


@dataclass
class Netlist:
    path: Path
    ports: tuple
    devices: list
    capacitors: list
    resistors: list


@dataclass(frozen=True)
class Schematic:
    path: Path
    ports: tuple
    devices: list


@dataclass(frozen=True)
class Link:
    name: str  # schematic device
    lower: str  # node nearer VGND
    upper: str


@dataclass(frozen=True)
class Identified:
    netlist: Netlist
    devices: dict  # schematic name: Device
    nets: dict  # schematic net: netlist net
    links: tuple  # from VGND up
    nodes: tuple  # schematic stack nodes, from VGND up


@dataclass(frozen=True)
class Size:
    model: str
    w: float
    l: float


@dataclass(frozen=True)
class DeviceFigures:
    points: tuple  # (drain V, current A)
    r_eq: float  # ohm
    junction: dict  # model: (F per um2, F per um)
    overlap: dict  # Size: F
    gate: dict  # schematic name: F


@dataclass(frozen=True)
class Stage:
    node: str
    resistance: float  # ohm, from the stage below
    capacitance: float  # F


@dataclass(frozen=True)
class Term:
    node: str
    resistance: float  # ohm, from VGND
    capacitance: float  # F
    delay: float  # s


# NETLISTS

def net_name(node):
    return NODE_SUFFIX.sub("", node)


def read_netlist(path, cell=CELL):
    path = Path(path)
    try:
        subcircuit = cdl.read_netlist(path, cell)
    except CdlError as error:
        raise PenfieldError(str(error)) from None
    for device in subcircuit.devices:
        sizes = (device.drain_area, device.source_area, device.drain_perimeter, device.source_perimeter)
        if None in sizes or device.parameters:
            raise PenfieldError(f"{path}:{device.line}: {device.name} needs exactly {', '.join(DEVICE_KEYS)}")
    return Netlist(path, subcircuit.ports, subcircuit.devices, subcircuit.capacitors, subcircuit.resistors)


def read_schematic(path=SCHEMATIC, cell=CELL):
    try:
        subcircuit = read_cdl(path)[cell]
    except CdlError as error:
        raise PenfieldError(str(error)) from None
    return Schematic(Path(path), subcircuit.ports, subcircuit.devices)


# DEVICE NAMES

def trace_stack(devices, source, gates=STACK_GATES):
    net = GROUND
    seen = [GROUND]
    found_links = []
    for gate in gates:
        found = [
            device for device in devices
            if device.model == NFET and net_name(device.gate) == gate
            and net in (net_name(device.drain), net_name(device.source))
        ]
        if len(found) != 1:
            raise PenfieldError(f"{source}: {len(found)} NMOS with gate {gate} on net {net}, where the stack needs one")
        device = found[0]
        lower, upper = (device.drain, device.source) if net_name(device.drain) == net else (device.source, device.drain)
        net = net_name(upper)
        if net in seen:
            raise PenfieldError(f"{source}: {device.name} leads the stack back to net {net}")
        seen.append(net)
        found_links.append((device, lower, upper))
    return found_links


def _key(device, nets, source):
    try:
        drain, gate, other = (nets[net_name(node)] for node in (device.drain, device.gate, device.source))
    except KeyError as error:
        raise PenfieldError(f"{source}: {device.name} is on net {error.args[0]}, which is neither a port nor a stack node") from None
    return device.model, gate, frozenset((drain, other))


def identify(netlist, schematic, gates=STACK_GATES):
    if sorted(netlist.ports) != sorted(schematic.ports):
        raise PenfieldError(f"{netlist.path}: ports {' '.join(netlist.ports)} differ from {schematic.path}")
    ours = trace_stack(netlist.devices, netlist.path, gates)
    theirs = trace_stack(schematic.devices, schematic.path, gates)

    to_schematic = {port: port for port in schematic.ports}
    schematic_nets = {port: port for port in schematic.ports}
    for (_, _, upper), (_, _, their_upper) in zip(ours, theirs):
        to_schematic[net_name(upper)] = their_upper
        schematic_nets[their_upper] = their_upper

    names = {}
    for device in schematic.devices:
        key = _key(device, schematic_nets, schematic.path)
        if key in names:
            raise PenfieldError(f"{schematic.path}: {names[key]} and {device.name} sit on the same nets")
        names[key] = device.name

    devices = {}
    for device in netlist.devices:
        name = names.get(_key(device, to_schematic, netlist.path))
        if name is None:
            raise PenfieldError(f"{netlist.path}: {device.name} matches no device of {schematic.path}")
        if name in devices:
            raise PenfieldError(f"{netlist.path}: {devices[name].name} and {device.name} both match {name}")
        devices[name] = device
    missing = [device.name for device in schematic.devices if device.name not in devices]
    if missing:
        raise PenfieldError(f"{netlist.path}: no device matches {', '.join(missing)} of {schematic.path}")

    links = tuple(
        Link(their_device.name, lower, upper)
        for (_, lower, upper), (their_device, _, _) in zip(ours, theirs)
    )
    return Identified(
        netlist=netlist,
        devices=devices,
        nets={schematic_net: net for net, schematic_net in to_schematic.items()},
        links=links,
        nodes=tuple(upper for _, _, upper in theirs),
    )


def diffusion_on(identified, node):
    net = identified.nets[node]
    found = []
    for name, device in sorted(identified.devices.items()):
        if net_name(device.drain) == net:
            found.append((name, device.drain_area, device.drain_perimeter))
        if net_name(device.source) == net:
            found.append((name, device.source_area, device.source_perimeter))
    return found


def gates_on(identified, node):
    net = identified.nets[node]
    return [name for name, device in sorted(identified.devices.items()) if net_name(device.gate) == net]


def size_of(device):
    return Size(device.model, device.w, device.l)


# WIRE RESISTANCE

def effective_resistance(resistors, start, end, source):
    if start == end:
        return 0.0
    neighbours = {}
    for element in resistors:
        first, second = element.ends
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    reached = {start}
    frontier = [start]
    while frontier:
        node = frontier.pop()
        for other in neighbours.get(node, ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if end not in reached:
        raise PenfieldError(f"{source}: no resistor path from {start} to {end}")

    # One ampere into the end node with the start node grounded gives the
    # resistance as the end node's voltage.
    nodes = sorted(reached - {start})
    index = {node: number for number, node in enumerate(nodes)}
    size = len(nodes)
    matrix = [[0.0] * size for _ in range(size)]
    current = [0.0] * size
    current[index[end]] = 1.0
    for element in resistors:
        if element.ends[0] not in reached:
            continue
        conductance = 1.0 / element.value
        for here, there in (element.ends, element.ends[::-1]):
            if here == start:
                continue
            matrix[index[here]][index[here]] += conductance
            if there != start:
                matrix[index[here]][index[there]] -= conductance

    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        current[column], current[pivot] = current[pivot], current[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            if factor:
                for position in range(column, size):
                    matrix[row][position] -= factor * matrix[column][position]
                current[row] -= factor * current[column]
    voltage = [0.0] * size
    for row in reversed(range(size)):
        known = sum(matrix[row][position] * voltage[position] for position in range(row + 1, size))
        voltage[row] = (current[row] - known) / matrix[row][row]
    return voltage[index[end]]


def body_only_nodes(devices):
    bodies = {device.body for device in devices}
    terminals = {node for device in devices for node in (device.drain, device.gate, device.source)}
    return bodies - terminals


# Magic draws the substrate and well paths to the device bodies as resistors
# too. Every resistor with an end on a node that only bodies use is left out,
# as it carries no signal current.
def wire_resistances(identified):
    netlist = identified.netlist
    source = netlist.path
    bodies = body_only_nodes(netlist.devices)
    wires = {}
    for element in netlist.resistors:
        first, second = element.ends
        if net_name(first) != net_name(second):
            raise PenfieldError(f"{source}: {element.name} joins nets {net_name(first)} and {net_name(second)}")
        if first in bodies or second in bodies:
            continue
        wires.setdefault(net_name(first), []).append(element)

    for net in (GROUND,) + identified.nodes:
        if identified.nets[net] not in wires:
            raise PenfieldError(f"{source}: Magic wrote no resistors on net {net} ({identified.nets[net]})")

    ground = identified.nets[GROUND]
    resistances = {GROUND: effective_resistance(wires[ground], ground, identified.links[0].lower, source)}

    # Each node's capacitance is placed at its terminal farthest from the
    # stack device below, so the wire resistance is an upper bound.
    for link, node in zip(identified.links, identified.nodes):
        net = identified.nets[node]
        terminals = {
            terminal for device in netlist.devices for terminal in (device.drain, device.gate, device.source)
            if net_name(terminal) == net
        }
        resistances[node] = max(effective_resistance(wires[net], link.upper, terminal, source) for terminal in terminals)
    return resistances


# MAGIC RC EXTRACTION

def extract_rc(layout, run_dir, cell=CELL, pdk_root=None):
    layout = Path(layout)
    run_dir = Path(run_dir)
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    magicrc = Path(pdk_root) / MAGICRC
    if not magicrc.is_file():
        raise PenfieldError(f"{magicrc}: file not found")
    if not layout.is_file():
        raise PenfieldError(f"{layout}: file not found")
    if shutil.which("magic") is None:
        raise PenfieldError("magic is not on PATH")

    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = run_dir / f"{cell}.rc.spice"
    log_path = run_dir / "magic.log"
    netlist.unlink(missing_ok=True)
    environment = dict(os.environ, CHOX_CELL=cell, CHOX_IN=str(layout.resolve()), CHOX_OUT=str(netlist.resolve()))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(RC_SCRIPT)]
    with log_path.open("w") as log:
        result = subprocess.run(
            command, cwd=run_dir, env=environment,
            stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
        )
    if result.returncode != 0:
        raise PenfieldError(f"Magic exited with {result.returncode}; see {log_path}")
    if not netlist.is_file():
        raise PenfieldError(f"Magic wrote no {netlist}; see {log_path}")
    return netlist


# DEVICE DECK

def _seconds(ns):
    return f"{ns:g}n"


def ramp(start, end):
    return f"PWL(0 {start:g} {_seconds(START_NS)} {start:g} {_seconds(START_NS + RAMP_NS)} {end:g})"


def req_points(vdd):
    return [vdd - step * vdd / 2 / REQ_STEPS for step in range(REQ_STEPS + 1)]


def overlap_sizes(identified):
    sizes = set()
    for node in identified.nodes:
        sizes.update(size_of(identified.devices[name]) for name, _, _ in diffusion_on(identified, node))
    return sorted(sizes, key=lambda size: (size.model, size.w, size.l))


def stack_size(identified):
    sizes = {size_of(identified.devices[link.name]) for link in identified.links}
    if len(sizes) != 1:
        raise PenfieldError(f"{identified.netlist.path}: the stack devices differ in size, and one R_eq is measured")
    return sizes.pop()


def gate_probe_lines(identified, vdd):
    top = identified.nodes[-1]
    for node in identified.nodes[:-1]:
        if gates_on(identified, node):
            raise PenfieldError(f"{identified.netlist.path}: a gate sits on stack node {node}")
    probe_nodes = {
        identified.nets[top]: None,
        identified.nets[OUTPUT]: "gate_out",
        identified.nets[GROUND]: "0",
        identified.nets[SUPPLY]: "gate_pwr",
    }
    lines = [f"Vgate_pwr gate_pwr 0 {vdd:g}", f"Cgate_load gate_out 0 {LOAD_FF:g}f"]
    for name in gates_on(identified, top):
        device = identified.devices[name]
        tag = name.lower()
        nodes = []
        for node in (device.drain, device.gate, device.source, device.body):
            if net_name(node) not in probe_nodes:
                raise PenfieldError(f"{identified.netlist.path}: {device.name} is on net {net_name(node)}, which the gate probe lacks")
            nodes.append(probe_nodes[net_name(node)] or f"gate_{tag}")
        lines += [
            f"Vgate_{tag} gate_{tag} 0 {ramp(vdd, 0)}",
            f"Xgate_{tag} {' '.join(nodes)} {device.model} w={device.w:g} l={device.l:g}"
            f" ad={device.drain_area:g} as={device.source_area:g}"
            f" pd={device.drain_perimeter:g} ps={device.source_perimeter:g}",
        ]
    return lines


def device_deck(corner, identified):
    vdd = corner.vdd
    size = stack_size(identified)
    lines = [
        spice.deck_header(f"{CELL} stack device figures at {corner.name}", corner),
        "* EQUIVALENT RESISTANCE",
        f"Vreq_gate req_gate 0 {vdd:g}",
    ]
    for step, drain in enumerate(req_points(vdd)):
        lines += [
            f"Vreq_{step} req_drain_{step} 0 {drain:.6g}",
            f"Xreq_{step} req_drain_{step} req_gate 0 0 {size.model} w={size.w:g} l={size.l:g}",
        ]

    # Each probe group has a supply of its own. With gmin = 1e-17 and
    # abstol = 1e-16, PMOS probes sharing one supply stopped the transient at
    # its start on a time step too small.
    lines += [
        "",
        "* JUNCTIONS AND OVERLAP",
        f"Vjunction_pwr junction_pwr 0 {vdd:g}",
        f"Voverlap_pwr overlap_pwr 0 {vdd:g}",
        f"Vramp_n ramp_n 0 {ramp(0, vdd)}",
        f"Vramp_p ramp_p 0 {ramp(vdd, 0)}",
    ]
    for model, tag in MODEL_TAGS.items():
        rail = "0" if model == NFET else "junction_pwr"
        drive = ramp(0, vdd) if model == NFET else ramp(vdd, 0)
        for probe, (area, perimeter) in JUNCTION_PROBES.items():
            lines += [
                f"Vjunction_{tag}_{probe} junction_{tag}_{probe} 0 {drive}",
                f"Xjunction_{tag}_{probe} junction_{tag}_{probe} {rail} {rail} {rail} {model}"
                f" w={JUNCTION_WIDTH_UM:g} l={JUNCTION_LENGTH_UM:g} ad={area:g} pd={perimeter:g}",
            ]
    for number, overlap in enumerate(overlap_sizes(identified)):
        rail = "0" if overlap.model == NFET else "overlap_pwr"
        drive = "ramp_n" if overlap.model == NFET else "ramp_p"
        lines += [
            f"Voverlap_{number} overlap_gate_{number} {rail} 0",
            f"Xoverlap_{number} {drive} overlap_gate_{number} {rail} {rail} {overlap.model} w={overlap.w:g} l={overlap.l:g}",
        ]

    lines += ["", "* GATES ON THE NAND4 OUTPUT", *gate_probe_lines(identified, vdd), ""]

    req = {f"req_i_{step}": f"req_i_{step}" for step in range(REQ_STEPS + 1)}
    charges = device_charges(identified)
    stop = _seconds(STOP_NS)
    lines += [
        ".control",
        "op",
        *[f"let req_i_{step} = -i(vreq_{step})" for step in range(REQ_STEPS + 1)],
        spice.echo_figures(req),
        f"tran {STEP_PS:g}p {stop}",
        *[f"meas tran {name} integ i({sense}) from=0 to={stop}" for name, sense in charges.items()],
        spice.echo_figures({name: name for name in charges}),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def device_charges(identified):
    charges = {}
    for tag in MODEL_TAGS.values():
        for probe in JUNCTION_PROBES:
            charges[f"junction_{tag}_{probe}"] = f"vjunction_{tag}_{probe}"
    for number, _ in enumerate(overlap_sizes(identified)):
        charges[f"overlap_{number}"] = f"voverlap_{number}"
    for name in gates_on(identified, identified.nodes[-1]):
        charges[f"gate_{name.lower()}"] = f"vgate_{name.lower()}"
    return charges


# The equivalent resistance of an on stack NMOS is the mean of V/I over
# REQ_STEPS + 1 drain voltages evenly spaced from VDD down to VDD/2, with its
# gate at VDD and its source and body at VGND.
def equivalent_resistance(points):
    for drain, current in points:
        if current <= 0:
            raise PenfieldError(f"stack NMOS current {current:g} A at {drain:g} V is not positive")
    return sum(drain / current for drain, current in points) / len(points)


def charge_capacitance(charge, swing, name):
    capacitance = charge / swing
    if capacitance <= 0:
        raise PenfieldError(f"{name}: charge {charge:g} C over {swing:g} V is not a positive capacitance")
    return capacitance


# CJ and CJSW come from ngspice rather than the model card. Each is the charge
# into the drain of an off device as its reverse bias ramps from 0 to VDD,
# differenced between probes that differ only in AD or only in PD, so both are
# averages over that bias. Overlap is the charge through the gate of an off
# device as its drain swings over the rail, so no channel charge is counted.
# The gates on the NAND4 output are charged as it falls over the rail with X
# on the spec's load, which takes in the Miller charge of the rising X.
def device_results(figures, identified, vdd):
    points = tuple((drain, figures[f"req_i_{step}"]) for step, drain in enumerate(req_points(vdd)))

    # ngspice's current of a source runs into its positive node, so a source
    # delivers the negative of its integral.
    def delivered(name):
        return -figures[name]

    junction = {}
    for model, tag in MODEL_TAGS.items():
        swing = vdd if model == NFET else -vdd
        charge = {probe: delivered(f"junction_{tag}_{probe}") for probe in JUNCTION_PROBES}
        base_area, base_perimeter = JUNCTION_PROBES["base"]
        area_step = JUNCTION_PROBES["area"][0] - base_area
        perimeter_step = JUNCTION_PROBES["perimeter"][1] - base_perimeter
        junction[model] = (
            charge_capacitance(charge["area"] - charge["base"], swing * area_step, f"{tag} junction area"),
            charge_capacitance(charge["perimeter"] - charge["base"], swing * perimeter_step, f"{tag} junction sidewall"),
        )
    overlap = {}
    for number, size in enumerate(overlap_sizes(identified)):
        swing = vdd if size.model == NFET else -vdd
        overlap[size] = charge_capacitance(
            -delivered(f"overlap_{number}"), swing, f"overlap of {size.model} w={size.w:g}")
    gate = {
        name: charge_capacitance(delivered(f"gate_{name.lower()}"), -vdd, f"gate of {name}")
        for name in gates_on(identified, identified.nodes[-1])
    }
    return DeviceFigures(points, equivalent_resistance(points), junction, overlap, gate)


def measure_devices(corner, identified, run_dir):
    figures = spice.run(run_dir, device_deck(corner, identified))
    return device_results(figures, identified, corner.vdd)


# FALL DECK

def fall_deck(corner, identified):
    vdd = corner.vdd
    half = vdd / 2
    netlist = identified.netlist
    levels = {port: "pwr" for port in STACK_GATES[1:]}
    levels.update({STACK_GATES[0]: "a", OUTPUT: "x", SUPPLY: "pwr", GROUND: "0"})
    if sorted(levels) != sorted(netlist.ports):
        raise PenfieldError(f"{netlist.path}: ports {' '.join(netlist.ports)} are not {' '.join(sorted(levels))}")
    top = identified.nets[identified.nodes[-1]]
    stop = _seconds(STOP_NS)
    return "\n".join([
        spice.deck_header(f"{CELL} NAND4 fall with {STACK_GATES[0]} rising last at {corner.name}", corner),
        f'.include "{netlist.path.resolve()}"',
        f"Vpwr pwr 0 {vdd:g}",
        f"Va a 0 {ramp(0, vdd)}",
        f"Xcell {' '.join(levels[port] for port in netlist.ports)} {CELL}",
        f"Cload x 0 {LOAD_FF:g}f",
        "",
        ".control",
        f"tran {STEP_PS:g}p {stop}",
        f"meas tran fall trig v(a) val={half:g} rise=1 targ v(xcell.{top}) val={half:g} fall=1",
        spice.echo_figures({"fall": "fall"}),
        "quit",
        ".endc",
        ".end",
    ])


def simulate_fall(corner, identified, run_dir):
    figures = spice.run(run_dir, fall_deck(corner, identified))
    if figures["fall"] <= 0:
        raise PenfieldError(f"{run_dir}: the NAND4 output fell {-figures['fall']:g} s before A rose")
    return figures["fall"]


# PENFIELD-RUBENSTEIN SUM

# Stages run from the one nearest VGND, and each stage's resistance is that
# between it and the stage below.
def penfield_rubenstein(stages):
    terms = []
    path = 0.0
    for stage in stages:
        path += stage.resistance
        terms.append(Term(stage.node, path, stage.capacitance, path * stage.capacitance))
    return terms


def junction_capacitance(area, perimeter, cj, cjsw):
    return area * cj + perimeter * cjsw


def wire_capacitance(netlist, net):
    return sum(element.value for element in netlist.capacitors if net in element.ends and element.ends[0] != element.ends[1])


def node_parts(identified, figures, node):
    net = identified.nets[node]
    junction = {}
    overlap = {}
    for name, area, perimeter in diffusion_on(identified, node):
        device = identified.devices[name]
        cj, cjsw = figures.junction[device.model]
        junction[name] = junction.get(name, 0.0) + junction_capacitance(area, perimeter, cj, cjsw)
        overlap[name] = overlap.get(name, 0.0) + figures.overlap[size_of(device)]
    gate = {name: figures.gate[name] for name in gates_on(identified, node)}
    return {
        "wire": wire_capacitance(identified.netlist, net),
        "junction": junction,
        "overlap": overlap,
        "gate": gate,
    }


def node_capacitance(parts):
    return parts["wire"] + sum(sum(parts[kind].values()) for kind in ("junction", "overlap", "gate"))


def stack_stages(identified, figures, wires):
    found = []
    for number, node in enumerate(identified.nodes):
        resistance = figures.r_eq + wires[node] + (wires[GROUND] if number == 0 else 0.0)
        found.append(Stage(node, resistance, node_capacitance(node_parts(identified, figures, node))))
    return found


# REPORT

def report_text(corner, identified, figures, wires, fall):
    lines = [
        ("corner.vdd_v", corner.vdd),
        ("corner.temp_c", corner.temp),
        ("load_ff", LOAD_FF),
        ("ramp_ns", RAMP_NS),
    ]
    for step, (drain, current) in enumerate(figures.points):
        lines += [(f"req.drain_v_{step}", drain), (f"req.current_ua_{step}", current * 1e6)]
    lines.append(("req.ohm", figures.r_eq))
    for model, (cj, cjsw) in figures.junction.items():
        lines += [
            (f"junction.{MODEL_TAGS[model]}.cj_ff_per_um2", cj * 1e15),
            (f"junction.{MODEL_TAGS[model]}.cjsw_ff_per_um", cjsw * 1e15),
        ]
    lines += [(f"wire.{net}_ohm", wires[net]) for net in (GROUND,) + identified.nodes]

    terms = penfield_rubenstein(stack_stages(identified, figures, wires))
    devices_below = 0.0
    wire_below = wires[GROUND]
    for term in terms:
        node = term.node
        devices_below += figures.r_eq
        wire_below += wires[node]
        parts = node_parts(identified, figures, node)
        lines += [
            (f"node.{node}.r_devices_ohm", devices_below),
            (f"node.{node}.r_wire_ohm", wire_below),
            (f"node.{node}.r_ohm", term.resistance),
            (f"node.{node}.c_wire_ff", parts["wire"] * 1e15),
        ]
        for kind in ("junction", "overlap", "gate"):
            lines += [(f"node.{node}.{kind}.{name}_ff", value * 1e15) for name, value in parts[kind].items()]
        lines += [
            (f"node.{node}.c_ff", term.capacitance * 1e15),
            (f"node.{node}.term_ps", term.delay * 1e12),
        ]
    estimate = sum(term.delay for term in terms)
    lines += [
        ("estimate_ps", estimate * 1e12),
        ("simulated_ps", fall * 1e12),
        ("estimate_over_simulated", estimate / fall),
    ]
    return "".join(f"{name} = {value:.6g}\n" for name, value in lines)


# STUDY

def run_study(corner, extracted=EXTRACTED, layout=LAYOUT, schematic=SCHEMATIC, runs=RUNS):
    for path in (extracted, layout, schematic):
        if not Path(path).is_file():
            raise PenfieldError(f"{path}: file not found")
    drawn = read_schematic(schematic)
    identified = identify(read_netlist(extracted), drawn)
    run_dir = Path(runs) / f"penfield_{corner.name}"
    with ThreadPoolExecutor(max_workers=3) as pool:
        rc = pool.submit(extract_rc, layout, run_dir / "rc")
        devices = pool.submit(measure_devices, corner, identified, run_dir / "devices")
        fall = pool.submit(simulate_fall, corner, identified, run_dir / "fall")
        wires = wire_resistances(identify(read_netlist(rc.result()), drawn))
        return report_text(corner, identified, devices.result(), wires, fall.result())


def main():
    started = time.monotonic()
    corner = spice.find_corner("3v3", CORNER)
    text = run_study(corner)
    target = STUDY / f"penfield_{corner.name}.txt"
    target.parent.mkdir(parents=True, exist_ok=True)
    part = target.with_suffix(".part")
    part.write_text(text)
    part.replace(target)
    print(text, end="", flush=True)
    print(f"penfield: wrote {target} in {time.monotonic() - started:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, PenfieldError) as error:
        sys.exit(f"penfield: {error}")
