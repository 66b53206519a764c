import argparse
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from choxstack import spice
from choxstack.cdl import CdlError, read_cdl, read_netlist
from choxstack.layout.lcnetlist import fingers
from choxstack.layout.template import TemplateError, load_template
from choxstack.study import mobility
from choxstack.study.mobility import LENGTH_UM, LOAD_FF, NFET, PFET, RAMP_NS, SizingError

ROOT = spice.ROOT
RUNS = ROOT / "build" / "runs"

INPUTS = ("A", "B", "C", "D")
GROUND = "VGND"
EDGES = ("rise", "fall")

# Every limit is tightened by this share, for the change in wiring when the
# cell is laid out again at the chosen widths.
MARGIN = 0.04
# Every variant is sized to A's rows, so that the comparison is fair.
TARGETS = "and4a"
ROWS = ("and4a_delay", "and4a_input_capacitance", "and4a_edge_balance")
DELAY_ROWS = ("and4a_delay",)  # met by a wider first-stage NMOS
MIN_WIDTH_UM = 0.42

# The worst arc is balanced at the corner where the delay limit binds. At tt
# the NAND4 stack is relatively faster than at ss 125 C, and sizings balanced
# there came out at 0.58 to 0.61 ns at ss 3.0 V.
BALANCE = ("3v3", "ss")
ROUNDS = 8
BALANCE_TOLERANCE = 0.01  # of rise over fall

# NAND4 NMOS widths of the first pass. The second takes every hundredth
# between the first whose balanced worst arc meets the delay limit and the one
# before it. Of both passes, the narrowest that meets every limit is chosen.
COARSE_UM = (0.42, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3)
EVALUATIONS = 4  # candidates simulated at every corner, narrowest first

START_NS = 1.0
HOLD_NS = 5.0  # from each input edge to the next edge or the end
MAX_STEP_PS = 2.0


@dataclass(frozen=True)
class Topology:
    cell: str
    first: str  # gate names of the two stages
    second: str
    stage_nets: tuple  # first-stage outputs, the second stage's inputs
    first_stack: str  # stack ratio of the first-stage NMOS
    second_stack: str = None  # stack ratio of the second-stage PMOS, if in series
    fingers: tuple = ()  # (role, fingers) past the default of one
    balanced_pins: tuple = ("A",)  # inputs whose worst rise and worst fall are balanced
    derived_from: str = None  # cell whose committed widths this one takes, with no search
    pmos_as_nmos: bool = False  # every PMOS as wide as the NMOS of its own stage

    @property
    def roles(self):
        return (f"{self.first}_nmos", f"{self.first}_pmos", f"{self.second}_nmos", f"{self.second}_pmos")

    @property
    def schematic(self):
        return ROOT / "cells" / f"{self.cell}.cdl"

    @property
    def extracted(self):
        return ROOT / "build" / "extracted" / f"{self.cell}.spice"

    def finger_count(self, role):
        return dict(self.fingers).get(role, 1)


# Every role has a fixed finger count, so the placement keeps its columns: A
# one finger per device (five columns, 12 tracks), B two fingers for each
# NOR2 PMOS (eight columns, 18 tracks). A's worst arc is A, the bottom of its
# stack. In B the inputs of the first NAND2 contend: A falling is the slower
# fall, and B rising the slower rise, because n1 also turns on the NOR2 PMOS at
# VPWR, which has the discharged node p1 to charge.
# C and D isolate one rule each and take A's committed widths: C with every
# PMOS as wide as its stage's NMOS, D as they are, with the stack reversed.
TOPOLOGIES = {
    "chox_and4a": Topology("chox_and4a", "nand4", "inv", ("nand",), "k4_n"),
    "chox_and4b": Topology("chox_and4b", "nand2", "nor2", ("n1", "n2"), "k2_n", "k2_p", (("nor2_pmos", 2),),
                           ("A", "B")),
    "chox_and4c": Topology("chox_and4c", "nand4", "inv", ("nand",), "k4_n", derived_from="chox_and4a",
                           pmos_as_nmos=True),
    "chox_and4d": Topology("chox_and4d", "nand4", "inv", ("nand",), "k4_n", derived_from="chox_and4a"),
}


