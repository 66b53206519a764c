import sys
import time
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from choxstack import cdl, spice
from choxstack.layout import template as slice_template
from choxstack.layout.lcnetlist import NetlistError, fingers
from choxstack.study import late_input, penfield, topology
from choxstack.study.mobility import LENGTH_UM, LOAD_FF, NFET, PFET, PROBE_WIDTH_UM
from choxstack.study.penfield import JUNCTION_LENGTH_UM, JUNCTION_PROBES, JUNCTION_WIDTH_UM, Stage, Term

ROOT = spice.ROOT
CELLS = ("chox_and4a", "chox_and4b", "chox_and4c", "chox_and4d")
SUPPLY = "3v3"
DELAY_CORNER = "ss"
CAPACITANCE_CORNER = "tt"  # input capacitance and energy
SLEEP_CORNER = "ff"
EXTRACTED = ROOT / "build" / "extracted"
SCHEMATICS = ROOT / "cells"
STUDY = ROOT / "build" / "study"
RUNS = ROOT / "build" / "runs"
REPORT = "hand_model.txt"

INPUTS = topology.INPUTS
OUTPUT = topology.OUTPUT
POWER = "VPWR"
GROUND = "VGND"
RAIL_LEVELS = {POWER: 1, GROUND: 0}
RAILS = {"nfet": GROUND, "pfet": POWER}
MODELS = {"nfet": NFET, "pfet": PFET}
LATE_INPUT = late_input.LATE_INPUT
EDGES = ("rise", "fall")
FIGURES = ("tpd_ns", "tpd_late_ns", "sleep_pa", "cin_ff", "area_um2", "energy_fj")

# lclayout makes a cell one gate pitch wider than its placed columns, half a
# pitch on each side (standalone.py, cell width).
EDGE_COLUMNS = 1

# TRANSIENT
STOP_NS = 6.0
STEP_PS = 2.0

DIGITS = 6


class HandModelError(Exception):
    pass


# MEASURED VALUES

@dataclass(frozen=True)
class Capacitance:
    area: float  # F per um2 of junction
    perimeter: float  # F per um of junction edge
    overlap: float  # F per um of width, gate to one diffusion
    gate: float  # F per um of width, drain and source held at the source rail


@dataclass(frozen=True)
class Lift:
    count: int  # devices in the stack
    late: int  # position of the late input, from the rail


@dataclass(frozen=True)
class Leak:
    model: str
    w: float  # um
    l: float  # um
    geometry: tuple  # ad, as in um2, pd, ps in um, drain towards the output
    count: int  # equal devices in series

    @property
    def kind(self):
        return topology.MODELS[self.model]

    @property
    def label(self):
        return f"{self.kind}_w{number_label(self.w)}_l{number_label(self.l)}_n{self.count}"


@dataclass(frozen=True)
class DelayFigures:
    corner: spice.Corner
    resistance: dict  # kind: ohm um, source on the body
    capacitance: dict  # kind: Capacitance
    lifted: dict  # Lift: node voltages from the rail up, index 1 first
    body: dict  # (Lift, position): ohm um, source on its stack node


@dataclass(frozen=True)
class CapacitanceFigures:
    corner: spice.Corner
    capacitance: dict  # kind: Capacitance


@dataclass(frozen=True)
class LeakageFigures:
    corner: spice.Corner
    currents: dict  # Leak: A


@dataclass(frozen=True)
class SliceStyle:
    track_pitch: float  # um
    column_pitch: float  # um, one gate column
    height: float  # um, boundary with both rails
    rows: dict  # kind: widest finger in um


@dataclass(frozen=True)
class Technology:
    delay: DelayFigures
    capacitance: CapacitanceFigures
    leakage: LeakageFigures
    style: SliceStyle


# CELLS

@dataclass(frozen=True)
class Position:
    kind: str
    gate: str
    ends: tuple  # channel nets, sorted
    width: float  # um, fingers summed
    devices: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    devices: tuple  # extracted, one per finger
    capacitors: tuple  # extracted wiring
    positions: tuple
    stacks: tuple  # topology.Stack
    schematic: tuple  # devices of the CDL
    nodes: tuple  # every net but the rails and inputs, sorted


def number_label(value):
    return f"{value:g}".replace(".", "p")


def make_positions(devices, source):
    found = []
    for group in topology.positions(devices):
        first = group[0]
        if len({device.l for device in group}) != 1:
            raise HandModelError(f"{source}: fingers {topology.names(group)} differ in length")
        found.append(Position(topology.kind(first), first.gate, tuple(sorted(topology.channel(first))),
                              sum(device.w for device in group), tuple(group)))
    return tuple(found)


def load_cell(name, extracted=EXTRACTED, schematics=SCHEMATICS):
    netlist_path = Path(extracted) / f"{name}.spice"
    schematic_path = Path(schematics) / f"{name}.cdl"
    for path in (netlist_path, schematic_path):
        if not path.is_file():
            raise HandModelError(f"{path}: file not found")
    try:
        found = topology.read_slice(netlist_path, name)
        netlist = cdl.read_netlist(netlist_path, name)
        schematic = cdl.read_cdl(schematic_path)[name]
    except (topology.TopologyError, cdl.CdlError) as error:
        raise HandModelError(str(error)) from None
    for device in found.devices:
        if None in (device.drain_area, device.source_area, device.drain_perimeter, device.source_perimeter):
            raise HandModelError(f"{netlist_path}:{device.line}: {device.name} lacks ad, as, pd or ps")
    for device in schematic.devices:
        if device.model not in topology.MODELS:
            raise HandModelError(f"{schematic_path}:{device.line}: {device.name} is a {device.model}, "
                                 f"not a thick-oxide FET of the kit")
    positions = make_positions(found.devices, netlist_path)
    nets = {net for position in positions for net in (*position.ends, position.gate)}
    return Cell(name, found.devices, tuple(netlist.capacitors), positions, found.stacks,
                tuple(schematic.devices), tuple(sorted(nets - set(RAIL_LEVELS) - set(INPUTS))))


