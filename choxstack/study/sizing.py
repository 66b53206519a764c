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
CELL = "chox_and4a"
BENCH = "and4a"
SCHEMATIC = ROOT / "cells" / f"{CELL}.cdl"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
RUNS = ROOT / "build" / "runs"

INPUTS = ("A", "B", "C", "D")
GROUND = "VGND"
STAGE = "nand"  # NAND4 output, the inverter's input
ROLES = ("nand4_nmos", "nand4_pmos", "inv_nmos", "inv_pmos")
EDGES = ("rise", "fall")

# Every limit is tightened by this share, for the change in wiring when the
# cell is laid out again at the chosen widths.
MARGIN = 0.04
ROWS = ("and4a_delay", "and4a_input_capacitance", "and4a_edge_balance")
DELAY_ROWS = ("and4a_delay",)  # met by a wider NAND4 NMOS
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
    nand4_nmos: float
    nand4_pmos: float
    inv_nmos: float
    inv_pmos: float

    def widths(self):
        return {role: getattr(self, role) for role in ROLES}


@dataclass(frozen=True)
class Start:
    nand4_nmos: float
    inv_nmos: float
    inv_pmos: float
    nand4_pmos: float  # r k_4 times the NAND4 NMOS, inside its row, before the balance


@dataclass(frozen=True)
class Balanced:
    start: Start
    nand4_pmos: float  # um, as the last round left it
    rounds: int
    rise_ns: float  # of the balanced arc in the last round
    fall_ns: float
    bound: str = None  # set where the balance needs a width past its row

    @property
    def ratio(self):
        return self.rise_ns / self.fall_ns

    def sizing(self):
        return Sizing(self.start.nand4_nmos, round(self.nand4_pmos, 2), self.start.inv_nmos, self.start.inv_pmos)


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


def inverter_width(nand4_nmos, r, k4, cg_ff_per_um, load_ff=LOAD_FF):
    # Equal stage efforts ("Method of Logical Effort"), with the NAND4 pull-down
    # driving like one device of k_4 times its width: the inverter's effort
    # Cload / (Cg (1 + r) Wn) equals the NAND4's Cg (1 + r) Wn / (Cg (1 + r) k_4 W).
    return math.sqrt(k4 * nand4_nmos * load_ff / (cg_ff_per_um * (1 + r)))


def start_widths(nand4_nmos, figures, rows):
    r, k4 = figures["r"], figures["k4_n"]
    inv_nmos = max(hundredths_up(inverter_width(nand4_nmos, r, k4, figures["cg"])), MIN_WIDTH_UM)
    inv_pmos = min(max(hundredths_up(r * inv_nmos), MIN_WIDTH_UM), rows["pmos"])
    nand4_pmos = min(max(r * k4 * nand4_nmos, MIN_WIDTH_UM), rows["pmos"])
    return Start(nand4_nmos, inv_nmos, inv_pmos, nand4_pmos)


def finger_counts(sizing, rows):
    return {role: len(fingers(width, rows["pmos" if role.endswith("pmos") else "nmos"]))
            for role, width in sizing.widths().items()}


def out_of_bounds(sizing, rows):
    problems = []
    for role, width in sizing.widths().items():
        row = rows["pmos" if role.endswith("pmos") else "nmos"]
        if width < MIN_WIDTH_UM:
            problems.append(f"{role} {width:.2f} um under {MIN_WIDTH_UM} um")
        if width > row:
            problems.append(f"{role} {width:.2f} um over one finger of the {row} um row")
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
            if bench != BENCH or figure not in ("tpd_ns", "cin_ff", "rise_fall_ratio"):
                raise SizingError(f"{path}: {row} judges {spec.get('figure')}, which the study does not measure")
            for corner in spec["corners"]:
                limits.append(Limit(row, supply, corner, figure, spec.get("min"), spec.get("max"), spec.get("unit", "")))
    return limits


def corners_of(limits):
    needed = sorted({(limit.supply, limit.corner) for limit in limits} | {BALANCE})
    return {key: spice.find_corner(*key) for key in needed}


# LAYOUT LOAD

def device_roles(cell):
    roles = {}
    for device in cell.devices:
        if device.model not in (NFET, PFET):
            raise SizingError(f"{cell.name}: {device.name} is a {device.model}, not a 5 V device of the kit")
        kind = "nmos" if device.model == NFET else "pmos"
        if device.gate in INPUTS:
            roles[device.name] = f"nand4_{kind}"
        elif device.gate == STAGE:
            roles[device.name] = f"inv_{kind}"
        else:
            raise SizingError(f"{cell.name}: {device.name} has its gate on {device.gate}, neither an input nor {STAGE}")
    if sorted(set(roles.values())) != sorted(ROLES):
        raise SizingError(f"{cell.name}: devices fill {', '.join(sorted(set(roles.values())))}, not every role")
    return roles