@dataclass(frozen=True)
class Limit:
    row: str
    supply: str
    corner: str
    figure: str  # as the bench prints it
    low: float = None
    high: float = None
    unit: str = ""

    def bounds(self, margin=MARGIN):
        # Rounded, so that 0.8 tightened by 4 % is 0.832 and not a hair above it
        low = None if self.low is None else round(self.low * (1 + margin), 9)
        high = None if self.high is None else round(self.high * (1 - margin), 9)
        return low, high

    def miss(self, value, margin=MARGIN):
        low, high = self.bounds(margin)
        unit = f" {self.unit}" if self.unit else ""
        where = f"{self.row} at {self.corner} {self.supply}"
        if low is not None and value < low:
            return f"{where}: {value:.4g}{unit} under {low:.4g}{unit} ({self.low:g} with {margin:.0%} margin)"
        if high is not None and value > high:
            return f"{where}: {value:.4g}{unit} over {high:.4g}{unit} ({self.high:g} with {margin:.0%} margin)"
        return None


@dataclass(frozen=True)
class Sizing:
    first_nmos: float
    first_pmos: float
    second_nmos: float
    second_pmos: float

    def widths(self, roles):
        return dict(zip(roles, (self.first_nmos, self.first_pmos, self.second_nmos, self.second_pmos)))


@dataclass(frozen=True)
class Start:
    first_nmos: float
    second_nmos: float
    second_pmos: float
    first_pmos: float  # r k times the first-stage NMOS, inside its bounds, before the balance


@dataclass(frozen=True)
class Balanced:
    start: Start
    first_pmos: float  # um, as the last round left it
    rounds: int
    rise_ns: float  # of the balanced arc in the last round
    fall_ns: float
    bound: str = None  # set where the balance needs a width past its bounds

    @property
    def ratio(self):
        return self.rise_ns / self.fall_ns

    def sizing(self):
        return Sizing(self.start.first_nmos, round(self.first_pmos, 2), self.start.second_nmos, self.start.second_pmos)


@dataclass(frozen=True)
class Evaluation:
    delays: dict  # (pin, edge): ns
    cin_ff: float

    @property
    def tpd_ns(self):
        return worst_arc(self.delays)[1]

    @property
    def rise_fall_ratio(self):
        return self.delays[INPUTS[-1], "rise"] / self.delays[INPUTS[-1], "fall"]

    def figure(self, name):
        return getattr(self, name)


@dataclass(frozen=True)
class Load:
    junctions: dict  # schematic device: (AD, AS in um2 per um, PD, PS in um per um)
    capacitors: list  # extracted wiring, kept as it is


# WIDTH RULES

def hundredths_up(width):
    return math.ceil(round(width * 100, 6)) / 100


def second_stage_width(first_nmos, r, first_stack, second_stack, cg_ff_per_um, load_ff=LOAD_FF):
    # Equal stage efforts ("Method of Logical Effort"). The first-stage pull-down
    # drives like one device of k_first times its width, and the second stage,
    # with its PMOS r / k_second times its NMOS, drives like an inverter of
    # Wn = W2 and Wp = r W2: Cload / (Cg (1 + r) W2) equals
    # Cg (1 + r / k_second) W2 / (Cg (1 + r) k_first W1). An inverter has k_second = 1.
    return math.sqrt(first_stack * first_nmos * load_ff / (cg_ff_per_um * (1 + r / second_stack)))


def bound_of(topology, role, rows):
    return rows["pmos" if role.endswith("pmos") else "nmos"] * topology.finger_count(role)


def start_widths(topology, first_nmos, figures, rows):
    r, first_stack = figures["r"], figures[topology.first_stack]
    second_stack = figures[topology.second_stack] if topology.second_stack else 1.0
    first_pmos_role, second_nmos_role, second_pmos_role = topology.roles[1:]
    second_nmos = max(hundredths_up(
        second_stage_width(first_nmos, r, first_stack, second_stack, figures["cg"])), MIN_WIDTH_UM)
    second_nmos = min(second_nmos, bound_of(topology, second_nmos_role, rows))
    second_pmos = min(max(hundredths_up(r * second_nmos / second_stack), MIN_WIDTH_UM),
                      bound_of(topology, second_pmos_role, rows))
    first_pmos = min(max(r * first_stack * first_nmos, MIN_WIDTH_UM), bound_of(topology, first_pmos_role, rows))
    return Start(first_nmos, second_nmos, second_pmos, first_pmos)


def finger_counts(topology, sizing, rows):
    return {role: len(fingers(width, rows["pmos" if role.endswith("pmos") else "nmos"]))
            for role, width in sizing.widths(topology.roles).items()}


def out_of_bounds(topology, sizing, rows):
    problems = []
    for role, width in sizing.widths(topology.roles).items():
        row = rows["pmos" if role.endswith("pmos") else "nmos"]
        count = topology.finger_count(role)
        if width < MIN_WIDTH_UM * count:
            problems.append(f"{role} {width:.2f} um under {count} finger{'s' if count > 1 else ''} of {MIN_WIDTH_UM} um")
        elif len(fingers(width, row)) != count:
            problems.append(f"{role} {width:.2f} um takes {len(fingers(width, row))} fingers of the {row} um row, "
                            f"not {count}")
    return problems