def load_style(template_path=slice_template.SLICE_TOML, tech_path=slice_template.TECH_FILE):
    try:
        template = slice_template.load_template(template_path)
        tech = slice_template.load_tech(tech_path)
    except slice_template.TemplateError as error:
        raise HandModelError(str(error)) from None
    rows = template["lclayout"]
    for key in ("nmos_row_um", "pmos_row_um"):
        if not isinstance(rows.get(key), (int, float)) or rows[key] <= 0:
            raise HandModelError(f"{template_path}: lclayout.{key} is not a positive width")
    return SliceStyle(
        track_pitch=template["track_pitch_um"],
        column_pitch=tech.unit_cell_width / tech.um,
        height=template["height_um"] + template["rail_width_um"],
        rows={"nfet": rows["nmos_row_um"], "pfet": rows["pmos_row_um"]},
    )


# SWITCH LEVELS

def conducts(position, levels):
    return gate_on(position.kind, position.gate, levels)


def gate_on(kind, gate, levels):
    level = levels.get(gate)
    if level is None:
        return False
    return level == (1 if kind == "nfet" else 0)


def connected(pairs):
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for first, second in pairs:
        parent[root(first)] = root(second)
    members = defaultdict(set)
    for net in list(parent):
        members[root(net)].add(net)
    return {net: frozenset(members[root(net)]) for net in parent}


# A net that no on device ties to a rail or an input keeps the level it held
# before, as the charge on it does. Levels are 1, 0 or None where unknown.
def settle(cell, inputs, held=None):
    held = dict(held or {})
    driven = {**inputs, **RAIL_LEVELS}
    levels = {**held, **driven}
    for _ in range(len(cell.nodes) + 1):
        groups = connected(position.ends for position in cell.positions if conducts(position, levels))
        found = dict(driven)
        for net in cell.nodes:
            members = groups.get(net, frozenset((net,)))
            sources = {driven[member] for member in members if member in driven}
            if len(sources) > 1:
                raise HandModelError(f"{cell.name}: VPWR and VGND meet at {net} with {vector_text(inputs)}")
            if sources:
                found[net] = sources.pop()
                continue
            charges = {held.get(member) for member in members}
            found[net] = charges.pop() if len(charges) == 1 else None
        if found == levels:
            return found
        levels = found
    raise HandModelError(f"{cell.name}: levels do not settle with {vector_text(inputs)}")


def vector_text(inputs):
    return " ".join(f"{pin}={inputs[pin]}" for pin in sorted(inputs))


def switched_nets(cell, before, after, what):
    switched = {}
    for net in cell.nodes:
        if before[net] == after[net]:
            continue
        if before[net] is None or after[net] is None:
            when = "before" if before[net] is None else "after"
            raise HandModelError(f"{cell.name}: {net} has no level {when} {what}")
        switched[net] = after[net]
    return switched


# PENFIELD-RUBENSTEIN STAGES
# Each stage is the sum of R_i C_i over the nets that it switches ("Switch-Level
# RC Models" in "Circuit Characterization and Performance Estimation"), and the
# stages of a path add.

@dataclass(frozen=True)
class StageDelay:
    rail: str
    terms: tuple  # penfield.Term, nearest the rail first

    @property
    def delay(self):
        return sum(term.delay for term in self.terms)

    @property
    def nodes(self):
        return tuple(term.node for term in self.terms)


@dataclass(frozen=True)
class Arc:
    pin: str
    edge: str
    stages: tuple  # StageDelay, in the order they switch

    @property
    def name(self):
        return f"{self.pin.lower()}_{self.edge}"

    @property
    def delay(self):
        return sum(stage.delay for stage in self.stages)


def channel_groups(cell):
    groups = connected(position.ends for position in cell.positions
                       if not set(position.ends) & set(RAIL_LEVELS))
    found = {}
    for net in cell.nodes:
        found.setdefault(groups.get(net, frozenset((net,))), None)
    return list(found)


# R_i is the resistance of the on devices from the rail to node i. Parallel
# positions between the same two nets add as conductances.
def rail_resistances(cell, levels, rail, nets, resistance):
    conductance = defaultdict(float)
    for position in cell.positions:
        if conducts(position, levels) and set(position.ends) <= nets | {rail}:
            conductance[frozenset(position.ends)] += 1.0 / resistance(position)
    distance = {rail: 0.0}
    frontier = [rail]
    used = set()
    while frontier:
        net = frontier.pop(0)
        for ends, value in sorted(conductance.items(), key=lambda item: sorted(item[0])):
            if net not in ends or ends in used:
                continue
            used.add(ends)
            other = next(end for end in ends if end != net)
            if other in distance:
                raise HandModelError(f"{cell.name}: on devices from {rail} reach {other} by two paths, "
                                     f"which the sum does not take")
            distance[other] = distance[net] + 1.0 / value
            frontier.append(other)
    return distance