def bottom_input(cell):
    found = [device.gate for device in cell.devices
             if device.model == NFET and device.gate in INPUTS and GROUND in (device.drain, device.source)]
    if len(found) != 1:
        raise SizingError(f"{cell.name}: {len(found)} stack NMOS on {GROUND}, not one")
    return found[0]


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


def standin_subckt(schematic, load, roles):
    lines = [f".subckt {schematic.name} {' '.join(schematic.ports)}"]
    for device in schematic.devices:
        role = roles[device.name]
        area_d, area_s, perimeter_d, perimeter_s = load.junctions[device.name]
        lines.append(
            f"{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model}"
            f" w={{{role}}} l={device.l:g}"
            f" ad={{{area_d:.6g}*{role}}} as={{{area_s:.6g}*{role}}}"
            f" pd={{{perimeter_d:.6g}*{role}}} ps={{{perimeter_s:.6g}*{role}}}")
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


def _params(sizing):
    return ".param " + " ".join(f"{role}={width:.2f}" for role, width in sizing.widths().items())


def _delay_measure(name, source, target, edge, vdd):
    half = vdd / 2
    return f"meas tran {name} trig v({source}) val={half:g} {edge}=1 targ v({target}) val={half:g} {edge}=1"


def _instance(pin, cell, node):
    levels = [node if other == pin else "vpwr" for other in INPUTS]
    return f"X{pin.lower()} {' '.join(levels)} x_{pin.lower()} vpwr 0 {cell}"


def evaluate_deck(corner, netlist_lines, sizings, title):
    """One instance per input, each driven by its own source, for every sizing in turn.

    sizings of [None] simulate netlist_lines as they are (the extracted cell).
    """
    vdd = corner.vdd
    stop = _stop_ns()
    charged = START_NS + HOLD_NS - 0.1
    lines = [spice.deck_header(f"{title} at {corner.name}, {vdd:g} V, {corner.temp:g} C", corner)]
    if sizings[0] is not None:
        lines.append(_params(sizings[0]))
    lines += [*netlist_lines, "", "* SUPPLY, INPUTS AND LOADS", f"Vpwr vpwr 0 {vdd:g}"]
    for pin in INPUTS:
        node = f"in_{pin.lower()}"
        lines += [f"V{pin.lower()} {node} 0 {_ramp(vdd)}", _instance(pin, CELL, node),
                  f"Cload_{pin.lower()} x_{pin.lower()} 0 {LOAD_FF:g}f"]
    lines += ["", ".control"]
    for number, sizing in enumerate(sizings):
        if sizing is not None:
            lines += [*_alter(sizing.widths()), "reset"]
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