# LIMITS

def _read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


def read_limits(files=spice.LIMITS, rows=ROWS):
    limits = []
    for supply, path in files.items():
        specs = {spec.get("name"): spec for spec in _read_toml(path).get("spec", [])}
        for row in rows:
            spec = specs.get(row)
            if spec is None:
                raise SizingError(f"{path}: no spec {row}")
            if "min" not in spec and "max" not in spec:
                raise SizingError(f"{path}: {row} has neither min nor max")
            if not spec.get("corners"):
                raise SizingError(f"{path}: {row} names no corners")
            bench, _, figure = str(spec.get("figure", "")).partition(".")
            if bench != TARGETS or figure not in ("tpd_ns", "cin_ff", "rise_fall_ratio"):
                raise SizingError(f"{path}: {row} judges {spec.get('figure')}, which the study does not measure")
            for corner in spec["corners"]:
                limits.append(Limit(row, supply, corner, figure, spec.get("min"), spec.get("max"), spec.get("unit", "")))
    return limits


def corners_of(limits):
    needed = sorted({(limit.supply, limit.corner) for limit in limits} | {BALANCE})
    return {key: spice.find_corner(*key) for key in needed}


def committed_widths(topology, cell):
    """The one width of each role in a committed schematic."""
    widths = {}
    for device in cell.devices:
        role = device_roles(topology, cell)[device.name]
        if widths.setdefault(role, device.w) != device.w:
            raise SizingError(f"{cell.name}: {role} devices differ in width ({widths[role]:g} and {device.w:g} um)")
    return widths


def derived_sizing(topology, schematic=None):
    source = TOPOLOGIES[topology.derived_from]
    try:
        cell = read_cdl(schematic or source.schematic)[source.cell]
    except CdlError as error:
        raise SizingError(str(error)) from None
    widths = [committed_widths(source, cell)[role] for role in source.roles]
    first_nmos, first_pmos, second_nmos, second_pmos = widths
    if topology.pmos_as_nmos:
        first_pmos, second_pmos = first_nmos, second_nmos
    return Sizing(first_nmos, first_pmos, second_nmos, second_pmos)


# LAYOUT LOAD

def device_roles(topology, cell):
    roles = {}
    first_nmos, first_pmos, second_nmos, second_pmos = topology.roles
    for device in cell.devices:
        if device.model not in (NFET, PFET):
            raise SizingError(f"{cell.name}: {device.name} is a {device.model}, not a 5 V device of the kit")
        nmos = device.model == NFET
        if device.gate in INPUTS:
            roles[device.name] = first_nmos if nmos else first_pmos
        elif device.gate in topology.stage_nets:
            roles[device.name] = second_nmos if nmos else second_pmos
        else:
            raise SizingError(f"{cell.name}: {device.name} has its gate on {device.gate}, "
                              f"neither an input nor {' or '.join(topology.stage_nets)}")
    if sorted(set(roles.values())) != sorted(topology.roles):
        raise SizingError(f"{cell.name}: devices fill {', '.join(sorted(set(roles.values())))}, not every role")
    return roles


def layout_load(schematic, extracted):
    nets = {net for device in schematic.devices for net in (device.drain, device.gate, device.source, device.body)}
    nets |= set(schematic.ports)
    junctions = {}
    used = set()
    for device in schematic.devices:
        ends = {device.drain, device.source}
        found = [other for other in extracted.devices
                 if other.model == device.model and other.gate == device.gate and {other.drain, other.source} == ends]
        if not found:
            raise SizingError(f"{extracted.name}: no extracted device matches {device.name}")
        width = sum(other.w for other in found)
        totals = [0.0, 0.0, 0.0, 0.0]
        for other in found:
            geometry = (other.drain_area, other.source_area, other.drain_perimeter, other.source_perimeter)
            if None in geometry:
                raise SizingError(f"{extracted.name}: {other.name} lacks ad, as, pd or ps")
            if other.drain != device.drain:
                geometry = (geometry[1], geometry[0], geometry[3], geometry[2])
            totals = [total + value for total, value in zip(totals, geometry)]
            used.add(other.name)
        if abs(width - device.w) > 0.005:
            raise SizingError(f"{extracted.name}: {device.name} is {width:g} um wide, {device.w:g} um in the schematic")
        junctions[device.name] = tuple(total / width for total in totals)
    extra = [device.name for device in extracted.devices if device.name not in used]
    if extra:
        raise SizingError(f"{extracted.name}: {', '.join(extra)} match no schematic device")
    for capacitor in extracted.capacitors:
        unknown = [net for net in capacitor.ends if net not in nets and net != "0"]
        if unknown:
            raise SizingError(f"{extracted.name}: {capacitor.name} is on {unknown[0]}, which the schematic lacks")
    return Load(junctions, list(extracted.capacitors))


