import argparse
import math
import os
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from functools import partial
from pathlib import Path

from liberty.parser import parse_liberty

from choxstack import spice
from choxstack.cdl import CdlError, Subcircuit, read_cdl, read_netlist, subcircuit_ports
from choxstack.layout.lcnetlist import NetlistError, fingers
from choxstack.layout.template import TemplateError, load_tech, load_template
from choxstack.study.mobility import NFET, PFET, PROBE_WIDTH_UM
from choxstack.study.sizing import MARGIN, Limit, SizingError, layout_load

ROOT = spice.ROOT
CELL = "chox_busdrv4s"
SCHEMATIC = ROOT / "cells" / f"{CELL}.cdl"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
RUNS = ROOT / "build" / "runs"
PORTS = ("A", "X", "VPWR", "VGND")
KINDS = ("nmos", "pmos")
MODELS = {"nmos": NFET, "pmos": PFET}

# LOAD
LIBERTY = ROOT / "lib" / "chox_tt_025C_3v30.lib"
TILE = "chox_and4a_tile4"
TILE_PIN = "EN"
TILES = 16
CAPACITANCE_UNITS = {"ff": 1.0, "pf": 1e3}

# DEVICES
FIRST_NMOS_UM = 0.42
MIN_WIDTH_UM = 0.42
LENGTH_UM = 0.5
SLEEP_LENGTH_UM = 0.8
SLEEP_FROM_END = (1, 3)  # stages N-1 and N-3 hold the bus low with their NMOS off

# STAGE DELAY FIT
FANOUTS = (1.5, 2.0, 3.0, 4.0, 5.0, 6.0)
FIT_RATIO = 2.0  # PMOS over NMOS in the fit chains and in the first stage that sets y
FIT_STAGES = 4
TIMED_STAGE = 2
REFERENCE_FANOUT = 4.0  # the chain whose first stage gives C_in1
RESIDUAL_LIMIT = 0.03  # of the simulated stage delay, at any fan-out
FIT_CORNERS = (("3v3", "ss"), ("3v3", "tt"), ("5v0", "tt"), ("5v0", "ss"))
SIZING_CORNER = ("3v3", "ss")
CIN_CORNER = ("3v3", "tt")

# TAPER
SOLVER_STEPS = 50
SOLVER_TOLERANCE = 1e-12
STAGE_BOUNDS = (2, 8)

# P TO N RATIO
RATIOS = (1.5, 2.0, 2.5, 3.0, 3.3)
ROWS = ("busdrv4s_edge_balance", "busdrv4s_sleep_current")
FIGURES = {"rise_fall_ratio": "tt", "sleep_pa": "ff"}
TARGETS = "busdrv4s"
TIE = 0.01  # worst-edge delays within this share are equal, and the smaller r is taken
DELAY_CORNERS = (("3v3", "tt"), ("3v3", "ss"), ("5v0", "tt"), ("5v0", "ss"))
SLEEP_CORNERS = (("3v3", "ff"), ("5v0", "ff"))

# TRANSIENTS
START_NS = 1.0
RAMP_NS = 0.3  # rail to rail
FIT_HOLD_NS = 3.0
CHAIN_HOLD_NS = 5.0
MAX_STEP_PS = 2.0
DIGITS = 6


class StageRatioError(Exception):
    pass


@dataclass(frozen=True)
class Fit:
    corner: tuple  # (supply, corner)
    points: tuple  # (fan-out, rise s, fall s)
    tp: float  # s
    tf: float  # s

    @property
    def k(self):
        return self.tp / self.tf

    def stage(self, fanout):
        return self.tp + self.tf * fanout

    def residuals(self):
        return [abs(self.stage(fanout) - (rise + fall) / 2) / ((rise + fall) / 2) for fanout, rise, fall in self.points]


@dataclass(frozen=True)
class Taper:
    k: float
    a: float
    load_ff: float
    cin_ff: float
    exact: float  # ln y / ln a
    stages: int
    ratio: float  # a', exactly y^(1/N)

    @property
    def y(self):
        return self.load_ff / self.cin_ff


@dataclass(frozen=True)
class Device:
    width: float  # um, every finger together
    length: float  # um
    fingers: tuple  # um, as the layout splits the width

    @property
    def finger_width(self):
        return max(self.fingers)


@dataclass(frozen=True)
class Stage:
    nmos: Device
    pmos: Device

    def device(self, kind):
        return self.nmos if kind == "nmos" else self.pmos


@dataclass(frozen=True)
class Chain:
    ratio: float  # r, PMOS over NMOS before the sleep widening
    stages: tuple

    def off_kind(self, index):
        # With A low, odd stages drive high and even stages drive low.
        return "nmos" if index % 2 == 0 else "pmos"


@dataclass(frozen=True)
class Layout:
    source: str  # "schematic" or the extracted netlist
    depth_um: float  # diffusion of one finger terminal, away from its gate
    per_um: dict = None  # (stage, kind): drain and source AD, AS, PD, PS per um, drain on the stage output
    wiring: tuple = ()  # (net, net, F) with nets as stage indices, "vpwr" or "0"
    input_wiring_ff: float = 0.0

    def junction(self, stage, kind, width):
        if self.per_um is None:
            depth = self.depth_um
            return (width * depth, width * depth, 2 * (width + depth), 2 * (width + depth))
        return tuple(value * width for value in self.per_um[stage, kind])


@dataclass(frozen=True)
class Edges:
    rise_ns: float  # X rising
    fall_ns: float
    cin_ff: float

    @property
    def worst_ns(self):
        return max(self.rise_ns, self.fall_ns)

    @property
    def rise_fall_ratio(self):
        return self.rise_ns / self.fall_ns