def stage_order(cell, groups):
    gated = {group: {position.gate for position in cell.positions if set(position.ends) & group} for group in groups}
    order = []
    remaining = list(groups)
    while remaining:
        ready = [group for group in remaining
                 if not any(gated[group] & other for other in remaining if other is not group)]
        if not ready:
            raise HandModelError(f"{cell.name}: the switching stages drive each other in a loop")
        order += ready
        remaining = [group for group in remaining if group not in ready]
    return order


def transition_stages(cell, before, after, switched, capacitance, resistance):
    groups = [group for group in channel_groups(cell) if group & set(switched)]
    stages = []
    for group in stage_order(cell, groups):
        targets = {switched[net] for net in group if net in switched}
        if len(targets) != 1:
            raise HandModelError(f"{cell.name}: nets of one stage switch both ways")
        rail = POWER if targets.pop() else GROUND
        distance = rail_resistances(cell, after, rail, set(group), resistance)
        terms = []
        for net in sorted((net for net in group if net in switched), key=lambda net: (distance.get(net, 0.0), net)):
            if net not in distance:
                raise HandModelError(f"{cell.name}: {net} switches with no on path to {rail}")
            load = capacitance(net)
            terms.append(Term(net, distance[net], load, distance[net] * load))
        stages.append(StageDelay(rail, tuple(terms)))
    return tuple(stages)


def arc_inputs(pin, edge):
    others = {name: 1 for name in INPUTS if name != pin}
    low, high = {**others, pin: 0}, {**others, pin: 1}
    return (low, high) if edge == "rise" else (high, low)


def arc(cell, pin, edge, capacitance, resistance):
    first, second = arc_inputs(pin, edge)
    before = settle(cell, first)
    after = settle(cell, second, before)
    switched = switched_nets(cell, before, after, f"{pin} {edge}s")
    if switched.get(OUTPUT) != (1 if edge == "rise" else 0):
        raise HandModelError(f"{cell.name}: {OUTPUT} does not {edge} when {pin} {edge}s with the other inputs high")
    return Arc(pin, edge, transition_stages(cell, before, after, switched, capacitance, resistance))


# Ties go to the first, in the order given.
def worst(values):
    best = None
    for key, value in values.items():
        if best is None or value > best[1]:
            best = (key, value)
    if best is None:
        raise HandModelError("nothing to choose the worst from")
    return best


# NODE CAPACITANCE

def node_parts(cell, net, capacitance):
    parts = {"wire": penfield.wire_capacitance(cell, net), "junction": 0.0, "overlap": 0.0, "gate": 0.0,
             "load": LOAD_FF * 1e-15 if net == OUTPUT else 0.0}
    for device in cell.devices:
        figures = capacitance[topology.kind(device)]
        for end, area, perimeter in ((device.drain, device.drain_area, device.drain_perimeter),
                                     (device.source, device.source_area, device.source_perimeter)):
            if end == net:
                parts["junction"] += penfield.junction_capacitance(area, perimeter, figures.area, figures.perimeter)
                parts["overlap"] += device.w * figures.overlap
        if device.gate == net:
            parts["gate"] += gate_capacitance(device, figures)
    return parts


# The overlap is counted once more on a driven gate, because its drain swings
# the other way.
def gate_capacitance(device, figures):
    return device.w * (figures.gate + figures.overlap)


def node_capacitance(cell, net, capacitance):
    return sum(node_parts(cell, net, capacitance).values())


# DELAY

def unit_resistance(delay):
    def resistance(position):
        return delay.resistance[position.kind] / position.width
    return resistance


def node_loads(cell, capacitance):
    def load(net):
        return node_capacitance(cell, net, capacitance)
    return load


def delay_arcs(cell, delay):
    load, resistance = node_loads(cell, delay.capacitance), unit_resistance(delay)
    return {(pin, edge): arc(cell, pin, edge, load, resistance) for pin in INPUTS for edge in EDGES}


def delay_figure(cell, delay):
    arcs = delay_arcs(cell, delay)
    _, slowest = worst({key: found.delay for key, found in arcs.items()})
    parts = {}
    for found in arcs.values():
        parts[found.name] = found.delay * 1e9
        for number, stage in enumerate(found.stages, start=1):
            parts[f"{found.name}_stage{number}"] = stage.delay * 1e9
    for net in cell.nodes:
        parts[f"c_{net}_ff"] = node_capacitance(cell, net, delay.capacitance) * 1e15
    return slowest * 1e9, parts


# LATE INPUT

def late_stack(cell):
    found = [stack for stack in cell.stacks
             if stack.kind == "nfet" and any(group[0].gate == LATE_INPUT for group in stack.positions)]
    if len(found) != 1:
        raise HandModelError(f"{cell.name}: {len(found)} NMOS stacks hold {LATE_INPUT}, where the model takes one")
    return found[0], tuple(group[0].gate for group in found[0].positions)


def late_lift(cell):
    _, gates = late_stack(cell)
    late = gates.index(LATE_INPUT)
    return None if late == len(gates) - 1 else Lift(len(gates), late)