def standin_subckt(schematic, load, roles, topology):
    # A device of several fingers is drawn as that many equal devices, as the
    # layout has it, because the models bin by the width of one finger.
    lines = [f".subckt {schematic.name} {' '.join(schematic.ports)}"]
    for device in schematic.devices:
        role = roles[device.name]
        count = topology.finger_count(role)
        width = role if count == 1 else f"{role}/{count}"
        area_d, area_s, perimeter_d, perimeter_s = load.junctions[device.name]
        for finger in range(count):
            name = device.name if count == 1 else f"{device.name}_f{finger}"
            lines.append(
                f"{name} {device.drain} {device.gate} {device.source} {device.body} {device.model}"
                f" w={{{width}}} l={device.l:g}"
                f" ad={{{area_d:.6g}*{width}}} as={{{area_s:.6g}*{width}}}"
                f" pd={{{perimeter_d:.6g}*{width}}} ps={{{perimeter_s:.6g}*{width}}}")
    lines += [f"{capacitor.name} {capacitor.ends[0]} {capacitor.ends[1]} {capacitor.value:.6g}"
              for capacitor in load.capacitors]
    lines.append(".ends")
    return lines


# DECKS

def _ramp(vdd):
    fall = START_NS + HOLD_NS
    return (f"PWL(0 0 {START_NS:g}n 0 {START_NS + RAMP_NS:g}n {vdd:g}"
            f" {fall:g}n {vdd:g} {fall + RAMP_NS:g}n 0)")


def _stop_ns():
    return START_NS + 2 * HOLD_NS


def _alter(widths):
    return [f"alterparam {role} = {width:.2f}" for role, width in widths.items()]


def _params(widths):
    return ".param " + " ".join(f"{role}={width:.2f}" for role, width in widths.items())


def _delay_measure(name, source, target, edge, vdd):
    half = vdd / 2
    return f"meas tran {name} trig v({source}) val={half:g} {edge}=1 targ v({target}) val={half:g} {edge}=1"


def _instance(pin, cell, node):
    levels = [node if other == pin else "vpwr" for other in INPUTS]
    return f"X{pin.lower()} {' '.join(levels)} x_{pin.lower()} vpwr 0 {cell}"