@dataclass(frozen=True)
class Sleep:
    sleep_pa: float  # the whole chain with A low
    stages_pa: tuple  # single-device off current of each stage's off device


@dataclass
class Timer:
    seconds: dict = field(default_factory=dict)

    def run(self, name, run_dir, deck):
        started = time.monotonic()
        figures = spice.run(run_dir, deck)
        self.seconds[name] = time.monotonic() - started
        return figures


# LOAD

def _quoted(value):
    return str(value).strip('"')


def tile_capacitance(path=LIBERTY, cell=TILE, pin=TILE_PIN):
    """EN capacitance of the tile and its range, in fF."""
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except FileNotFoundError:
        raise StageRatioError(f"{path}: file not found") from None
    except Exception as error:
        raise StageRatioError(f"{path}: unreadable Liberty ({error})") from None
    unit = library.get("capacitive_load_unit")
    try:
        scale = float(unit[0]) * CAPACITANCE_UNITS[str(unit[1]).lower()]
    except (TypeError, ValueError, KeyError, IndexError):
        raise StageRatioError(f"{path}: capacitive_load_unit {unit} is not a count of ff or pf") from None
    cells = [group for group in library.get_groups("cell") if _quoted(group.args[0]) == cell]
    if len(cells) != 1:
        raise StageRatioError(f"{path}: no cell {cell}")
    pins = [group for group in cells[0].get_groups("pin") if _quoted(group.args[0]) == pin]
    if len(pins) != 1:
        raise StageRatioError(f"{path}: {cell} has no pin {pin}")
    try:
        capacitance = float(pins[0]["capacitance"])
    except (KeyError, TypeError, ValueError):
        raise StageRatioError(f"{path}: pin {pin} of {cell} has no capacitance") from None
    ranges = [pins[0].get(f"{edge}_capacitance_range") for edge in ("rise", "fall")]
    try:
        values = [float(value) for pair in ranges if pair is not None for value in pair]
    except (TypeError, ValueError):
        raise StageRatioError(f"{path}: the capacitance range of {pin} is not two numbers") from None
    if capacitance <= 0:
        raise StageRatioError(f"{path}: pin {pin} of {cell} has capacitance {capacitance:g}")
    if values and max(values) > capacitance * (1 + 1e-6):
        raise StageRatioError(f"{path}: the range of {pin} runs to {max(values):g}, past its capacitance "
                              f"{capacitance:g}, which must be the every-slice-open state")
    least = min(values) if values else capacitance
    return capacitance * scale, least * scale


# LIMITS

def read_limits(files=spice.LIMITS, rows=ROWS):
    limits = []
    for supply, path in files.items():
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except FileNotFoundError:
            raise StageRatioError(f"{path}: file not found") from None
        except tomllib.TOMLDecodeError as error:
            raise StageRatioError(f"{path}: {error}") from None
        specs = {spec.get("name"): spec for spec in table.get("spec", [])}
        for row in rows:
            spec = specs.get(row)
            if spec is None:
                raise StageRatioError(f"{path}: no spec {row}")
            if "min" not in spec and "max" not in spec:
                raise StageRatioError(f"{path}: {row} has neither min nor max")
            bench, _, figure = str(spec.get("figure", "")).partition(".")
            if bench != TARGETS or figure not in FIGURES:
                raise StageRatioError(f"{path}: {row} judges {spec.get('figure')}, which the study does not measure")
            if spec.get("corners") != [FIGURES[figure]]:
                raise StageRatioError(f"{path}: {row} is judged at {spec.get('corners')}, "
                                      f"the study measures {figure} at {FIGURES[figure]}")
            limits.append(Limit(row, supply, FIGURES[figure], figure, spec.get("min"), spec.get("max"),
                                spec.get("unit", "")))
    return limits


# TAPER

def optimum_ratio(k, steps=SOLVER_STEPS, tolerance=SOLVER_TOLERANCE):
    """a of a = e^((k + a) / a), which is a (ln a - 1) = k.

    Newton's method from e + k, which lies at or right of the root, where the
    function is rising and convex, so every step stays right of it.
    """
    if not math.isfinite(k) or k < 0:
        raise StageRatioError(f"k = {k:g}: the self-loading ratio must be positive")
    a = math.e + k
    for _ in range(steps):
        step = (a * (math.log(a) - 1) - k) / math.log(a)
        a -= step
        if abs(step) <= tolerance * a:
            return a
    raise StageRatioError(f"a for k = {k:g} did not converge in {steps} steps")


def stage_count(y, a, bounds=STAGE_BOUNDS):
    if y <= 1:
        raise StageRatioError(f"y = {y:.4g}: the load is below the first stage's input capacitance")
    exact = math.log(y) / math.log(a)
    count = 2 * math.floor(exact / 2 + 0.5)  # nearest even count, halves up
    low, high = bounds
    if not low <= count <= high:
        raise StageRatioError(f"ln y / ln a = {exact:.3f} gives {count} stages, "
                              f"no even count from {low} to {high}")
    return exact, count


def taper(k, load_ff, cin_ff, bounds=STAGE_BOUNDS):
    a = optimum_ratio(k)
    if cin_ff <= 0:
        raise StageRatioError(f"C_in1 = {cin_ff:g} fF is not positive")
    exact, count = stage_count(load_ff / cin_ff, a, bounds)
    return Taper(k, a, load_ff, cin_ff, exact, count, (load_ff / cin_ff) ** (1 / count))


# STAGE DELAY FIT