# Devices up to the late input have their sources on discharged nodes. Above
# it each source sits on a node that the stack has charged, at the voltage
# of the probe stack.
def late_devices(cell, delay):
    stack, gates = late_stack(cell)
    late = gates.index(LATE_INPUT)
    lift = late_lift(cell)
    if lift is not None and lift not in delay.lifted:
        raise HandModelError(f"{cell.name}: no probe stack of {lift.count} with the late input at {lift.late}")
    devices = []
    for index, group in enumerate(stack.positions):
        if index > late:
            vsb, unit = delay.lifted[lift][index - 1], delay.body[lift, index]
        else:
            vsb, unit = 0.0, delay.resistance["nfet"]
        devices.append((group[0].gate, vsb, unit / sum(device.w for device in group)))
    return stack, gates, devices


def late_figure(cell, delay):
    stack, gates, devices = late_devices(cell, delay)
    load = node_loads(cell, delay.capacitance)
    stages = [Stage(node, resistance, load(node))
              for node, (_, _, resistance) in zip((*stack.nodes, stack.output), devices)]
    terms = late_input.charged_terms(gates, stages)

    found = arc(cell, LATE_INPUT, "rise", load, unit_resistance(delay))
    if len(found.stages) != 2:
        raise HandModelError(f"{cell.name}: {LATE_INPUT} rising switches {len(found.stages)} stages, not two")
    if {term.node for term in terms} != set(found.stages[0].nodes):
        raise HandModelError(f"{cell.name}: the late-input stage charges {', '.join(term.node for term in terms)}, "
                             f"where the switch levels give {', '.join(found.stages[0].nodes)}")
    first = sum(term.delay for term in terms)
    second = found.stages[1].delay
    parts = {"stage1": first * 1e9, "stage2": second * 1e9}
    for gate, vsb, resistance in devices:
        parts[f"vsb_{gate.lower()}_v"] = vsb
        parts[f"r_{gate.lower()}_ohm"] = resistance
    for term in terms:
        parts[f"{term.node}_r_ohm"] = term.resistance
        parts[f"{term.node}_c_ff"] = term.capacitance * 1e15
        parts[f"{term.node}_term"] = term.delay * 1e9
    return (first + second) * 1e9, parts


# SLEEP

@dataclass(frozen=True)
class Holder:
    name: str
    fingers: int  # of the position nearest the output
    single: Leak
    stacked: Leak


# Chains run from a rail to a net: the stacks of the topology study, and
# every other position with one end on its own rail.
def chains(cell):
    found = [(stack.kind, stack.rail, stack.output, stack.positions) for stack in cell.stacks]
    stacked = {device.name for stack in cell.stacks for device in stack.devices}
    for position in cell.positions:
        rail = RAILS[position.kind]
        if stacked & {device.name for device in position.devices} or rail not in position.ends:
            continue
        output = next((net for net in position.ends if net != rail), None)
        if output is not None and output not in RAIL_LEVELS:
            found.append((position.kind, rail, output, (position.devices,)))
    return found


def oriented_geometry(device, output):
    if device.drain == output:
        return (device.drain_area, device.source_area, device.drain_perimeter, device.source_perimeter)
    return (device.source_area, device.drain_area, device.source_perimeter, device.drain_perimeter)


# A chain holds the sleep state when it is off and runs from its rail to a
# net at the other level ("Static Dissipation" in "Circuit Characterization
# and Performance Estimation"). It leaks as its device
# nearest the output does alone, times the factor of as many equal devices
# in series as the chain has off.
def sleep_holders(cell):
    levels = settle(cell, {pin: 0 for pin in INPUTS})
    holders = []
    for kind, rail, output, groups in chains(cell):
        if levels.get(output) is None:
            raise HandModelError(f"{cell.name}: {output} has no level with every input low")
        if levels[output] == RAIL_LEVELS[rail]:
            continue
        off = [group for group in groups if not gate_on(kind, group[0].gate, levels)]
        if not off:
            raise HandModelError(f"{cell.name}: on devices tie {output} to {rail} with every input low")
        if len({(device.w, device.l, len(group)) for group in groups for device in group}) != 1:
            raise HandModelError(f"{cell.name}: the {kind} chain to {output} has devices of unequal size, "
                                 f"and its factor is measured on equal ones")
        device = groups[-1][0]
        geometry = oriented_geometry(device, output)
        name = f"{kind}_{output}_{''.join(group[0].gate for group in groups)}"
        holders.append(Holder(name, len(groups[-1]), Leak(device.model, device.w, device.l, geometry, 1),
                              Leak(device.model, device.w, device.l, geometry, len(off))))
    if not holders:
        raise HandModelError(f"{cell.name}: no off device holds the sleep state")
    names = [holder.name for holder in holders]
    if len(set(names)) != len(names):
        raise HandModelError(f"{cell.name}: two chains hold the sleep state under one name")
    return holders


def sleep_figure(cell, leakage):
    total = 0.0
    parts = {}
    for holder in sleep_holders(cell):
        for leak in (holder.single, holder.stacked):
            if leak not in leakage.currents:
                raise HandModelError(f"{cell.name}: no off-current measured for {leak.label}")
        single = leakage.currents[holder.single] * holder.fingers
        factor = leakage.currents[holder.stacked] / leakage.currents[holder.single]
        parts[f"{holder.name}_off"] = single * 1e12
        parts[f"{holder.name}_factor"] = factor
        parts[holder.name] = single * factor * 1e12
        total += single * factor
    return total * 1e12, parts


# INPUT CAPACITANCE

def pin_capacitance(devices, capacitance):
    pins = {}
    for pin in INPUTS:
        on_pin = [device for device in devices if device.gate == pin]
        if not on_pin:
            raise HandModelError(f"no device has its gate on {pin}")
        pins[pin] = sum(gate_capacitance(device, capacitance[topology.kind(device)]) for device in on_pin)
    return pins