def balance_deck(corner, netlist_lines, starts, pin, rows):
    """The worst arc alone, with the NAND4 PMOS set again each round until its rise and fall agree."""
    vdd = corner.vdd
    stop = _stop_ns()
    node = f"in_{pin.lower()}"
    first = starts[0]
    lines = [
        spice.deck_header(f"{CELL} balance of input {pin} at {corner.name}, {vdd:g} V, {corner.temp:g} C", corner),
        _params(Sizing(first.nand4_nmos, first.nand4_pmos, first.inv_nmos, first.inv_pmos)),
        *netlist_lines,
        "",
        "* SUPPLY, INPUT AND LOAD",
        f"Vpwr vpwr 0 {vdd:g}",
        f"V{pin.lower()} {node} 0 {_ramp(vdd)}",
        _instance(pin, CELL, node),
        f"Cload x_{pin.lower()} 0 {LOAD_FF:g}f",
        "",
        ".control",
    ]
    tag = pin.lower()
    for number, start in enumerate(starts):
        fixed = {"nand4_nmos": start.nand4_nmos, "inv_nmos": start.inv_nmos, "inv_pmos": start.inv_pmos}
        names = {f"b{number}_pmos_$&const.round": "const.pmos", f"b{number}_rise_$&const.round": "rise",
                 f"b{number}_fall_$&const.round": "fall", f"b{number}_end_ns_$&const.round": "end_ns"}
        lines += [
            f"let pmos = {start.nand4_pmos:.6g}",
            "let round = 0",
            "let last_pmos = 0",
            "let last_error = 0",
            f"while round < {ROUNDS}",
            *_alter(fixed),
            "alterparam nand4_pmos = $&const.pmos",
            "reset",
            spice.transient(stop, MAX_STEP_PS),
            _delay_measure("rise", f"in_{tag}", f"x_{tag}", "rise", vdd),
            _delay_measure("fall", f"in_{tag}", f"x_{tag}", "fall", vdd),
            "let end_ns = vecmax(time) * 1e9",
            spice.echo_figures(names),
            f"if abs(fall / rise - 1) le {BALANCE_TOLERANCE:g}",
            "break",
            "end",
            # A slow fall is the NAND4 output rising through one PMOS. The
            # first step scales the PMOS by fall over rise, and later steps
            # are secants of ln(fall / rise) against ln(width).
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
            f"if const.pmos > {rows['pmos']:g}",
            f"let const.pmos = {rows['pmos']:g}",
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


def balance_outcome(start, history, rows, rounds=ROUNDS, tolerance=BALANCE_TOLERANCE):
    width, rise, fall = history[-1]
    if rise <= 0 or fall <= 0:
        raise SizingError(f"balance at NAND4 NMOS {start.nand4_nmos:.2f} um: delays {rise:g} and {fall:g} are not positive")
    ratio = rise / fall
    outcome = (start, width, len(history), rise * 1e9, fall * 1e9)
    if abs(fall / rise - 1) <= tolerance:
        return Balanced(*outcome)
    # A slow fall asks for a wider PMOS, and a slow rise for a narrower one.
    if width >= rows["pmos"] and fall > rise:
        return Balanced(*outcome, f"nand4_pmos over one finger of the {rows['pmos']} um row")
    if width <= MIN_WIDTH_UM and rise > fall:
        return Balanced(*outcome, f"nand4_pmos under {MIN_WIDTH_UM} um")
    if len(history) < rounds:
        raise SizingError(f"balance at NAND4 NMOS {start.nand4_nmos:.2f} um: printed {len(history)} of {rounds} rounds "
                          f"and stopped unbalanced")
    raise SizingError(f"balance at NAND4 NMOS {start.nand4_nmos:.2f} um did not converge in {rounds} rounds: "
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


def candidate_problems(balanced, evaluations, limits, rows, margin=MARGIN):
    """(row, text) for each limit missed; bounds come first, under the row 'bounds'."""
    if balanced.bound:
        return [("bounds", balanced.bound)]
    bounds = [("bounds", problem) for problem in out_of_bounds(balanced.sizing(), rows)]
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

    candidates holds (nand4_nmos, problems found early) in ascending width, and
    problems_of(index) simulates one without early problems, at most
    evaluations times.
    """
    widths = [width for width, _ in candidates]
    if not candidates:
        raise SizingError("no candidates to choose from")
    if widths != sorted(widths) or len(set(widths)) != len(widths):
        raise SizingError("candidates are not in ascending NAND4 NMOS width")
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
    raise SizingError(f"no sizing from {widths[0]:.2f} to {widths[-1]:.2f} um of NAND4 NMOS meets every limit; "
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
    def __init__(self, schematic=SCHEMATIC, extracted=EXTRACTED, runs=RUNS, limits_files=spice.LIMITS):
        try:
            self.schematic = read_cdl(schematic)[CELL]
            self.extracted = read_netlist(extracted, CELL)
        except CdlError as error:
            raise SizingError(str(error)) from None
        self.extracted_path = Path(extracted).resolve()
        self.runs = Path(runs)
        self.limits = read_limits(limits_files)
        self.corners = corners_of(self.limits)
        self.roles = device_roles(self.schematic)
        self.pin = bottom_input(self.schematic)
        self.load = layout_load(self.schematic, self.extracted)
        self.netlist = standin_subckt(self.schematic, self.load, self.roles)
        try:
            template = load_template()
            self.rows = {"nmos": template["lclayout"]["nmos_row_um"], "pmos": template["lclayout"]["pmos_row_um"]}
            self.pitch = template["pitch_tracks"][CELL]
        except (TemplateError, KeyError) as error:
            raise SizingError(f"tech/slice.toml: {error}") from None

    def balance(self, starts, tag):
        corner = self.corners[BALANCE]
        figures = spice.run(self.runs / f"sizing_balance_{tag}",
                            balance_deck(corner, self.netlist, starts, self.pin, self.rows))
        return [balance_outcome(start, balance_history(figures, number), self.rows)
                for number, start in enumerate(starts)]

    def evaluate(self, key, sizings, tag, pool):
        corner = self.corners[key]
        name = f"sizing_{tag}_{key[0]}_{key[1]}"
        if sizings == [None]:
            lines, title = [f'.include "{self.extracted_path}"'], f"{CELL} extracted"
        else:
            lines, title = self.netlist, f"{CELL} sizings"
        return pool.submit(self._evaluate, corner, lines, sizings, title, name)

    def _evaluate(self, corner, lines, sizings, title, name):
        figures = spice.run(self.runs / name, evaluate_deck(corner, lines, sizings, title))
        return [evaluation(figures, number, corner.vdd) for number in range(len(sizings))]

    def balance_pass(self, widths, figures, tag):
        starts = [start_widths(width, figures, self.rows) for width in widths]
        return [(item, self.early_problems(item)) for item in self.balance(starts, tag)]

    def early_problems(self, item):
        """Misses that the balance run shows already, so the candidate needs no evaluation."""
        if item.bound:
            return [("bounds", item.bound)]
        problems = [("bounds", problem) for problem in out_of_bounds(item.sizing(), self.rows)]
        arc = max(item.rise_ns, item.fall_ns)
        for limit in self.limits:
            if limit.row in DELAY_ROWS and (limit.supply, limit.corner) == BALANCE:
                problem = limit.miss(arc)
                if problem:
                    problems.append((limit.row, f"{problem}, input {self.pin} alone"))
        return problems

    def search(self, figures, pool):
        coarse = self.balance_pass(list(COARSE_UM), figures, "coarse")
        first = bracket([(item.start.nand4_nmos, problems) for item, problems in coarse])
        if first is None:
            raise SizingError(f"no NAND4 NMOS width up to {COARSE_UM[-1]:.2f} um meets the delay limits; "
                              + nearest_miss([(item.start.nand4_nmos, problems) for item, problems in coarse]))
        widths = fine_widths(COARSE_UM, first)
        fine = self.balance_pass(widths, figures, "fine") if widths else []
        candidates = sorted(coarse + fine, key=lambda result: result[0].start.nand4_nmos)
        evaluated = {}

        def problems_of(index):
            item = candidates[index][0]
            tag = f"{item.start.nand4_nmos:.2f}".replace(".", "p")
            futures = {key: self.evaluate(key, [item.sizing()], tag, pool) for key in self.corners}
            evaluated[index] = {key: future.result()[0] for key, future in futures.items()}
            return candidate_problems(item, evaluated[index], self.limits, self.rows)

        index = narrowest([(item.start.nand4_nmos, problems) for item, problems in candidates], problems_of)
        return candidates[index][0], evaluated[index], len(candidates), len(evaluated)


# REPORT

def report_lines(study, low, high, chosen, predicted, extracted, candidates, evaluations):
    sizing = chosen.sizing()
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
    lines += [
        ("sizing.margin", MARGIN),
        ("sizing.load_ff", LOAD_FF),
        ("sizing.ramp_ns", RAMP_NS),
        ("sizing.candidates", candidates),
        ("sizing.evaluations", evaluations),
        ("sizing.rounds", chosen.rounds),
        ("sizing.balance_rise_over_fall", chosen.ratio),
        ("sizing.start.nand4_pmos_um", chosen.start.nand4_pmos),
    ]
    for limit in study.limits:
        low_bound, high_bound = limit.bounds()
        stem = f"limit.{limit.row}.{limit.supply}_{limit.corner}"
        if low_bound is not None:
            lines.append((f"{stem}.min", low_bound))
        if high_bound is not None:
            lines.append((f"{stem}.max", high_bound))
    lines += [(f"{CELL}.{role}_w_um", width) for role, width in sizing.widths().items()]
    lines += [(f"{CELL}.{role}_fingers", count) for role, count in finger_counts(sizing, study.rows).items()]
    lines.append((f"{CELL}.pitch_tracks", study.pitch))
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
    return [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}" for name, value in lines]


def main():
    study = Study()
    workers = max(2, os.cpu_count() or 2)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        low_future = pool.submit(mobility.measure_mobility, "3v3", True)
        high_future = pool.submit(mobility.measure_mobility, "5v0", False)
        extracted_futures = {key: study.evaluate(key, [None], "extracted", pool) for key in study.corners}
        low = low_future.result()
        low["cg"] = mobility.gate_capacitance(low["cg_n_ff_per_um"], low["cg_p_ff_per_um"], low["r"])
        chosen, predicted, candidates, evaluations = study.search(low, pool)
        high = high_future.result()
        extracted = {key: future.result()[0] for key, future in extracted_futures.items()}
    for line in report_lines(study, low, high, chosen, predicted, extracted, candidates, evaluations):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, SizingError) as error:
        sys.exit(f"sizing: {error}")