def fit_line(corner, points, limit=RESIDUAL_LIMIT):
    """t_stage = t_p + t_f f by least squares over the mean of both edges."""
    if len(points) < 3:
        raise StageRatioError(f"fit at {corner[1]} {corner[0]}: {len(points)} fan-outs, at least 3 needed")
    for fanout, rise, fall in points:
        if rise <= 0 or fall <= 0:
            raise StageRatioError(f"fit at {corner[1]} {corner[0]}: stage delay at f = {fanout:g} is not positive")
    xs = [fanout for fanout, _, _ in points]
    ys = [(rise + fall) / 2 for _, rise, fall in points]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    tf = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    fit = Fit(corner, tuple(points), mean_y - tf * mean_x, tf)
    if fit.tf <= 0 or fit.tp <= 0:
        raise StageRatioError(f"fit at {corner[1]} {corner[0]}: t_p = {fit.tp * 1e12:.4g} ps and "
                              f"t_f = {fit.tf * 1e12:.4g} ps are not both positive")
    worst = max(range(len(points)), key=lambda index: fit.residuals()[index])
    if fit.residuals()[worst] > limit:
        raise StageRatioError(f"fit at {corner[1]} {corner[0]}: residual {fit.residuals()[worst]:.2%} at "
                              f"f = {points[worst][0]:g}, past {limit:.0%} of the stage delay")
    return fit


# WIDTHS

def hundredths(width):
    return math.floor(round(width * 100, 6) + 0.5) / 100


def device(width, length, row):
    width = max(hundredths(width), MIN_WIDTH_UM)
    try:
        parts = fingers(width, row)
    except NetlistError as error:
        raise StageRatioError(str(error)) from None
    return Device(width, length, tuple(parts))


def sleep_stages(count):
    return {count - back for back in SLEEP_FROM_END if count - back >= 1}


def size_chain(ratio, tapered, widening, rows):
    """Stage i NMOS 0.42 a'^(i-1) um and PMOS r times it; the sleep NMOS at L = 0.8 um, widened."""
    stages = []
    sleeping = sleep_stages(tapered.stages)
    for number in range(1, tapered.stages + 1):
        nmos = FIRST_NMOS_UM * tapered.ratio ** (number - 1)
        if number in sleeping:
            pull_down = device(nmos * widening, SLEEP_LENGTH_UM, rows["nmos"])
        else:
            pull_down = device(nmos, LENGTH_UM, rows["nmos"])
        stages.append(Stage(pull_down, device(ratio * nmos, LENGTH_UM, rows["pmos"])))
    return Chain(ratio, tuple(stages))


def fit_chain(fanout, rows):
    stages = []
    for number in range(FIT_STAGES):
        nmos = FIRST_NMOS_UM * fanout ** number
        stages.append(Stage(device(nmos, LENGTH_UM, rows["nmos"]), device(FIT_RATIO * nmos, LENGTH_UM, rows["pmos"])))
    return Chain(FIT_RATIO, tuple(stages))


# DEVICE LINES

def device_lines(name, kind, size, drain, gate, source, geometry):
    # Equal fingers share one line with m, because the models bin by the
    # width of one finger and not by the total.
    lines = []
    groups = {}
    for width in size.fingers:
        groups[width] = groups.get(width, 0) + 1
    for number, (width, count) in enumerate(sorted(groups.items())):
        area_d, area_s, perimeter_d, perimeter_s = geometry(width)
        lines.append(f"X{name}_{number} {drain} {gate} {source} {source} {MODELS[kind]}"
                     f" w={width:g} l={size.length:g} ad={area_d:.6g} as={area_s:.6g}"
                     f" pd={perimeter_d:.6g} ps={perimeter_s:.6g} m={count}")
    return lines


def chain_lines(tag, chain, layout, supply):
    nodes = [f"{tag}_{index}" for index in range(len(chain.stages) + 1)]
    rails = {"nmos": "0", "pmos": supply}
    lines = []
    for index, stage in enumerate(chain.stages):
        for kind in KINDS:
            lines += device_lines(f"{tag}_{index + 1}{kind[0]}", kind, stage.device(kind), nodes[index + 1],
                                  nodes[index], rails[kind], partial(layout.junction, index, kind))
    for number, (first, second, farads) in enumerate(layout.wiring):
        ends = [nodes[end] if isinstance(end, int) else (supply if end == "vpwr" else "0") for end in (first, second)]
        lines.append(f"C{tag}_w{number} {ends[0]} {ends[1]} {farads:.6g}")
    return lines


def off_lines(tag, chain, layout, vdd):
    """Each stage's off device alone, with the supply across it as in sleep."""
    lines, values = [], {}
    for index, stage in enumerate(chain.stages):
        kind = chain.off_kind(index)
        name = f"{tag}_off{index + 1}"
        if kind == "nmos":
            lines += [f"V{name} {name}_d 0 {vdd:g}"]
            lines += device_lines(name, kind, stage.nmos, f"{name}_d", "0", "0",
                                  partial(layout.junction, index, kind))
            values[name] = f"-i(v{name})"
        else:
            lines += [f"V{name} {name}_d 0 0", f"V{name}_s {name}_s 0 {vdd:g}"]
            lines += device_lines(name, kind, stage.pmos, f"{name}_d", f"{name}_s", f"{name}_s",
                                  partial(layout.junction, index, kind))
            values[name] = f"i(v{name})"
    return lines, values


# DECKS

def _seconds(ns):
    return f"{ns * 1e-9:.6g}"