def cin_figure(cell, capacitance):
    try:
        pins = pin_capacitance(cell.devices, capacitance.capacitance)
    except HandModelError as error:
        raise HandModelError(f"{cell.name}: {error}") from None
    _, largest = worst(pins)
    return largest * 1e15, {pin.lower(): value * 1e15 for pin, value in pins.items()}


# AREA

# Each finger is an edge between its two diffusion nets. A row needs a
# diffusion break wherever one trail through the edges cannot continue, and
# the fewest trails that cover a connected group of edges is half its nets of
# odd degree, or one.
def row_columns(devices, limit):
    edges = []
    for device in devices:
        try:
            count = len(fingers(device.w, limit))
        except NetlistError as error:
            raise HandModelError(f"{device.name}: {error}") from None
        edges += [(device.drain, device.source)] * count
    if not edges:
        return 0, 0, 0
    degree = defaultdict(int)
    for first, second in edges:
        degree[first] += 1
        degree[second] += 1
    trails = 0
    for group in set(connected(edges).values()):
        trails += max(1, sum(degree[net] % 2 for net in group) // 2)
    return len(edges), trails - 1, len(edges) + trails - 1


def area_figure(schematic, style):
    rows = {kind: row_columns([device for device in schematic if topology.kind(device) == kind], style.rows[kind])
            for kind in MODELS}
    _, columns = worst({kind: row[2] for kind, row in rows.items()})
    width = (columns + EDGE_COLUMNS) * style.column_pitch
    parts = {}
    for kind, row in rows.items():
        name = "nmos" if kind == "nfet" else "pmos"
        parts.update({f"{name}_fingers": row[0], f"{name}_breaks": row[1], f"{name}_columns": row[2]})
    parts.update({"columns": columns, "tracks": width / style.track_pitch, "width_um": width,
                  "height_um": style.height})
    return width * style.height, parts


# ENERGY

def energy_nets(cell):
    first, second = arc_inputs(LATE_INPUT, "rise")
    before = settle(cell, first)
    after = settle(cell, second, before)
    again = settle(cell, first, after)
    for net in cell.nodes:
        if again[net] != before[net]:
            raise HandModelError(f"{cell.name}: {net} does not return to its level when {LATE_INPUT} falls again")
    return sorted(switched_nets(cell, before, after, f"{LATE_INPUT} rises"))


# Every switched net is taken over the full supply ("Dynamic Dissipation" in
# "Circuit Characterization and Performance Estimation").
# Stack nodes that charge through an NMOS stop near VDD less its threshold, so
# a stack with charged nodes comes out a little high.
def energy_figure(cell, capacitance):
    vdd = capacitance.corner.vdd
    parts = {}
    cycle = 0.0
    for net in energy_nets(cell):
        load = node_capacitance(cell, net, capacitance.capacitance)
        parts[f"c_{net}_ff"] = load * 1e15
        cycle += load * vdd * vdd
    parts["vdd_v"] = vdd
    parts["cycle"] = cycle * 1e15
    return cycle / 2 * 1e15, parts


# HAND FIGURES

@dataclass(frozen=True)
class Result:
    cell: str
    figures: dict  # figure: value
    parts: dict  # figure: {part: value}


def hand_figures(cell, technology):
    found = {
        "tpd_ns": delay_figure(cell, technology.delay),
        "tpd_late_ns": late_figure(cell, technology.delay),
        "sleep_pa": sleep_figure(cell, technology.leakage),
        "cin_ff": cin_figure(cell, technology.capacitance),
        "area_um2": area_figure(cell.schematic, technology.style),
        "energy_fj": energy_figure(cell, technology.capacitance),
    }
    return Result(cell.name, {name: value for name, (value, _) in found.items()},
                  {name: parts for name, (_, parts) in found.items()})


# DECKS

def _seconds(ns):
    return f"{ns:g}n"


def on_level(kind, vdd):
    return vdd if kind == "nfet" else 0.0


def rail_level(kind, vdd):
    return 0.0 if kind == "nfet" else vdd


def nfet_probe(tag):
    return late_input.Probe(tag, penfield.Size(NFET, PROBE_WIDTH_UM, LENGTH_UM))


# The PMOS probe mirrors late_input's NMOS one: source and body at VDD, gate
# at 0 and each drain VDD minus one of the points below the source.
def pfet_probe_lines(tag, vdd):
    lines = [f"V{tag}_src {tag}_src 0 {vdd:g}", f"V{tag}_gate {tag}_gate 0 0"]
    for step, drain in enumerate(penfield.req_points(vdd)):
        lines += [
            f"V{tag}_{step} {tag}_d{step} 0 {vdd - drain:.6g}",
            f"X{tag}_{step} {tag}_d{step} {tag}_gate {tag}_src {tag}_src {PFET}"
            f" w={PROBE_WIDTH_UM:g} l={LENGTH_UM:g}",
        ]
    return lines


def lift_tag(lift):
    return f"lift_{lift.count}_{lift.late}"


def body_tag(lift, position):
    return f"body_{lift.count}_{lift.late}_{position}"


# Every gate of the probe stack is on but the late input's, and its top sits
# at VDD as the NAND output does before the edge.
def lift_lines(lift, vdd):
    tag = lift_tag(lift)
    nodes = ["0"] + [f"{tag}_n{index}" for index in range(1, lift.count)] + [f"{tag}_top"]
    lines = [f"V{tag}_top {tag}_top 0 {vdd:g}", f"V{tag}_on {tag}_on 0 {vdd:g}"]
    for index in range(lift.count):
        gate = "0" if index == lift.late else f"{tag}_on"
        lines.append(f"X{tag}_{index} {nodes[index + 1]} {gate} {nodes[index]} 0 {NFET}"
                     f" w={PROBE_WIDTH_UM:g} l={LENGTH_UM:g}")
    return lines


def capacitance_lines(vdd):
    lines = []
    for kind, model in MODELS.items():
        rest, on = rail_level(kind, vdd), on_level(kind, vdd)
        for probe, (area, perimeter) in JUNCTION_PROBES.items():
            tag = f"junction_{kind}_{probe}"
            lines += [
                f"V{tag}_rail {tag}_rail 0 {rest:g}",
                f"V{tag} {tag} 0 {penfield.ramp(rest, on)}",
                f"X{tag} {tag} {tag}_rail {tag}_rail {tag}_rail {model}"
                f" w={JUNCTION_WIDTH_UM:g} l={JUNCTION_LENGTH_UM:g} ad={area:g} pd={perimeter:g}",
            ]
        tag = f"overlap_{kind}"
        lines += [
            f"V{tag}_rail {tag}_rail 0 {rest:g}",
            f"V{tag}_drain {tag}_drain 0 {penfield.ramp(rest, on)}",
            f"V{tag} {tag}_gate {tag}_rail 0",
            f"X{tag} {tag}_drain {tag}_gate {tag}_rail {tag}_rail {model} w={PROBE_WIDTH_UM:g} l={LENGTH_UM:g}",
        ]
        tag = f"gate_{kind}"
        lines += [
            f"V{tag}_rail {tag}_rail 0 {rest:g}",
            f"V{tag} {tag} 0 {penfield.ramp(rest, on)}",
            f"X{tag} {tag}_rail {tag} {tag}_rail {tag}_rail {model} w={PROBE_WIDTH_UM:g} l={LENGTH_UM:g}",
        ]
    return lines


def charge_sources():
    found = {}
    for kind in MODELS:
        for probe in JUNCTION_PROBES:
            found[f"junction_{kind}_{probe}"] = f"vjunction_{kind}_{probe}"
        found[f"overlap_{kind}"] = f"voverlap_{kind}"
        found[f"gate_{kind}"] = f"vgate_{kind}"
    return found


def charge_control():
    stop = _seconds(STOP_NS)
    sources = charge_sources()
    return [
        spice.transient(STOP_NS, STEP_PS),
        *[f"meas tran {name} integ i({source}) from=0 to={stop}" for name, source in sources.items()],
        spice.echo_figures({name: name for name in sources}),
    ]


def moved_probes(lifts):
    return {body_tag(lift, position): f"{lift_tag(lift)}_n{position}"
            for lift in lifts for position in range(lift.late + 1, lift.count)}


def delay_values(lifts):
    values = {}
    for step in range(penfield.REQ_STEPS + 1):
        values[f"res_nfet_i_{step}"] = f"-i(vres_nfet_{step})"
        values[f"res_pfet_i_{step}"] = f"i(vres_pfet_{step})"
    for lift in lifts:
        for index in range(1, lift.count):
            values[f"{lift_tag(lift)}_v{index}"] = f"v({lift_tag(lift)}_n{index})"
    for tag in moved_probes(lifts):
        values[f"{tag}_vs"] = f"v({tag}_src)"
        for step in range(penfield.REQ_STEPS + 1):
            values[f"{tag}_i_{step}"] = f"-i(v{tag}_{step})"
    return values


def delay_deck(corner, lifts):
    vdd = corner.vdd
    moves = moved_probes(lifts)
    values = delay_values(lifts)
    lines = [
        spice.deck_header(f"chox hand model resistance and capacitance at {corner.name}", corner),
        "* EQUIVALENT RESISTANCE",
        *late_input.probe_lines(nfet_probe("res_nfet"), vdd),
        *pfet_probe_lines("res_pfet", vdd),
        "",
        "* CHARGED STACKS AND THEIR DEVICES",
    ]
    for lift in lifts:
        lines += lift_lines(lift, vdd)
    for tag in moves:
        lines += late_input.probe_lines(nfet_probe(tag), vdd)
    lines += ["", "* JUNCTION, OVERLAP AND GATE", *capacitance_lines(vdd), "", ".control", "op"]
    if moves:
        # echo reads the current plot only, so every figure is read from the
        # second operating point, which the moved sources do not disturb.
        lines += [
            *[f"let {tag}_vsb = v({node})" for tag, node in moves.items()],
            *[f"alter v{tag}_src dc = {tag}_vsb" for tag in moves],
            "op",
        ]
    lines += [
        *[f"let {name} = {vector}" for name, vector in values.items()],
        spice.echo_figures({name: name for name in values}),
        *charge_control(),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def capacitance_deck(corner):
    return "\n".join([
        spice.deck_header(f"chox hand model capacitance at {corner.name}", corner),
        "* JUNCTION, OVERLAP AND GATE",
        *capacitance_lines(corner.vdd),
        "",
        ".control",
        *charge_control(),
        "quit",
        ".endc",
        ".end",
    ])


def leak_lines(number, leak, vdd):
    tag = f"leak{number}"
    rest = rail_level(leak.kind, vdd)
    drain_area, source_area, drain_perimeter, source_perimeter = leak.geometry
    nodes = [f"{tag}_rail"] + [f"{tag}_n{index}" for index in range(1, leak.count)] + [f"{tag}_drain"]
    lines = [f"V{tag}_rail {tag}_rail 0 {rest:g}", f"V{tag}_drain {tag}_drain 0 {vdd - rest:g}"]
    for index in range(leak.count):
        lines.append(
            f"X{tag}_{index} {nodes[index + 1]} {tag}_rail {nodes[index]} {tag}_rail {leak.model}"
            f" w={leak.w:g} l={leak.l:g} ad={drain_area:g} as={source_area:g}"
            f" pd={drain_perimeter:g} ps={source_perimeter:g}")
    return lines


def leakage_deck(corner, leaks):
    vdd = corner.vdd
    lines = [
        spice.deck_header(f"chox hand model off-currents at {corner.name}", corner),
        "* OFF DEVICES AND STACKS, EACH WITH ITS OWN SOURCES",
    ]
    for number, leak in enumerate(leaks):
        lines += leak_lines(number, leak, vdd)
    values = {f"leak{number}_i": f"{'-' if leak.kind == 'nfet' else ''}i(vleak{number}_drain)"
              for number, leak in enumerate(leaks)}
    lines += [
        "",
        ".control",
        "op",
        *[f"let {name} = {vector}" for name, vector in values.items()],
        spice.echo_figures({name: name for name in values}),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


# READING THE RUNS

def positive(value, what, source):
    if value <= 0:
        raise HandModelError(f"{source}: {what} is {value:g}, not positive")
    return value


def probe_resistance(figures, tag, vdd):
    points = tuple((drain, figures[f"{tag}_i_{step}"]) for step, drain in enumerate(penfield.req_points(vdd)))
    try:
        return penfield.equivalent_resistance(points) * PROBE_WIDTH_UM
    except penfield.PenfieldError as error:
        raise HandModelError(f"{figures.source}: {tag}: {error}") from None


def read_capacitance(figures, vdd):
    def delivered(name):
        return -figures[name]

    found = {}
    for kind in MODELS:
        swing = vdd if kind == "nfet" else -vdd
        try:
            charge = {probe: delivered(f"junction_{kind}_{probe}") for probe in JUNCTION_PROBES}
            base_area, base_perimeter = JUNCTION_PROBES["base"]
            area_step = JUNCTION_PROBES["area"][0] - base_area
            perimeter_step = JUNCTION_PROBES["perimeter"][1] - base_perimeter
            found[kind] = Capacitance(
                area=penfield.charge_capacitance(charge["area"] - charge["base"], swing * area_step,
                                                 f"{kind} junction area"),
                perimeter=penfield.charge_capacitance(charge["perimeter"] - charge["base"], swing * perimeter_step,
                                                      f"{kind} junction sidewall"),
                overlap=penfield.charge_capacitance(-delivered(f"overlap_{kind}"), swing, f"{kind} overlap")
                / PROBE_WIDTH_UM,
                gate=penfield.charge_capacitance(delivered(f"gate_{kind}"), swing, f"{kind} gate") / PROBE_WIDTH_UM,
            )
        except penfield.PenfieldError as error:
            raise HandModelError(f"{figures.source}: {error}") from None
    return found


def read_delay(figures, corner, lifts):
    vdd = corner.vdd
    resistance = {"nfet": probe_resistance(figures, "res_nfet", vdd),
                  "pfet": probe_resistance(figures, "res_pfet", vdd)}
    lifted = {}
    body = {}
    for lift in lifts:
        voltages = tuple(figures[f"{lift_tag(lift)}_v{index}"] for index in range(1, lift.count))
        for index, voltage in enumerate(voltages, start=1):
            if index > lift.late and not 0 < voltage < vdd:
                raise HandModelError(f"{figures.source}: node {index} of the probe stack sits at {voltage:g} V,"
                                     f" outside 0 to {vdd:g} V")
        lifted[lift] = voltages
        for position in range(lift.late + 1, lift.count):
            tag = body_tag(lift, position)
            expected = voltages[position - 1]
            if abs(figures[f"{tag}_vs"] - expected) > 1e-4:
                raise HandModelError(f"{figures.source}: probe {tag} has its source at {figures[f'{tag}_vs']:g} V,"
                                     f" not at {expected:g} V")
            body[lift, position] = probe_resistance(figures, tag, vdd)
    return DelayFigures(corner, resistance, read_capacitance(figures, vdd), lifted, body)


def read_leakage(figures, corner, leaks):
    currents = {}
    for number, leak in enumerate(leaks):
        currents[leak] = positive(figures[f"leak{number}_i"], f"the off-current of {leak.label}", figures.source)
    return LeakageFigures(corner, currents)


def probe_requests(cells):
    lifts = sorted({lift for lift in map(late_lift, cells) if lift is not None},
                   key=lambda lift: (lift.count, lift.late))
    leaks = []
    for cell in cells:
        for holder in sleep_holders(cell):
            for leak in (holder.single, holder.stacked):
                if leak not in leaks:
                    leaks.append(leak)
    return lifts, leaks


# One ngspice process per corner, because each loads the model library once.
def measure(cells, runs=RUNS):
    lifts, leaks = probe_requests(cells)
    corners = {name: spice.find_corner(SUPPLY, name) for name in (DELAY_CORNER, CAPACITANCE_CORNER, SLEEP_CORNER)}
    decks = {
        DELAY_CORNER: (delay_deck(corners[DELAY_CORNER], lifts), [*delay_values(lifts), *charge_sources()]),
        CAPACITANCE_CORNER: (capacitance_deck(corners[CAPACITANCE_CORNER]), list(charge_sources())),
        SLEEP_CORNER: (leakage_deck(corners[SLEEP_CORNER], leaks), [f"leak{number}_i" for number in range(len(leaks))]),
    }
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs_by_corner = {name: pool.submit(spice.run, Path(runs) / f"hand_model_{name}", deck, names)
                          for name, (deck, names) in decks.items()}
        figures = {name: run.result() for name, run in runs_by_corner.items()}
    return (
        read_delay(figures[DELAY_CORNER], corners[DELAY_CORNER], lifts),
        CapacitanceFigures(corners[CAPACITANCE_CORNER],
                           read_capacitance(figures[CAPACITANCE_CORNER], corners[CAPACITANCE_CORNER].vdd)),
        read_leakage(figures[SLEEP_CORNER], corners[SLEEP_CORNER], leaks),
    )


# REPORT

def corner_lines(name, corner):
    return [(f"measured.{name}.vdd_v", corner.vdd), (f"measured.{name}.temp_c", corner.temp)]


def capacitance_report(name, capacitance):
    lines = []
    for kind, figures in capacitance.items():
        lines += [
            (f"measured.{name}.{kind}.cj_ff_per_um2", figures.area * 1e15),
            (f"measured.{name}.{kind}.cjsw_ff_per_um", figures.perimeter * 1e15),
            (f"measured.{name}.{kind}.overlap_ff_per_um", figures.overlap * 1e15),
            (f"measured.{name}.{kind}.gate_ff_per_um", figures.gate * 1e15),
        ]
    return lines


# Probes of one size with other diffusion sizes get a count after the first.
def leak_names(leaks):
    seen = defaultdict(int)
    names = {}
    for leak in leaks:
        seen[leak.label] += 1
        names[leak] = leak.label if seen[leak.label] == 1 else f"{leak.label}_g{seen[leak.label]}"
    return names


def measured_lines(technology):
    delay, capacitance, leakage, style = (technology.delay, technology.capacitance, technology.leakage,
                                          technology.style)
    lines = [("measured.load_ff", LOAD_FF), ("measured.probe_width_um", PROBE_WIDTH_UM)]
    lines += corner_lines(delay.corner.name, delay.corner)
    lines += [(f"measured.{delay.corner.name}.{kind}.r_ohm_um", value) for kind, value in delay.resistance.items()]
    lines += capacitance_report(delay.corner.name, delay.capacitance)
    for lift, voltages in delay.lifted.items():
        tag = lift_tag(lift)
        lines += [(f"measured.{delay.corner.name}.{tag}.node{index}_v", voltage)
                  for index, voltage in enumerate(voltages, start=1)]
        lines += [(f"measured.{delay.corner.name}.{tag}.position{position}_r_ohm_um", delay.body[lift, position])
                  for position in range(lift.late + 1, lift.count)]
    lines += corner_lines(capacitance.corner.name, capacitance.corner)
    lines += capacitance_report(capacitance.corner.name, capacitance.capacitance)
    lines += corner_lines(leakage.corner.name, leakage.corner)
    names = leak_names(leakage.currents)
    lines += [(f"measured.{leakage.corner.name}.off.{names[leak]}_pa", current * 1e12)
              for leak, current in leakage.currents.items()]
    lines += [
        ("measured.slice.track_pitch_um", style.track_pitch),
        ("measured.slice.column_pitch_um", style.column_pitch),
        ("measured.slice.height_um", style.height),
        ("measured.slice.nmos_row_um", style.rows["nfet"]),
        ("measured.slice.pmos_row_um", style.rows["pfet"]),
    ]
    return lines


def result_lines(result):
    lines = []
    for figure in FIGURES:
        lines.append((f"hand.{result.cell}.{figure}", result.figures[figure]))
        lines += [(f"hand.{result.cell}.{figure}.{part}", value) for part, value in result.parts[figure].items()]
    return lines


def report_text(technology, results):
    lines = measured_lines(technology)
    for result in results:
        lines += result_lines(result)
    return "".join(f"{name} = {value:.{DIGITS}g}\n" for name, value in lines)


def write_report(text, study=STUDY):
    target = Path(study) / REPORT
    target.parent.mkdir(parents=True, exist_ok=True)
    part = target.with_suffix(".part")
    part.write_text(text)
    part.replace(target)
    return target


# STUDY

def run_study(cells=CELLS, extracted=EXTRACTED, schematics=SCHEMATICS, runs=RUNS,
              template_path=slice_template.SLICE_TOML, tech_path=slice_template.TECH_FILE):
    loaded = [load_cell(name, extracted, schematics) for name in cells]
    style = load_style(template_path, tech_path)
    delay, capacitance, leakage = measure(loaded, runs)
    technology = Technology(delay, capacitance, leakage, style)
    return report_text(technology, [hand_figures(cell, technology) for cell in loaded])


def main():
    started = time.monotonic()
    text = run_study()
    target = write_report(text)
    print(text, end="", flush=True)
    print(f"hand_model: wrote {target} in {time.monotonic() - started:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, HandModelError) as error:
        sys.exit(f"hand_model: {error}")