def evaluate_deck(corner, topology, netlist_lines, sizings, title):
    """One instance per input, each driven by its own source, for every sizing in turn.

    sizings of [None] simulate netlist_lines as they are (the extracted cell).
    """
    vdd = corner.vdd
    stop = _stop_ns()
    charged = START_NS + HOLD_NS - 0.1
    lines = [spice.deck_header(f"{title} at {corner.name}, {vdd:g} V, {corner.temp:g} C", corner)]
    if sizings[0] is not None:
        lines.append(_params(sizings[0].widths(topology.roles)))
    lines += [*netlist_lines, "", "* SUPPLY, INPUTS AND LOADS", f"Vpwr vpwr 0 {vdd:g}"]
    for pin in INPUTS:
        node = f"in_{pin.lower()}"
        lines += [f"V{pin.lower()} {node} 0 {_ramp(vdd)}", _instance(pin, topology.cell, node),
                  f"Cload_{pin.lower()} x_{pin.lower()} 0 {LOAD_FF:g}f"]
    lines += ["", ".control"]
    for number, sizing in enumerate(sizings):
        if sizing is not None:
            lines += [*_alter(sizing.widths(topology.roles)), "reset"]
        names = {}
        lines.append(spice.transient(stop, MAX_STEP_PS))
        for pin in INPUTS:
            tag = pin.lower()
            for edge in EDGES:
                lines.append(_delay_measure(f"{edge}_{tag}", f"in_{tag}", f"x_{tag}", edge, vdd))
                names[f"c{number}_{edge}_{tag}"] = f"{edge}_{tag}"
            lines.append(f"meas tran charge_{tag} integ i(v{tag}) from=0 to={charged:g}n")
            names[f"c{number}_charge_{tag}"] = f"charge_{tag}"
        lines.append("let end_ns = vecmax(time) * 1e9")
        names[f"c{number}_end_ns"] = "end_ns"
        lines += [spice.echo_figures(names), "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def balance_deck(corner, topology, netlist_lines, starts, rows):
    """The contending inputs alone, with the first-stage PMOS set again each round until their
    worst rise and worst fall agree."""
    vdd = corner.vdd
    stop = _stop_ns()
    pins = topology.balanced_pins
    first = starts[0]
    first_nmos, first_pmos, second_nmos, second_pmos = topology.roles
    bound = bound_of(topology, first_pmos, rows)
    lines = [
        spice.deck_header(f"{topology.cell} balance of input {' and '.join(pins)} at {corner.name}, {vdd:g} V, "
                          f"{corner.temp:g} C", corner),
        _params(Sizing(first.first_nmos, first.first_pmos, first.second_nmos, first.second_pmos)
                .widths(topology.roles)),
        *netlist_lines,
        "",
        "* SUPPLY, INPUTS AND LOADS",
        f"Vpwr vpwr 0 {vdd:g}",
    ]
    for pin in pins:
        tag = pin.lower()
        lines += [f"V{tag} in_{tag} 0 {_ramp(vdd)}", _instance(pin, topology.cell, f"in_{tag}"),
                  f"Cload_{tag} x_{tag} 0 {LOAD_FF:g}f"]
    lines += ["", ".control"]
    measures = []
    for pin in pins:
        tag = pin.lower()
        measures += [_delay_measure(f"rise_{tag}", f"in_{tag}", f"x_{tag}", "rise", vdd),
                     _delay_measure(f"fall_{tag}", f"in_{tag}", f"x_{tag}", "fall", vdd)]
    measures += [
        "compose rises values " + " ".join(f"$&rise_{pin.lower()}" for pin in pins),
        "compose falls values " + " ".join(f"$&fall_{pin.lower()}" for pin in pins),
        "let rise = vecmax(rises)",
        "let fall = vecmax(falls)",
    ]
    for number, start in enumerate(starts):
        fixed = {first_nmos: start.first_nmos, second_nmos: start.second_nmos, second_pmos: start.second_pmos}
        names = {f"b{number}_pmos_$&const.round": "const.pmos", f"b{number}_rise_$&const.round": "rise",
                 f"b{number}_fall_$&const.round": "fall", f"b{number}_end_ns_$&const.round": "end_ns"}
        lines += [
            f"let pmos = {start.first_pmos:.6g}",
            "let round = 0",
            "let last_pmos = 0",
            "let last_error = 0",
            f"while round < {ROUNDS}",
            *_alter(fixed),
            f"alterparam {first_pmos} = $&const.pmos",
            "reset",
            spice.transient(stop, MAX_STEP_PS),
            *measures,
            "let end_ns = vecmax(time) * 1e9",
            spice.echo_figures(names),
            f"if abs(fall / rise - 1) le {BALANCE_TOLERANCE:g}",
            "break",
            "end",
            # A slow fall is the first-stage output rising through one PMOS.
            # The first step scales the PMOS by fall over rise, and later
            # steps are secants of ln(fall / rise) against ln(width).
            "let error = ln(fall / rise)",
            "let next = const.pmos * fall / rise",
            "if const.round gt 0",
            # Twice at the same width is twice held at a row edge.
            "if const.pmos eq const.last_pmos",
            "break",
            "end",
            "let slope = (error - const.last_error) / ln(const.pmos / const.last_pmos)",
            "if slope lt 0",
            "let next = const.pmos * exp(-error / slope)",
            "end",
            "end",
            "let const.last_pmos = const.pmos",
            "let const.last_error = error",
            "let const.pmos = next",
            f"if const.pmos > {bound:g}",
            f"let const.pmos = {bound:g}",
            "end",
            f"if const.pmos < {MIN_WIDTH_UM:g}",
            f"let const.pmos = {MIN_WIDTH_UM:g}",
            "end",
            "let const.round = const.round + 1",
            "destroy all",
            "end",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


# READING THE RUNS

def _check_end(figures, name, source):
    if abs(figures[name] - _stop_ns()) > 1e-3 * _stop_ns():
        raise SizingError(f"{source}: the transient of {name} stopped at {figures[name]:g} ns, not {_stop_ns():g} ns")


def evaluation(figures, number, vdd):
    _check_end(figures, f"c{number}_end_ns", figures.source)
    delays = {}
    for pin in INPUTS:
        for edge in EDGES:
            value = figures[f"c{number}_{edge}_{pin.lower()}"] * 1e9
            if value <= 0:
                raise SizingError(f"{figures.source}: sizing {number}, {pin} {edge} delay {value:g} ns is not positive")
            delays[pin, edge] = value
    charges = [-figures[f"c{number}_charge_{pin.lower()}"] for pin in INPUTS]
    if min(charges) <= 0:
        raise SizingError(f"{figures.source}: sizing {number} draws no charge into an input")
    return Evaluation(delays, max(charges) / vdd * 1e15)


def balance_history(figures, number):
    history = []
    for round_number in range(ROUNDS):
        key = f"b{number}_rise_{round_number}"
        if key not in figures:
            break
        _check_end(figures, f"b{number}_end_ns_{round_number}", figures.source)
        history.append((figures[f"b{number}_pmos_{round_number}"], figures[key], figures[f"b{number}_fall_{round_number}"]))
    if not history:
        raise SizingError(f"{figures.source}: no balance round printed for start {number}")
    return history


def balance_outcome(topology, start, history, rows, rounds=ROUNDS, tolerance=BALANCE_TOLERANCE):
    width, rise, fall = history[-1]
    where = f"balance at {topology.roles[0]} {start.first_nmos:.2f} um"
    if rise <= 0 or fall <= 0:
        raise SizingError(f"{where}: delays {rise:g} and {fall:g} are not positive")
    ratio = rise / fall
    outcome = (start, width, len(history), rise * 1e9, fall * 1e9)
    if abs(fall / rise - 1) <= tolerance:
        return Balanced(*outcome)
    # A slow fall asks for a wider PMOS, and a slow rise for a narrower one.
    role = topology.roles[1]
    bound = bound_of(topology, role, rows)
    if width >= bound and fall > rise:
        return Balanced(*outcome, f"{role} over {bound:g} um, its bound")
    if width <= MIN_WIDTH_UM and rise > fall:
        return Balanced(*outcome, f"{role} under {MIN_WIDTH_UM} um")
    if len(history) < rounds:
        raise SizingError(f"{where}: printed {len(history)} of {rounds} rounds and stopped unbalanced")
    raise SizingError(f"{where} did not converge in {rounds} rounds: "
                      f"rise over fall {ratio:.4f} after the last, against 1 within {tolerance:.0%}")


# SEARCH

def worst_arc(delays):
    arcs = [(pin, edge) for pin in INPUTS for edge in EDGES]
    missing = [f"{pin} {edge}" for pin, edge in arcs if (pin, edge) not in delays]
    if missing:
        raise SizingError(f"delay arcs missing: {', '.join(missing)}")
    worst = max(arcs, key=lambda arc: delays[arc])
    return worst, delays[worst]


def misses(evaluations, limits, margin=MARGIN):
    found = []
    for limit in limits:
        value = evaluations[limit.supply, limit.corner].figure(limit.figure)
        problem = limit.miss(value, margin)
        if problem:
            found.append((limit.row, problem))
    return found


def candidate_problems(topology, balanced, evaluations, limits, rows, margin=MARGIN):
    """(row, text) for each limit missed; bounds come first, under the row 'bounds'."""
    if balanced.bound:
        return [("bounds", balanced.bound)]
    bounds = [("bounds", problem) for problem in out_of_bounds(topology, balanced.sizing(), rows)]
    return bounds + misses(evaluations, limits, margin)


def fast_enough(problems, delay_rows=DELAY_ROWS):
    return not any(row == "bounds" or row in delay_rows for row, _ in problems)


def bracket(results):
    """Index of the first candidate that meets every delay limit inside its bounds, or None."""
    for index, (_, problems) in enumerate(results):
        if fast_enough(problems):
            return index
    return None


def nearest_miss(results):
    fewest = min(range(len(results)), key=lambda index: (len(results[index][1]), -results[index][0]))
    width, problems = results[fewest]
    return f"the nearest, {width:.2f} um, misses " + "; ".join(text for _, text in problems)


def narrowest(candidates, problems_of, evaluations=EVALUATIONS):
    """Index of the narrowest candidate that meets every limit.

    candidates holds (first-stage NMOS width, problems found early) in ascending width, and
    problems_of(index) simulates one without early problems, at most
    evaluations times.
    """
    widths = [width for width, _ in candidates]
    if not candidates:
        raise SizingError("no candidates to choose from")
    if widths != sorted(widths) or len(set(widths)) != len(widths):
        raise SizingError("candidates are not in ascending first-stage NMOS width")
    tried = []
    spent = 0
    for index, (width, early) in enumerate(candidates):
        if early:
            tried.append((width, early))
            continue
        if spent == evaluations:
            raise SizingError(f"no sizing met every limit in {evaluations} evaluations; " + nearest_miss(tried))
        spent += 1
        problems = problems_of(index)
        if not problems:
            return index
        tried.append((width, problems))
    raise SizingError(f"no sizing from {widths[0]:.2f} to {widths[-1]:.2f} um of first-stage NMOS meets every limit; "
                      + nearest_miss(tried))


def fine_widths(coarse, first):
    """Hundredths strictly between the coarse width before the first fast one and that one."""
    if first == 0:
        return []
    low = round(coarse[first - 1] * 100)
    high = round(coarse[first] * 100)
    return [step / 100 for step in range(low + 1, high)]


# RUNS

class Study:
    def __init__(self, cell, schematic=None, extracted=None, runs=RUNS, limits_files=spice.LIMITS):
        if cell not in TOPOLOGIES:
            raise SizingError(f"no topology for {cell}; the study sizes {', '.join(TOPOLOGIES)}")
        self.topology = topology = TOPOLOGIES[cell]
        schematic = schematic or topology.schematic
        extracted = extracted or topology.extracted
        try:
            self.schematic = read_cdl(schematic)[cell]
            self.extracted = read_netlist(extracted, cell)
        except CdlError as error:
            raise SizingError(str(error)) from None
        self.extracted_path = Path(extracted).resolve()
        self.runs = Path(runs) / f"sizing_{cell}"
        self.limits = read_limits(limits_files)
        self.corners = corners_of(self.limits)
        self.roles = device_roles(topology, self.schematic)
        self.pins = topology.balanced_pins
        self.load = layout_load(self.schematic, self.extracted)
        self.netlist = standin_subckt(self.schematic, self.load, self.roles, topology)
        try:
            template = load_template()
            self.rows = {"nmos": template["lclayout"]["nmos_row_um"], "pmos": template["lclayout"]["pmos_row_um"]}
            self.pitch = template["pitch_tracks"][cell]
        except (TemplateError, KeyError) as error:
            raise SizingError(f"tech/slice.toml: {error}") from None

    def balance(self, starts, tag):
        corner = self.corners[BALANCE]
        deck = balance_deck(corner, self.topology, self.netlist, starts, self.rows)
        figures = spice.run(self.runs / f"balance_{tag}", deck)
        return [balance_outcome(self.topology, start, balance_history(figures, number), self.rows)
                for number, start in enumerate(starts)]

    def evaluate(self, key, sizings, tag, pool):
        corner = self.corners[key]
        cell = self.topology.cell
        name = f"{tag}_{key[0]}_{key[1]}"
        if sizings == [None]:
            lines, title = [f'.include "{self.extracted_path}"'], f"{cell} extracted"
        else:
            lines, title = self.netlist, f"{cell} sizings"
        return pool.submit(self._evaluate, corner, lines, sizings, title, name)

    def _evaluate(self, corner, lines, sizings, title, name):
        figures = spice.run(self.runs / name, evaluate_deck(corner, self.topology, lines, sizings, title))
        return [evaluation(figures, number, corner.vdd) for number in range(len(sizings))]

    def balance_pass(self, widths, figures, tag):
        starts = [start_widths(self.topology, width, figures, self.rows) for width in widths]
        return [(item, self.early_problems(item)) for item in self.balance(starts, tag)]

    def early_problems(self, item):
        """Misses that the balance run shows already, so the candidate needs no evaluation."""
        if item.bound:
            return [("bounds", item.bound)]
        problems = [("bounds", problem) for problem in out_of_bounds(self.topology, item.sizing(), self.rows)]
        arc = max(item.rise_ns, item.fall_ns)
        for limit in self.limits:
            if limit.row in DELAY_ROWS and (limit.supply, limit.corner) == BALANCE:
                problem = limit.miss(arc)
                if problem:
                    problems.append((limit.row, f"{problem}, input {' and '.join(self.pins)} alone"))
        return problems

    def search(self, figures, pool):
        coarse = self.balance_pass(list(COARSE_UM), figures, "coarse")
        first = bracket([(item.start.first_nmos, problems) for item, problems in coarse])
        if first is None:
            raise SizingError(f"no {self.topology.roles[0]} width up to {COARSE_UM[-1]:.2f} um meets the delay "
                              "limits; " + nearest_miss([(item.start.first_nmos, problems) for item, problems in coarse]))
        widths = fine_widths(COARSE_UM, first)
        fine = self.balance_pass(widths, figures, "fine") if widths else []
        candidates = sorted(coarse + fine, key=lambda result: result[0].start.first_nmos)
        evaluated = {}

        def problems_of(index):
            item = candidates[index][0]
            tag = f"{item.start.first_nmos:.2f}".replace(".", "p")
            futures = {key: self.evaluate(key, [item.sizing()], tag, pool) for key in self.corners}
            evaluated[index] = {key: future.result()[0] for key, future in futures.items()}
            return candidate_problems(self.topology, item, evaluated[index], self.limits, self.rows)

        index = narrowest([(item.start.first_nmos, problems) for item, problems in candidates], problems_of)
        return candidates[index][0], evaluated[index], len(candidates), len(evaluated)


# REPORT

def figure_lines(low, high):
    lines = [
        ("mobility.idsat_n_3v3_ua_per_um", low["idsat_n_ua_per_um"]),
        ("mobility.idsat_p_3v3_ua_per_um", low["idsat_p_ua_per_um"]),
        ("mobility.r_3v3", low["r"]),
        ("mobility.idsat_n_5v0_ua_per_um", high["idsat_n_ua_per_um"]),
        ("mobility.idsat_p_5v0_ua_per_um", high["idsat_p_ua_per_um"]),
        ("mobility.r_5v0", high["r"]),
        ("mobility.cg_n_ff_per_um", low["cg_n_ff_per_um"]),
        ("mobility.cg_p_ff_per_um", low["cg_p_ff_per_um"]),
        ("mobility.cg_ff_per_um", low["cg"]),
    ]
    for supply, figures in (("3v3", low), ("5v0", high)):
        lines += [(f"stack.{name}_{supply}", figures[name]) for name in mobility.STACKS]
    return lines


def search_lines(study, chosen, candidates, evaluations):
    lines = [
        ("sizing.margin", MARGIN),
        ("sizing.load_ff", LOAD_FF),
        ("sizing.ramp_ns", RAMP_NS),
        ("sizing.candidates", candidates),
        ("sizing.evaluations", evaluations),
        ("sizing.rounds", chosen.rounds),
        ("sizing.balance_rise_over_fall", chosen.ratio),
        (f"sizing.start.{study.topology.roles[1]}_um", chosen.start.first_pmos),
    ]
    for limit in study.limits:
        low_bound, high_bound = limit.bounds()
        stem = f"limit.{limit.row}.{limit.supply}_{limit.corner}"
        if low_bound is not None:
            lines.append((f"{stem}.min", low_bound))
        if high_bound is not None:
            lines.append((f"{stem}.max", high_bound))
    return lines


def cell_lines(study, sizing, predicted, extracted):
    cell = study.topology.cell
    lines = [(f"{cell}.{role}_w_um", width) for role, width in sizing.widths(study.topology.roles).items()]
    lines += [(f"{cell}.{role}_fingers", count)
              for role, count in finger_counts(study.topology, sizing, study.rows).items()]
    lines.append((f"{cell}.pitch_tracks", study.pitch))
    for key in study.corners:
        stem = f"{key[0]}_{key[1]}"
        for pin in INPUTS:
            for edge in EDGES:
                arc = f"arc.{stem}.{pin.lower()}_{edge}"
                lines += [(f"{arc}.predicted_ns", predicted[key].delays[pin, edge]),
                          (f"{arc}.extracted_ns", extracted[key].delays[pin, edge])]
        for name in ("tpd_ns", "rise_fall_ratio", "cin_ff"):
            lines += [(f"figure.{stem}.{name}.predicted", predicted[key].figure(name)),
                      (f"figure.{stem}.{name}.extracted", extracted[key].figure(name))]
    return lines


def formatted(lines):
    return [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}" for name, value in lines]


def report_lines(study, low, high, chosen, predicted, extracted, candidates, evaluations):
    return formatted(figure_lines(low, high) + search_lines(study, chosen, candidates, evaluations)
                     + cell_lines(study, chosen.sizing(), predicted, extracted))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m choxstack.study.sizing")
    parser.add_argument("cell", choices=sorted(TOPOLOGIES))
    arguments = parser.parse_args(argv)
    study = Study(arguments.cell)
    workers = max(2, os.cpu_count() or 2)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        low_future = pool.submit(mobility.measure_mobility, "3v3", True, study.runs)
        high_future = pool.submit(mobility.measure_mobility, "5v0", False, study.runs)
        extracted_futures = {key: study.evaluate(key, [None], "extracted", pool) for key in study.corners}
        if study.topology.derived_from:
            sizing = derived_sizing(study.topology)
            futures = {key: study.evaluate(key, [sizing], "derived", pool) for key in study.corners}
            predicted = {key: future.result()[0] for key, future in futures.items()}
        else:
            low = low_future.result()
            low["cg"] = mobility.gate_capacitance(low["cg_n_ff_per_um"], low["cg_p_ff_per_um"], low["r"])
            chosen, predicted, candidates, evaluations = study.search(low, pool)
            sizing = chosen.sizing()
        low, high = low_future.result(), high_future.result()
        low["cg"] = mobility.gate_capacitance(low["cg_n_ff_per_um"], low["cg_p_ff_per_um"], low["r"])
        extracted = {key: future.result()[0] for key, future in extracted_futures.items()}
    lines = figure_lines(low, high)
    if not study.topology.derived_from:
        lines += search_lines(study, chosen, candidates, evaluations)
    lines += cell_lines(study, sizing, predicted, extracted)
    for line in formatted(lines):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, SizingError) as error:
        sys.exit(f"sizing: {error}")