def ramp(vdd, hold_ns):
    fall = START_NS + hold_ns
    return (f"PWL(0 0 {_seconds(START_NS)} 0 {_seconds(START_NS + RAMP_NS)} {vdd:g}"
            f" {_seconds(fall)} {vdd:g} {_seconds(fall + RAMP_NS)} 0)")


def _stop_ns(hold_ns):
    return START_NS + 2 * hold_ns


def _delay(name, source, target, source_edge, target_edge, vdd):
    half = vdd / 2
    return (f"meas tran {name} trig v({source}) val={half:g} {source_edge}=1"
            f" targ v({target}) val={half:g} {target_edge}=1")


def _charge(name, source, hold_ns):
    return f"meas tran {name} integ i({source}) from=0 to={_seconds(START_NS + hold_ns - 0.1)}"


def fit_deck(corner, chains, layout, on_currents=False):
    """Every fan-out's chain in one transient, each with its own input source."""
    vdd = corner.vdd
    title = f"chox stage delay fit at {corner.name}, {vdd:g} V, {corner.temp:g} C"
    lines = [spice.deck_header(title, corner), f"Vpwr vpwr 0 {vdd:g}", ""]
    names = {}
    measures = []
    for number, (fanout, chain) in enumerate(chains):
        tag = f"f{number}"
        lines += [f"* FAN-OUT {fanout:g}", f"Vin_{tag} {tag}_0 0 {ramp(vdd, FIT_HOLD_NS)}"]
        lines += chain_lines(tag, chain, layout, "vpwr")
        # Stage 2 of 4 is timed. Stage 1 gives it the input slope of a stage
        # at fan-out f, and stage 3, itself loaded by stage 4, its load.
        before, after = f"{tag}_{TIMED_STAGE - 1}", f"{tag}_{TIMED_STAGE}"
        measures += [_delay(f"{tag}_rise", before, after, "fall", "rise", vdd),
                     _delay(f"{tag}_fall", before, after, "rise", "fall", vdd),
                     _charge(f"{tag}_charge", f"vin_{tag}", FIT_HOLD_NS)]
        names.update({f"{tag}_rise": f"{tag}_rise", f"{tag}_fall": f"{tag}_fall", f"{tag}_charge": f"{tag}_charge"})
        lines.append("")
    control = [".control"]
    if on_currents:
        lines += ["* ON-CURRENT AT L = 0.5 AND 0.8 UM", f"Vdrain_short short_d 0 {vdd:g}",
                  f"Vdrain_long long_d 0 {vdd:g}",
                  f"Xshort short_d vpwr 0 0 {NFET} w={PROBE_WIDTH_UM:g} l={LENGTH_UM:g}",
                  f"Xlong long_d vpwr 0 0 {NFET} w={PROBE_WIDTH_UM:g} l={SLEEP_LENGTH_UM:g}", ""]
        control += ["op", "let on_short = -i(vdrain_short)", "let on_long = -i(vdrain_long)",
                    spice.echo_figures({"on_short": "on_short", "on_long": "on_long"}), "destroy all"]
    names["end_ns"] = "end_ns"
    control += [spice.transient(_stop_ns(FIT_HOLD_NS), MAX_STEP_PS), *measures,
                "let end_ns = vecmax(time) * 1e9", spice.echo_figures(names), "quit", ".endc", ".end"]
    return "\n".join(lines + control)


def chain_deck(corner, chains, layout, load_ff, sleep):
    """Every candidate chain on its own supply and input, on the load: a transient, or in sleep an operating point."""
    vdd = corner.vdd
    kind = "sleep" if sleep else "edges"
    title = f"{CELL} candidates, {kind} at {corner.name}, {vdd:g} V, {corner.temp:g} C"
    lines = [spice.deck_header(title, corner)]
    names, measures = {}, []
    for number, chain in enumerate(chains):
        tag = f"c{number}"
        last = f"{tag}_{len(chain.stages)}"
        drive = "0" if sleep else ramp(vdd, CHAIN_HOLD_NS)
        lines += [f"* R = {chain.ratio:g}", f"Vpwr_{tag} {tag}_pwr 0 {vdd:g}", f"Vin_{tag} {tag}_0 0 {drive}",
                  *chain_lines(tag, chain, layout, f"{tag}_pwr"), f"Cload_{tag} {last} 0 {load_ff:.6g}f"]
        if sleep:
            off, values = off_lines(tag, chain, layout, vdd)
            lines += off
            measures += [f"let {name} = {vector}" for name, vector in values.items()]
            measures.append(f"let {tag}_chain = -i(vpwr_{tag})")
            names.update({name: name for name in values})
            names[f"{tag}_chain"] = f"{tag}_chain"
        else:
            measures += [_delay(f"{tag}_rise", f"{tag}_0", last, "rise", "rise", vdd),
                         _delay(f"{tag}_fall", f"{tag}_0", last, "fall", "fall", vdd),
                         _charge(f"{tag}_charge", f"vin_{tag}", CHAIN_HOLD_NS)]
            names.update({f"{tag}_{name}": f"{tag}_{name}" for name in ("rise", "fall", "charge")})
        lines.append("")
    control = [".control"]
    if sleep:
        control += ["op", *measures]
    else:
        names["end_ns"] = "end_ns"
        control += [spice.transient(_stop_ns(CHAIN_HOLD_NS), MAX_STEP_PS), *measures,
                    "let end_ns = vecmax(time) * 1e9"]
    control += [spice.echo_figures(names), "quit", ".endc", ".end"]
    return "\n".join(lines + control)


# READING THE RUNS

def check_end(figures, hold_ns):
    stop = _stop_ns(hold_ns)
    if abs(figures["end_ns"] - stop) > 1e-3 * stop:
        raise StageRatioError(f"{figures.source}: the transient stopped at {figures['end_ns']:g} ns, not {stop:g} ns")


def fit_points(figures, fanouts):
    check_end(figures, FIT_HOLD_NS)
    return [(fanout, figures[f"f{number}_rise"], figures[f"f{number}_fall"]) for number, fanout in enumerate(fanouts)]


def charge_capacitance(figures, name, vdd):
    charge = -figures[name]
    if charge <= 0:
        raise StageRatioError(f"{figures.source}: {name} draws no charge into the input")
    return charge / vdd * 1e15


def on_current_ratio(figures):
    short, long = figures["on_short"], figures["on_long"]
    if short <= 0 or long <= 0:
        raise StageRatioError(f"{figures.source}: on-currents {short:g} A and {long:g} A are not both positive")
    if long >= short:
        raise StageRatioError(f"{figures.source}: L = {SLEEP_LENGTH_UM} um carries no less than L = {LENGTH_UM} um")
    return short / long


def chain_edges(figures, chains, vdd):
    check_end(figures, CHAIN_HOLD_NS)
    results = []
    for number, chain in enumerate(chains):
        rise, fall = figures[f"c{number}_rise"] * 1e9, figures[f"c{number}_fall"] * 1e9
        if rise <= 0 or fall <= 0:
            raise StageRatioError(f"{figures.source}: r = {chain.ratio:g} delays {rise:g} and {fall:g} ns "
                                  f"are not both positive")
        results.append(Edges(rise, fall, charge_capacitance(figures, f"c{number}_charge", vdd)))
    return results


def chain_sleep(figures, chains):
    results = []
    for number, chain in enumerate(chains):
        stages = tuple(figures[f"c{number}_off{index + 1}"] * 1e12 for index in range(len(chain.stages)))
        total = figures[f"c{number}_chain"] * 1e12
        if total <= 0 or min(stages) <= 0:
            raise StageRatioError(f"{figures.source}: r = {chain.ratio:g} sleep currents are not all positive")
        results.append(Sleep(total, stages))
    return results


# CHOICE OF R

def candidate_problems(results, limits, margin=MARGIN):
    """Misses of one candidate; results maps (supply, corner) to its Edges or Sleep."""
    problems = []
    for limit in limits:
        value = getattr(results[limit.supply, limit.corner], limit.figure)
        problem = limit.miss(value, margin)
        if problem:
            problems.append(problem)
    return problems


def choose_ratio(candidates, tie=TIE):
    """r of least worst-edge delay among those that meet every row; candidates holds (r, ns, problems)."""
    if not candidates:
        raise StageRatioError("no candidate r")
    passing = [(ratio, delay) for ratio, delay, problems in candidates if not problems]
    if not passing:
        ratio, _, problems = min(candidates, key=lambda candidate: (len(candidate[2]), candidate[0]))
        raise StageRatioError(f"no r from {min(c[0] for c in candidates):g} to {max(c[0] for c in candidates):g} "
                              f"meets every row; the nearest, r = {ratio:g}, misses " + "; ".join(problems))
    best = min(delay for _, delay in passing)
    return min(ratio for ratio, delay in passing if delay <= best * (1 + tie))


# COMMITTED SCHEMATIC

def trace_stages(cell):
    """(input, output, NMOS devices, PMOS devices) of each stage from A to X."""
    if tuple(cell.ports) != PORTS:
        raise StageRatioError(f"{cell.name}: ports {' '.join(cell.ports)}, not {' '.join(PORTS)}")
    for item in cell.devices:
        if item.model not in (NFET, PFET):
            raise StageRatioError(f"{cell.name}: {item.name} is a {item.model}, not a 5 V device of the kit")
        rail, kind = ("VGND", "NMOS") if item.model == NFET else ("VPWR", "PMOS")
        if rail not in (item.drain, item.source) or item.body != rail:
            raise StageRatioError(f"{cell.name}: {kind} {item.name} is not on {rail}")
    stages, used, net = [], set(), "A"
    while net != "X":
        devices = [item for item in cell.devices if item.gate == net]
        if not devices:
            raise StageRatioError(f"{cell.name}: no stage has its input on {net}")
        outputs = {item.drain if item.source in ("VGND", "VPWR") else item.source for item in devices}
        if len(outputs) != 1:
            raise StageRatioError(f"{cell.name}: the stage on {net} drives {', '.join(sorted(outputs))}")
        nmos = [item for item in devices if item.model == NFET]
        pmos = [item for item in devices if item.model == PFET]
        if not nmos or not pmos:
            raise StageRatioError(f"{cell.name}: the stage on {net} is not an inverter")
        stages.append((net, outputs.pop(), nmos, pmos))
        used.update(item.name for item in devices)
        net = stages[-1][1]
        if len(stages) > STAGE_BOUNDS[1]:
            raise StageRatioError(f"{cell.name}: more than {STAGE_BOUNDS[1]} stages from A without reaching X")
    extra = [item.name for item in cell.devices if item.name not in used]
    if extra:
        raise StageRatioError(f"{cell.name}: {', '.join(extra)} lie outside the chain from A to X")
    return stages


def _blocks(path):
    """Text of each subcircuit in a CDL, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise StageRatioError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StageRatioError(f"{path}: unreadable ({error})") from None
    blocks, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            current = words[1]
            blocks[current] = []
        if current is not None:
            blocks[current].append(line)
        if keyword == ".ends":
            current = None
    return {name: "\n".join(block) + "\n" for name, block in blocks.items()}


def read_schematic(path, cell=CELL):
    """The driver as one flat subcircuit.

    The CDL may hold the driver flat, or as stage subcircuits and a driver of
    their instances, which read_cdl refuses. The stages are then read alone
    through read_cdl and their devices joined on the instances' nets.
    """
    try:
        return read_cdl(path)[cell]
    except CdlError as error:
        flat_error = error
    blocks = _blocks(path)
    if cell not in blocks:
        raise StageRatioError(str(flat_error))
    statements = [line.strip() for line in blocks[cell].splitlines()[1:]
                  if line.strip() and not line.strip().startswith("*") and not line.strip().lower().startswith(".ends")]
    instances = [line for line in statements if line[0] in "Xx" and "=" not in line]
    if not instances:
        raise StageRatioError(str(flat_error))
    if len(instances) != len(statements):
        other = next(line for line in statements if line not in instances)
        raise StageRatioError(f"{path}: {cell} holds '{other}' among instances of stages")
    with tempfile.TemporaryDirectory() as folder:
        stages_path = Path(folder) / Path(path).name
        stages_path.write_text("".join(text for name, text in blocks.items() if name != cell))
        try:
            subcircuits = read_cdl(stages_path)
        except CdlError as error:
            raise StageRatioError(str(error).replace(str(stages_path), str(path))) from None
    flat = Subcircuit(cell, subcircuit_ports(path, cell))
    for line in instances:
        instance, *nodes, name = line.split()
        if name not in subcircuits:
            raise StageRatioError(f"{path}: {instance} names {name}, which the file does not define")
        stage = subcircuits[name]
        if len(nodes) != len(stage.ports):
            raise StageRatioError(f"{path}: {instance} has {len(nodes)} nodes, {name} has {len(stage.ports)} ports")
        nets = dict(zip(stage.ports, nodes))
        for item in stage.devices:
            local = {end: nets.get(getattr(item, end), f"{instance}/{getattr(item, end)}")
                     for end in ("drain", "gate", "source", "body")}
            flat.devices.append(replace(item, name=f"{instance}/{item.name}", **local))
    return flat


def committed_chain(path, rows):
    cell = read_schematic(path)
    stages = []
    for _, _, nmos, pmos in trace_stages(cell):
        sizes = []
        for devices in (nmos, pmos):
            lengths = {item.l for item in devices}
            if len(lengths) != 1:
                raise StageRatioError(f"{path}: {', '.join(item.name for item in devices)} differ in length")
            parts = []
            try:
                for item in devices:
                    parts += fingers(item.w, rows["nmos" if item.model == NFET else "pmos"])
            except NetlistError as error:
                raise StageRatioError(f"{path}: {error}") from None
            sizes.append(Device(round(sum(item.w for item in devices), 6), lengths.pop(), tuple(parts)))
        stages.append(Stage(*sizes))
    return Chain(None, tuple(stages)), cell


def differences(chosen, committed):
    """Width, length and finger differences of a committed chain against the chosen one."""
    if len(chosen.stages) != len(committed.stages):
        return [f"{len(committed.stages)} stages committed, {len(chosen.stages)} chosen"]
    found = []
    for number, (mine, theirs) in enumerate(zip(chosen.stages, committed.stages), start=1):
        for kind in KINDS:
            wanted, held = mine.device(kind), theirs.device(kind)
            where = f"stage {number} {kind.upper()}"
            if abs(wanted.width - held.width) > 0.02 + 1e-9:
                found.append(f"{where} is {held.width:g} um wide, the study chose {wanted.width:g}")
            if abs(wanted.length - held.length) > 1e-9:
                found.append(f"{where} has L = {held.length:g} um, the study chose {wanted.length:g}")
            if len(wanted.fingers) != len(held.fingers):
                found.append(f"{where} has {len(held.fingers)} fingers, the study chose {len(wanted.fingers)}")
    return found


# LAYOUT LOAD

def diffusion_depth(tech=None):
    # Every finger terminal is a w by d strip, d half the diffusion between
    # two gates at lclayout's gate pitch. Perimeters count the gate edge, as
    # Magic writes them for the models' perimeter mode.
    try:
        tech = tech or load_tech()
    except TemplateError as error:
        raise StageRatioError(str(error)) from None
    return (tech.unit_cell_width - tech.gate_length) / 2 / tech.um


def extracted_layout(path, schematic, depth):
    """Junction geometry per um of each stage device and the wiring of every net, from the extraction."""
    try:
        extracted = read_netlist(path, CELL)
        load = layout_load(schematic, extracted)
    except (CdlError, SizingError) as error:
        raise StageRatioError(str(error)) from None
    stages = trace_stages(schematic)
    index_of = {stages[0][0]: 0}
    index_of.update({output: number + 1 for number, (_, output, _, _) in enumerate(stages)})
    rails = {"VPWR": "vpwr", "VGND": "0", "0": "0"}
    per_um = {}
    for number, (_, output, nmos, pmos) in enumerate(stages):
        for kind, devices in (("nmos", nmos), ("pmos", pmos)):
            total = [0.0, 0.0, 0.0, 0.0]
            for item in devices:
                area_d, area_s, perimeter_d, perimeter_s = load.junctions[item.name]
                if item.drain != output:
                    area_d, area_s, perimeter_d, perimeter_s = area_s, area_d, perimeter_s, perimeter_d
                for place, value in enumerate((area_d, area_s, perimeter_d, perimeter_s)):
                    total[place] += value * item.w
            width = sum(item.w for item in devices)
            per_um[number, kind] = tuple(value / width for value in total)
    wiring, input_wiring = [], 0.0
    for capacitor in load.capacitors:
        ends = [index_of.get(end, rails.get(end)) for end in capacitor.ends]
        if None in ends:
            raise StageRatioError(f"{path}: {capacitor.name} is on {capacitor.ends[ends.index(None)]}, off the chain")
        if 0 in [end for end in ends if isinstance(end, int)]:
            input_wiring += capacitor.value
        wiring.append((*ends, capacitor.value))
    return Layout(shown(path), depth, per_um, tuple(wiring), input_wiring * 1e15)


# REPORT

def text_of(value):
    return f"{value:.{DIGITS}g}" if isinstance(value, float) else str(value)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def tag_of(value):
    return f"{value:g}".replace(".", "p")


def stage_lines(chain, stem=CELL):
    lines = [(f"{stem}.stages", len(chain.stages))]
    for index, stage in enumerate(chain.stages, start=1):
        for kind in KINDS:
            size = stage.device(kind)
            name = f"{stem}.stage{index}.{kind}"
            lines += [(f"{name}_w_um", size.width), (f"{name}_l_um", size.length),
                      (f"{name}_fingers", len(size.fingers)), (f"{name}_finger_um", size.finger_width)]
    return lines


def fit_lines(fits):
    lines = [("fit.p_to_n", FIT_RATIO), ("fit.timed_stage", TIMED_STAGE), ("fit.residual_limit", RESIDUAL_LIMIT)]
    for key, fit in fits.items():
        stem = f"fit.{key[0]}_{key[1]}"
        for fanout, rise, fall in fit.points:
            lines += [(f"{stem}.f{tag_of(fanout)}.rise_ps", rise * 1e12),
                      (f"{stem}.f{tag_of(fanout)}.fall_ps", fall * 1e12)]
        lines += [(f"{stem}.tp_ps", fit.tp * 1e12), (f"{stem}.tf_ps", fit.tf * 1e12), (f"{stem}.k", fit.k),
                  (f"{stem}.a", optimum_ratio(fit.k)), (f"{stem}.worst_residual", max(fit.residuals()))]
    return lines


def candidate_lines(study):
    lines = []
    for limit in study.limits:
        low, high = limit.bounds()
        stem = f"limit.{limit.row}.{limit.supply}_{limit.corner}"
        lines += [(f"{stem}.{side}", bound) for side, bound in (("min", low), ("max", high)) if bound is not None]
    for number, chain in enumerate(study.chains):
        stem = f"candidate.r{tag_of(chain.ratio)}"
        lines += [(f"{stem}.{key[0]}_{key[1]}.worst_ns", study.edges[key][number].worst_ns) for key in DELAY_CORNERS]
        lines += [(f"{stem}.{key[0]}_tt.rise_fall_ratio", study.edges[key[0], "tt"][number].rise_fall_ratio)
                  for key in SLEEP_CORNERS]
        lines += [(f"{stem}.{key[0]}_{key[1]}.sleep_pa", study.sleep[key][number].sleep_pa) for key in SLEEP_CORNERS]
        lines.append((f"{stem}.misses", len(study.problems[number])))
    return lines


def chosen_lines(study):
    number = study.chosen
    chain = study.chains[number]
    lines = [("chosen.r", chain.ratio), *stage_lines(chain)]
    for key in DELAY_CORNERS:
        stem = f"delay.{key[0]}_{key[1]}"
        edges = study.edges[key][number]
        lines += [(f"{stem}.predicted_ns", study.taper.stages * study.fits[key].stage(study.taper.ratio) * 1e9),
                  (f"{stem}.simulated_ns", edges.worst_ns), (f"{stem}.rise_ns", edges.rise_ns),
                  (f"{stem}.fall_ns", edges.fall_ns), (f"{stem}.rise_fall_ratio", edges.rise_fall_ratio)]
    for key in DELAY_CORNERS:
        if key[1] == CIN_CORNER[1]:
            lines.append((f"input.{key[0]}_{key[1]}.cin_ff", study.edges[key][number].cin_ff))
    for key in SLEEP_CORNERS:
        stem = f"sleep.{key[0]}_{key[1]}"
        sleep = study.sleep[key][number]
        lines += [(f"{stem}.stage{index}_{chain.off_kind(index - 1)}_pa", current)
                  for index, current in enumerate(sleep.stages_pa, start=1)]
        lines += [(f"{stem}.sum_pa", sum(sleep.stages_pa)), (f"{stem}.chain_pa", sleep.sleep_pa)]
    if study.committed is None:
        lines.append(("committed", f"none, {shown(study.schematic)} not found"))
    else:
        found = differences(chain, study.committed)
        lines += [*stage_lines(study.committed, "committed"), ("committed.differences", len(found))]
        lines += [(f"committed.difference{index}", text) for index, text in enumerate(found, start=1)]
    return lines


def report_lines(study):
    lines = [
        ("load.source", study.layout.source),
        ("load.tile_en_ff", study.tile_ff),
        ("load.tile_en_least_ff", study.tile_least_ff),
        ("load.tiles", TILES),
        ("load.c_load_ff", study.taper.load_ff),
        ("load.junction_depth_um", study.layout.depth_um),
        ("load.input_wiring_ff", study.layout.input_wiring_ff),
        *fit_lines(study.fits),
        ("taper.k", study.taper.k),
        ("taper.a", study.taper.a),
        ("taper.c_in1_ff", study.taper.cin_ff),
        ("taper.y", study.taper.y),
        ("taper.ln_y_over_ln_a", study.taper.exact),
        ("taper.stages", study.taper.stages),
        ("taper.ratio", study.taper.ratio),
        ("sleep.on_ua_per_um_l0p5", study.on_currents[0] * 1e6 / PROBE_WIDTH_UM),
        ("sleep.on_ua_per_um_l0p8", study.on_currents[1] * 1e6 / PROBE_WIDTH_UM),
        ("sleep.widening", study.widening),
        *candidate_lines(study),
        *chosen_lines(study),
    ]
    lines += [(f"time.{name}_s", round(seconds, 1)) for name, seconds in study.timer.seconds.items()]
    return [f"{name} = {text_of(value)}" for name, value in lines]


# RUNS

class Study:
    def __init__(self, liberty=LIBERTY, schematic=SCHEMATIC, extracted=None, runs=RUNS, limits_files=spice.LIMITS):
        self.runs = Path(runs) / "stage_ratio"
        self.schematic = Path(schematic)
        self.timer = Timer()
        self.limits = read_limits(limits_files)
        self.tile_ff, self.tile_least_ff = tile_capacitance(liberty)
        try:
            template = load_template()
            self.rows = {"nmos": template["lclayout"]["nmos_row_um"], "pmos": template["lclayout"]["pmos_row_um"]}
        except (TemplateError, KeyError) as error:
            raise StageRatioError(f"tech/slice.toml: {error}") from None
        depth = diffusion_depth()
        self.schematic_layout = Layout("schematic", depth)
        self.committed, cell = None, None
        if self.schematic.is_file():
            self.committed, cell = committed_chain(self.schematic, self.rows)
        if extracted is None and not EXTRACTED.is_file():
            self.layout = Layout(f"schematic, {shown(EXTRACTED)} not found", depth)
        elif cell is None:
            raise StageRatioError(f"{shown(self.schematic)}: file not found, and the extraction needs it")
        else:
            self.layout = extracted_layout(Path(extracted or EXTRACTED), cell, depth)

    def corner(self, key):
        return spice.find_corner(*key)

    def run_fits(self, pool):
        chains = [(fanout, fit_chain(fanout, self.rows)) for fanout in FANOUTS]
        futures = {}
        for key in FIT_CORNERS:
            deck = fit_deck(self.corner(key), chains, self.schematic_layout, on_currents=key == CIN_CORNER)
            name = f"fit_{key[0]}_{key[1]}"
            futures[key] = pool.submit(self.timer.run, name, self.runs / name, deck)
        self.fits = {key: fit_line(key, fit_points(future.result(), FANOUTS)) for key, future in futures.items()}
        reference = futures[CIN_CORNER].result()
        self.on_currents = (reference["on_short"], reference["on_long"])
        self.widening = on_current_ratio(reference)
        number = FANOUTS.index(REFERENCE_FANOUT)
        self.reference_cin_ff = charge_capacitance(reference, f"f{number}_charge", self.corner(CIN_CORNER).vdd)

    def run_chains(self, pool):
        # y takes the gate of the reference first stage alone, as the notes do.
        # The wiring on A is the driving circuit's load and not a stage of the
        # chain, so counting it would narrow every stage.
        self.taper = taper(self.fits[SIZING_CORNER].k, TILES * self.tile_ff, self.reference_cin_ff)
        self.chains = [size_chain(ratio, self.taper, self.widening, self.rows) for ratio in RATIOS]
        if self.layout.per_um is not None and len(self.committed.stages) != self.taper.stages:
            raise StageRatioError(f"the extraction has {len(self.committed.stages)} stages and the study chose "
                                  f"{self.taper.stages}; lay out the chosen chain first")
        load = self.taper.load_ff
        futures = {}
        for key in DELAY_CORNERS + SLEEP_CORNERS:
            sleep = key in SLEEP_CORNERS
            name = f"{'sleep' if sleep else 'edges'}_{key[0]}_{key[1]}"
            deck = chain_deck(self.corner(key), self.chains, self.layout, load, sleep)
            futures[key] = pool.submit(self.timer.run, name, self.runs / name, deck)
        self.edges = {key: chain_edges(futures[key].result(), self.chains, self.corner(key).vdd)
                      for key in DELAY_CORNERS}
        self.sleep = {key: chain_sleep(futures[key].result(), self.chains) for key in SLEEP_CORNERS}

    def choose(self):
        self.problems = []
        candidates = []
        for number, chain in enumerate(self.chains):
            results = {**{key: self.edges[key][number] for key in DELAY_CORNERS},
                       **{key: self.sleep[key][number] for key in SLEEP_CORNERS}}
            self.problems.append(candidate_problems(results, self.limits))
            candidates.append((chain.ratio, self.edges[SIZING_CORNER][number].worst_ns, self.problems[-1]))
        self.chosen = RATIOS.index(choose_ratio(candidates))

    def run(self, workers):
        with ThreadPoolExecutor(max_workers=workers) as pool:
            self.run_fits(pool)
            self.run_chains(pool)
        self.choose()
        return report_lines(self)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m choxstack.study.stage_ratio")
    parser.add_argument("--liberty", default=LIBERTY, type=Path, help="tt Liberty with the tile's EN capacitance")
    parser.add_argument("--schematic", default=SCHEMATIC, type=Path)
    parser.add_argument("--extracted", type=Path, help=f"default {EXTRACTED.relative_to(ROOT)} where it exists")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    study = Study(arguments.liberty, arguments.schematic, arguments.extracted)
    lines = study.run(max(1, len(os.sched_getaffinity(0))))
    for line in lines:
        print(line)
    print(f"time.total_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, StageRatioError) as error:
        sys.exit(f"stage_ratio: {error}")
