import argparse
import io
import itertools
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from matplotlib.figure import Figure as Chart

from choxstack import spice
from choxstack.layout.template import TemplateError, load_template
from choxstack.characterise import SPEC_LOAD_FF, SPEC_TRANSITION_NS, CharacteriseError, library_cells
from choxstack.datasheet import DatasheetError, commit as describe, markdown
from choxstack.specify import SpecifyError, committed_liberty
from choxstack.study import leakage, topology
from choxstack.study.leakage import LeakageError, read_table

ROOT = spice.ROOT
STUDY = ROOT / "build" / "study"
RUNS = ROOT / "build" / "runs"
EXTRACTED = ROOT / "build" / "extracted"
DOC = ROOT / "doc"
DOCUMENT = "comparison.md"
SLEEP_PLOT = "comparison_sleep.png"
DELAY_PLOT = "comparison_delay.png"
CORNERS_FILE = "corners.txt"
HAND_MODEL = "hand_model.txt"
GENERATOR = "choxstack/report.py"
COMMAND = "python -m choxstack.report"
CORNERS_COMMAND = f"{COMMAND} --corners"

# Two figures tie when the larger is at most 1 % above the smaller, and a tie
# matches either order.
TIE = 0.01


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    name: str  # as the hand model and the benches name it
    title: str
    unit: str
    noun: str  # in running text


FIGURES = (
    Figure("tpd_ns", "Delay, worst arc at ss", "ns", "worst delay"),
    Figure("tpd_late_ns", "Late-input delay at ss", "ns", "late-input delay"),
    Figure("sleep_pa", "Sleep leakage at ff", "pA", "sleep leakage"),
    Figure("cin_ff", "Input capacitance at tt", "fF", "input capacitance"),
    Figure("area_um2", "Area", "um2", "area"),
    Figure("energy_fj", "Energy per output transition at tt", "fJ", "energy per output transition"),
)
FIGURE_NAMES = tuple(figure.name for figure in FIGURES)

TOPOLOGIES = {
    "chox_and4a": "NAND4 (A at VGND, D nearest the output) and an inverter",
    "chox_and4b": "two NAND2 into a NOR2",
    "chox_and4c": "as chox_and4a, every PMOS as wide as its stage's NMOS",
    "chox_and4d": "as chox_and4a with the stack reversed, D at VGND",
}

REVERSED_PAIR = ("chox_and4a", "chox_and4d")  # one NAND4 stack in opposite orders

# SOURCES
SIZING_KEYS = {
    "tpd_ns": "figure.3v3_ss.tpd_ns.extracted",
    "tpd_late_ns": "arc.3v3_ss.d_rise.extracted_ns",
    "cin_ff": "figure.3v3_tt.cin_ff.extracted",
}
BALANCE_KEY = "figure.3v3_tt.rise_fall_ratio.extracted"
SLEEP_CORNER = "ff"
SLEEP_VECTOR = "0000"
OUTPUT = topology.OUTPUT
ENERGY_ARC = ("D", OUTPUT)
SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.M)
CAPACITANCE_UNITS_FF = {"ff": 1.0, "pf": 1000.0}
HAND = re.compile(r"hand\.(?P<cell>\w+)\.(?P<figure>\w+)")

# BENCHES
BENCH_CELL = "chox_and4a"  # the cell that benches/and4a.sp instantiates
BENCH_FIGURES = ("tpd_ns", "tpd_late_ns", "rise_fall_ratio", "sleep_pa", "cin_ff")
THIN_CELL = "sky130_fd_sc_hd__and4_1"
THIN_PORTS = ("A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "X")
THIN_WRAPPER = "thin_and4_1"
THIN_CORNER = spice.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
KIT_CELLS = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

# The kit's ll, hl, lh and hh sections keep typical devices and move only
# resistors and capacitors, so ff is its fastest, most leaky device corner.
CORNERS = (
    spice.Corner("sf_000C_3v60", "sf", 3.6, 0.0),
    spice.Corner("fs_000C_3v60", "fs", 3.6, 0.0),
    spice.Corner("ff_125C_3v60", "ff", 3.6, 125.0),
)
CORNER_SETTINGS = ("corner", "process", "vdd_v", "temp_c", "cell")

# PLOTS
# chox_and4a and chox_and4d often coincide, so every line has its own marker and dashes.
STYLES = tuple(dict(marker=marker, linestyle=line, markersize=4, linewidth=1)
               for marker, line in zip("osv^", ("-", "--", "-.", ":")))


@dataclass(frozen=True)
class Sources:
    study: Path  # sizing and leakage files, corners.txt
    hand: Path
    lef: Path  # folder of CELL.lef
    typical: Path  # tt Liberty
    slow: Path  # ss Liberty
    slices: Path  # slice.toml


def build_sources(hand=None):
    try:
        typical, slow = committed_liberty("tt"), committed_liberty("ss")
    except SpecifyError as error:
        raise ReportError(str(error)) from None
    return Sources(STUDY, Path(hand) if hand else STUDY / HAND_MODEL, ROOT / "lef", typical, slow,
                   ROOT / "tech" / "slice.toml")


def shown(path):
    path = Path(path)
    if path.is_absolute() and path.parts[-len(KIT_CELLS.parts):] == KIT_CELLS.parts:
        return f"$PDK_ROOT/{KIT_CELLS}"
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def origin(command, paths, revision):
    names = ", ".join(shown(path) for path in paths)
    return f"Made by `{command}` from {names} at commit {revision}."


def commit():
    try:
        return describe()
    except DatasheetError as error:
        raise ReportError(str(error)) from None


def library(config=spice.CONFIG, template=None):
    """The slices of the configuration; tiles and bus drivers are no AND4 variants and stay out."""
    try:
        cells = library_cells(config)
        template = template or load_template()
    except (CharacteriseError, TemplateError) as error:
        raise ReportError(str(error)) from None
    others = {**template.get("tile", {}), **template.get("driver", {})}
    cells = [cell for cell in cells if cell not in others]
    unknown = [cell for cell in cells if cell not in TOPOLOGIES]
    if unknown:
        raise ReportError(f"no topology written down for {', '.join(unknown)}")
    return cells


# FIGURE FILES
def read_figures(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ReportError(f"{path}: file not found") from None
    figures = {}
    for number, line in enumerate(lines, start=1):
        match = spice.FIGURE.match(line)
        if match is None:
            raise ReportError(f"{path}:{number}: line not understood: {line!r}")
        name, value = match["name"], float(match["value"])
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: {name} is not finite")
        if name in figures:
            raise ReportError(f"{path}:{number}: {name} given twice")
        figures[name] = value
    if not figures:
        raise ReportError(f"{path}: no figures")
    return figures


# The file also holds the measured inputs of the model (measured.*) and the
# parts of each figure (hand.CELL.FIGURE.PART), which are read and left out.
def read_hand_model(path, cells):
    values = {cell: {} for cell in cells}
    for name, value in read_figures(path).items():
        if not name.startswith("hand."):
            continue
        match = HAND.match(name)
        if match is None:
            raise ReportError(f"{path}: {name} is not hand.CELL.FIGURE")
        if match["cell"] not in values:
            raise ReportError(f"{path}: {name} names no cell of the library")
        if match.end() == len(name):
            values[match["cell"]][match["figure"]] = value
    missing = [f"hand.{cell}.{name}" for cell in cells for name in FIGURE_NAMES if name not in values[cell]]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return {name: {cell: values[cell][name] for cell in cells} for name in FIGURE_NAMES}


def sizing_path(cell, study):
    return Path(study) / f"sizing_{cell}.txt"


def sizing_figures(cell, cells, study):
    path = sizing_path(cell, study)
    figures = read_figures(path)
    named = {name.split(".")[0] for name in figures} & set(cells)
    if named != {cell}:
        raise ReportError(f"{path}: holds the widths of {', '.join(sorted(named)) or 'no cell'}, not of {cell}")
    wanted = {**SIZING_KEYS, "rise_fall_ratio": BALANCE_KEY}
    missing = [key for key in wanted.values() if key not in figures]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return {name: figures[key] for name, key in wanted.items()}


def sleep_table(cell, study):
    path = leakage.table_path(cell, SLEEP_CORNER, study)
    try:
        table = read_table(path)
    except LeakageError as error:
        raise ReportError(str(error)) from None
    if (table.cell, table.corner) != (cell, SLEEP_CORNER):
        raise ReportError(f"{path}: table of {table.cell} at {table.corner}, not of {cell} at {SLEEP_CORNER}")
    keys = sorted(leakage.vector_key(levels) for levels in leakage.VECTORS)
    missing = [key for key in keys if key not in table.rows]
    if missing:
        raise ReportError(f"{path}: no row {', '.join(missing)}")
    return table


def lef_path(cell, folder):
    return Path(folder) / f"{cell}.lef"


def lef_area(cell, folder):
    path = lef_path(cell, folder)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ReportError(f"{path}: file not found") from None
    if not re.search(rf"^\s*MACRO\s+{cell}\s*$", text, re.M):
        raise ReportError(f"{path}: no MACRO {cell}")
    sizes = SIZE.findall(text)
    if len(sizes) != 1:
        raise ReportError(f"{path}: {len(sizes)} SIZE statements, not one")
    width, height = (float(value) for value in sizes[0])
    return width * height


# LIBERTY
def _unquote(value):
    return str(value).strip('"')


@dataclass
class Liberty:
    path: Path
    groups: object
    load_scale_ff: float  # of one capacitive_load_unit
    vdd: float
    temp: float

    def cell(self, name):
        cells = [group for group in self.groups.get_groups("cell") if _unquote(group.args[0]) == name]
        if len(cells) != 1:
            raise ReportError(f"{self.path}: no cell {name}")
        return cells[0]

    def output(self, cell, name):
        pins = [pin for pin in self.cell(cell).get_groups("pin") if _unquote(pin.args[0]) == name]
        if len(pins) != 1:
            raise ReportError(f"{self.path}: {cell} has no pin {name}")
        return pins[0]

    def index(self, table, name):
        if table.get_attributes(name):
            return [float(value) for value in table.get_array(name)[0]]
        templates = {_unquote(group.args[0]): group for group in self.groups.get_groups("lu_table_template")}
        templates.update({_unquote(group.args[0]): group for group in self.groups.get_groups("power_lut_template")})
        template = templates.get(_unquote(table.args[0]))
        if template is None or not template.get_attributes(name):
            raise ReportError(f"{self.path}: table {table.group_name} has no {name} of its own or from a template")
        return [float(value) for value in template.get_array(name)[0]]

    # Every figure is taken at the specification's own input transition.
    def row(self, table):
        transitions = self.index(table, "index_1")
        for number, transition in enumerate(transitions):
            if math.isclose(transition, SPEC_TRANSITION_NS, rel_tol=1e-9):
                loads = [load * self.load_scale_ff for load in self.index(table, "index_2")]
                values = [float(value) for value in table.get_array("values")[number]]
                if len(values) != len(loads):
                    raise ReportError(f"{self.path}: table {table.group_name} has {len(values)} values for "
                                      f"{len(loads)} loads")
                return loads, values
        raise ReportError(f"{self.path}: table {table.group_name} has no input transition of "
                          f"{SPEC_TRANSITION_NS:g} ns in {transitions}")

    def at_load(self, table, load_ff):
        loads, values = self.row(table)
        for load, value in zip(loads, values):
            if math.isclose(load, load_ff, rel_tol=1e-9):
                return value
        raise ReportError(f"{self.path}: table {table.group_name} has no load of {load_ff:g} fF in {loads}")


def read_liberty(path):
    path = Path(path)
    try:
        groups = parse_liberty(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: file not found") from None
    except Exception as error:
        raise ReportError(f"{path}: unreadable Liberty ({error})") from None
    if _unquote(groups["time_unit"]) != "1ns" or _unquote(groups["voltage_unit"]) != "1V":
        raise ReportError(f"{path}: time_unit is not 1ns or voltage_unit is not 1V")
    unit = groups["capacitive_load_unit"]
    scale = CAPACITANCE_UNITS_FF.get(str(unit[1]).lower()) if unit is not None and len(unit) == 2 else None
    if scale is None:
        raise ReportError(f"{path}: capacitive_load_unit {unit} not understood")
    try:
        vdd, temp = float(groups["nom_voltage"]), float(groups["nom_temperature"])
    except (TypeError, ValueError):
        raise ReportError(f"{path}: no nom_voltage or nom_temperature") from None
    return Liberty(path, groups, float(unit[0]) * scale, vdd, temp)


# Internal energy is in the capacitive load unit times the voltage unit
# squared, fJ for 1 fF and 1 V. The library leaves the load's C V^2 out of
# rise_power, so it is added back before halving the pair of edges.
def transition_energy(liberty, cell):
    related, output = ENERGY_ARC
    groups = [group for group in liberty.output(cell, output).get_groups("internal_power")
              if _unquote(group["related_pin"]) == related]
    if len(groups) != 1:
        raise ReportError(f"{liberty.path}: {cell} has {len(groups)} internal_power groups from {related} to "
                          f"{output}, not one")
    edges = []
    for kind in ("rise_power", "fall_power"):
        tables = groups[0].get_groups(kind)
        if len(tables) != 1:
            raise ReportError(f"{liberty.path}: {cell} {related} to {output} has no single {kind}")
        edges.append(liberty.at_load(tables[0], SPEC_LOAD_FF))
    load = SPEC_LOAD_FF / liberty.load_scale_ff
    return (sum(edges) + load * liberty.vdd ** 2) / 2 * liberty.load_scale_ff


def delay_curve(liberty, cell):
    curve = None
    for timing in liberty.output(cell, OUTPUT).get_groups("timing"):
        for kind in ("cell_rise", "cell_fall"):
            tables = timing.get_groups(kind)
            if len(tables) != 1:
                raise ReportError(f"{liberty.path}: {cell} {_unquote(timing['related_pin'])} to {OUTPUT} has no "
                                  f"single {kind}")
            loads, values = liberty.row(tables[0])
            if curve is None:
                curve = (loads, values)
            elif curve[0] != loads:
                raise ReportError(f"{liberty.path}: {cell} tables index different loads")
            else:
                curve = (loads, [max(pair) for pair in zip(curve[1], values)])
    if curve is None:
        raise ReportError(f"{liberty.path}: {cell} has no timing arc")
    return curve


# LAYOUT PATHS
def layout_paths(path, cells):
    try:
        with Path(path).open("rb") as handle:
            table = tomllib.load(handle)
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    paths = {}
    for cell in cells:
        generator = table.get("generator", {}).get(cell)
        if generator is None:
            raise ReportError(f"{path}: no [generator] entry for {cell}")
        if generator != "lclayout":
            paths[cell] = f"{generator} generator"
            continue
        settings = table.get("lclayout", {}).get(cell, {})
        placer = settings.get("placer")
        if placer is None:
            raise ReportError(f"{path}: no placer in [lclayout.{cell}]")
        text = f"lclayout, {placer.upper() if placer == 'smt' else placer} placer"
        if "placement" in settings:
            text += f" from the committed placement {settings['placement']}"
        paths[cell] = text
    return paths


# RANKING
def tied(first, second, tolerance=TIE):
    low, high = sorted((first, second))
    return high <= low * (1 + tolerance)


def order(first, second, tolerance=TIE):
    if tied(first, second, tolerance):
        return 0
    return -1 if first < second else 1


def ranks(values, tolerance=TIE):
    return {cell: 1 + sum(order(other, value, tolerance) < 0 for other in values.values())
            for cell, value in values.items()}


@dataclass(frozen=True)
class Miss:
    figure: str
    cell: str
    extracted: int
    hand: int
    against: tuple

    def text(self):
        return (f"{self.figure}: {self.cell} is ranked {self.extracted} by the extraction and {self.hand} by the "
                f"hand model, opposite to both on {', '.join(self.against)}")


@dataclass(frozen=True)
class Ranking:
    figure: str
    extracted: dict  # cell: rank, 1 for the smallest
    hand: dict
    misses: tuple


def checked(figure, values, what, cells):
    for cell in cells:
        value = values.get(cell)
        if value is None:
            raise ReportError(f"{figure}: no {what} figure of {cell}")
        if not math.isfinite(value) or value <= 0:
            raise ReportError(f"{figure}: {what} figure of {cell} is {value}, not a positive number")
    extra = sorted(set(values) - set(cells))
    if extra:
        raise ReportError(f"{figure}: {what} figures of {', '.join(extra)}, which are not compared")
    return {cell: values[cell] for cell in cells}


# A slice misses when the two rankings put it on opposite sides of another
# slice, each by more than the tolerance.
def rank_figure(figure, extracted, hand, cells, tolerance=TIE):
    extracted = checked(figure, extracted, "extracted", cells)
    hand = checked(figure, hand, "hand model", cells)
    misses = []
    for cell in cells:
        against = tuple(other for other in cells if other != cell and
                        order(extracted[cell], extracted[other], tolerance) *
                        order(hand[cell], hand[other], tolerance) < 0)
        if against:
            misses.append(Miss(figure, cell, ranks(extracted, tolerance)[cell], ranks(hand, tolerance)[cell],
                               against))
    return Ranking(figure, ranks(extracted, tolerance), ranks(hand, tolerance), tuple(misses))


# BENCH RUNS
def bench_deck(bench, netlist, corner, cell=None, options=None, pdk_root=None):
    text = Path(bench).read_text()
    if cell is not None:
        if BENCH_CELL not in text:
            raise ReportError(f"{bench}: instantiates no {BENCH_CELL} to replace")
        text = text.replace(BENCH_CELL, cell)
    title, *body = text.splitlines()
    try:
        header = spice.deck_header(title, corner, options, pdk_root)
    except spice.SpiceError as error:
        raise ReportError(str(error)) from None
    return "\n".join([header, f'.include "{netlist}"', f".param vdd={corner.vdd:g}", *body])


def run_bench(run_dir, deck):
    try:
        figures = spice.run(run_dir, deck, BENCH_FIGURES)
    except spice.SpiceError as error:
        raise ReportError(str(error)) from None
    return {name: figures[name] for name in BENCH_FIGURES}


def bench_path(cell, config=spice.CONFIG):
    try:
        with Path(config).open("rb") as handle:
            benches = tomllib.load(handle).get("bench", [])
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{config}: {error}") from None
    decks = [entry.get("deck") for entry in benches if f"chox_{entry.get('name')}" == cell]
    if len(decks) != 1 or not isinstance(decks[0], str):
        raise ReportError(f"{config}: no single [[bench]] for {cell}")
    return ROOT / decks[0]


def kit_netlist(pdk_root=None):
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / KIT_CELLS


# The kit cell has its wells as ports of their own. They go to the rails,
# as in a placed row, and the wrapper takes the port order of the slices.
def thin_oxide_netlist(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ReportError(f"{path}: file not found") from None
    match = re.search(rf"^\.subckt\s+{THIN_CELL}\s+(?P<ports>[^\n]*)\n.*?^\.ends\b[^\n]*",
                      text, re.M | re.S | re.I)
    if match is None:
        raise ReportError(f"{path}: no subcircuit {THIN_CELL}")
    if tuple(match["ports"].split()) != THIN_PORTS:
        raise ReportError(f"{path}: {THIN_CELL} has ports {match['ports']}, not {' '.join(THIN_PORTS)}")
    return "\n".join([
        f"* {THIN_CELL} from {path}",
        match[0],
        "",
        f".subckt {THIN_WRAPPER} A B C D X VPWR VGND",
        f"Xcell A B C D VGND VGND VPWR VPWR X {THIN_CELL}",
        f".ends {THIN_WRAPPER}",
        "",
    ])


def thin_oxide_figures(runs=RUNS, pdk_root=None):
    run_dir = Path(runs) / "report_thin_oxide"
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = run_dir / f"{THIN_WRAPPER}.spice"
    netlist.write_text(thin_oxide_netlist(kit_netlist(pdk_root)))
    deck = bench_deck(bench_path(BENCH_CELL), netlist.name, THIN_CORNER, THIN_WRAPPER, pdk_root=pdk_root)
    return run_bench(run_dir, deck)


# CORNERS
def model_sections(pdk_root=None):
    try:
        path = spice.model_library(pdk_root)
    except spice.SpiceError as error:
        raise ReportError(str(error)) from None
    return set(re.findall(r"^\.lib\s+(\S+)\s*$", path.read_text(), re.M | re.I))


def run_corners(cells, corners=CORNERS, extracted=EXTRACTED, runs=RUNS, workers=None, pdk_root=None):
    sections = model_sections(pdk_root)
    missing = [corner.process for corner in corners if corner.process not in sections]
    if missing:
        raise ReportError(f"the kit's model library has no section {', '.join(missing)}")
    jobs = []
    for cell in cells:
        netlist = Path(extracted) / f"{cell}.spice"
        if not netlist.is_file():
            raise ReportError(f"{netlist}: file not found, run signoff extract {shown(spice.CONFIG)} {cell}")
        bench = bench_path(cell)
        jobs += [(corner, cell, bench_deck(bench, netlist, corner, pdk_root=pdk_root)) for corner in corners]
    if workers is None:
        workers = len(os.sched_getaffinity(0))

    def job(item):
        corner, cell, deck = item
        return (corner.name, cell), run_bench(Path(runs) / f"corners_{corner.name}_{cell}", deck)

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(pool.map(job, jobs))
    return results, workers, time.monotonic() - start


@dataclass(frozen=True)
class CornerRun:
    revision: str
    workers: int
    seconds: float
    figures: dict  # (corner name, cell): {figure: value}
    source: Path


def format_corners(revision, workers, seconds, figures, cells, corners=CORNERS):
    lines = [f"commit {revision}", f"workers {workers}", f"seconds {seconds:.1f}",
             " ".join([*CORNER_SETTINGS, *BENCH_FIGURES])]
    for corner in corners:
        for cell in cells:
            values = figures[corner.name, cell]
            lines.append(" ".join([corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", cell,
                                   *(f"{values[name]:.6g}" for name in BENCH_FIGURES)]))
    return "\n".join(lines) + "\n"


def _setting(path, number, line, name, kind):
    fields = line.split()
    if len(fields) != 2 or fields[0] != name:
        raise ReportError(f"{path}:{number}: expected '{name} VALUE', found {line!r}")
    try:
        return kind(fields[1])
    except ValueError:
        raise ReportError(f"{path}:{number}: {fields[1]!r} is not a {kind.__name__}") from None


def read_corners(path, cells, corners=CORNERS):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ReportError(f"{path}: file not found") from None
    if len(lines) < 4:
        raise ReportError(f"{path}: {len(lines)} lines, too short for a corners file")
    revision = _setting(path, 1, lines[0], "commit", str)
    workers = _setting(path, 2, lines[1], "workers", int)
    seconds = _setting(path, 3, lines[2], "seconds", float)
    columns = (*CORNER_SETTINGS, *BENCH_FIGURES)
    if tuple(lines[3].split()) != columns:
        raise ReportError(f"{path}:4: columns are not {' '.join(columns)}")
    known = {corner.name: corner for corner in corners}
    figures = {}
    for number, line in enumerate(lines[4:], start=5):
        fields = line.split()
        if len(fields) != len(columns):
            raise ReportError(f"{path}:{number}: {len(fields)} fields, not {len(columns)}: {line!r}")
        name, process, vdd, temp, cell, *values = fields
        corner = known.get(name)
        if corner is None or cell not in cells:
            raise ReportError(f"{path}:{number}: corner {name} or cell {cell} is not compared")
        try:
            settings = (process, float(vdd), float(temp))
            numbers = [float(value) for value in values]
        except ValueError:
            raise ReportError(f"{path}:{number}: line not understood: {line!r}") from None
        if settings != (corner.process, corner.vdd, corner.temp):
            raise ReportError(f"{path}:{number}: {name} was run as {process}, {vdd} V, {temp} C, "
                              f"run {CORNERS_COMMAND} again")
        if not all(math.isfinite(value) and value > 0 for value in numbers):
            raise ReportError(f"{path}:{number}: a figure is not a positive number: {line!r}")
        if (name, cell) in figures:
            raise ReportError(f"{path}:{number}: {cell} at {name} given twice")
        figures[name, cell] = dict(zip(BENCH_FIGURES, numbers))
    missing = [f"{cell} at {corner.name}" for corner in corners for cell in cells if (corner.name, cell) not in figures]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return CornerRun(revision, workers, seconds, figures, path)


def write_corners(cells, revision, study=STUDY, **settings):
    figures, workers, seconds = run_corners(cells, **settings)
    text = format_corners(revision, workers, seconds, figures, cells, settings.get("corners", CORNERS))
    path = Path(study) / CORNERS_FILE
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    part.write_text(text)
    part.replace(path)
    return path, workers, seconds


# DOCUMENT
def number(value):
    return f"{value:.4g}"


def figure_table(figure, cells, extracted, hand, ranking, sources, revision):
    header = ("cell", f"extracted ({figure.unit})", f"hand model ({figure.unit})", "extracted / hand",
              "rank, extracted", "rank, hand model", "miss")
    missed = {miss.cell for miss in ranking.misses}
    rows = [(cell, number(extracted[cell]), number(hand[cell]), f"{extracted[cell] / hand[cell]:.3f}",
             ranking.extracted[cell], ranking.hand[cell], "miss" if cell in missed else "")
            for cell in cells]
    return f"{markdown(header, rows)}\n\n{origin(COMMAND, sources, revision)}"


# Slices within the tolerance of the worst are named with it. The worst edge
# balance is the one farthest from 1, either way.
def worst(values, name):
    if name == "rise_fall_ratio":
        values = {cell: max(value, 1 / value) for cell, value in values.items()}
    largest = max(values.values())
    return ", ".join(cell for cell, value in values.items() if tied(value, largest))


def corner_table(corner, cells, run, revision):
    figures = {cell: run.figures[corner.name, cell] for cell in cells}
    header = ("cell", "delay (ns)", "late-input delay (ns)", "rise / fall", "sleep (pA)", "input capacitance (fF)")
    rows = [(cell, *(number(figures[cell][name]) for name in BENCH_FIGURES)) for cell in cells]
    rows.append(("worst", *(worst({cell: figures[cell][name] for cell in cells}, name) for name in BENCH_FIGURES)))
    note = (f"Made by `{CORNERS_COMMAND}` at commit {run.revision} ({shown(run.source)}), "
            f"read by `{COMMAND}` at commit {revision}.")
    return f"{markdown(header, rows)}\n\n{note}"


def corner_title(corner):
    return f"{corner.process}, {corner.temp:g} C, {corner.vdd:g} V"


@dataclass(frozen=True)
class Comparison:
    text: str
    plots: dict  # file name: PNG bytes
    misses: tuple
    corners_found: bool


def collect(sources, cells):
    sizing = {cell: sizing_figures(cell, cells, sources.study) for cell in cells}
    tables = {cell: sleep_table(cell, sources.study) for cell in cells}
    typical = read_liberty(sources.typical)
    extracted = {name: {cell: sizing[cell][name] for cell in cells} for name in SIZING_KEYS}
    extracted["sleep_pa"] = {cell: tables[cell].rows[SLEEP_VECTOR].current for cell in cells}
    extracted["area_um2"] = {cell: lef_area(cell, sources.lef) for cell in cells}
    extracted["energy_fj"] = {cell: transition_energy(typical, cell) for cell in cells}
    paths = {
        "tpd_ns": [sizing_path(cell, sources.study) for cell in cells],
        "sleep_pa": [leakage.table_path(cell, SLEEP_CORNER, sources.study) for cell in cells],
        "area_um2": [lef_path(cell, sources.lef) for cell in cells],
        "energy_fj": [sources.typical],
    }
    paths["tpd_late_ns"] = paths["cin_ff"] = paths["tpd_ns"]
    balance = {cell: sizing[cell]["rise_fall_ratio"] for cell in cells}
    return extracted, balance, tables, paths


def sleep_plot(tables):
    keys = sorted(next(iter(tables.values())).rows)
    chart = Chart(figsize=(6.4, 3.4), dpi=100)
    axes = chart.add_subplot()
    for (cell, table), style in zip(tables.items(), itertools.cycle(STYLES)):
        axes.plot(range(len(keys)), [table.rows[key].current for key in keys], label=cell, **style)
    axes.set_yscale("log")
    axes.set_xticks(range(len(keys)), keys, rotation=90, fontsize=8)
    axes.set_xlabel("inputs ABCD")
    axes.set_ylabel("I(VPWR) (pA)")
    table = next(iter(tables.values()))
    axes.set_title(f"Leakage of every input vector at {table.corner}, {table.vdd:g} V, {table.temp:g} C", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    return png(chart)


def delay_plot(curves, liberty, corner):
    chart = Chart(figsize=(6.4, 3.4), dpi=100)
    axes = chart.add_subplot()
    for (cell, (loads, delays)), style in zip(curves.items(), itertools.cycle(STYLES)):
        axes.plot(loads, delays, label=cell, **style)
    axes.set_xlabel("load (fF)")
    axes.set_ylabel("worst delay (ns)")
    axes.set_title(f"Worst delay over arcs and edges at {SPEC_TRANSITION_NS:g} ns input transition, "
                   f"{corner}, {liberty.vdd:g} V, {liberty.temp:g} C", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    return png(chart)


def png(chart):
    chart.tight_layout()
    buffer = io.BytesIO()
    chart.savefig(buffer, format="png", metadata={"Software": None})
    return buffer.getvalue()


def listed(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def pair_sides(values, first, second):
    same, apart = [], []
    for figure in FIGURES:
        one, other = values[figure.name][first], values[figure.name][second]
        if tied(one, other):
            same.append(figure.noun)
        else:
            apart.append(f"{figure.noun} ({number(one)} against {number(other)} {figure.unit})")
    if not apart:
        return f"the same {listed(same)} within the tolerance"
    if not same:
        return f"a different {listed(apart)}"
    return f"the same {listed(same)} within the tolerance, but a different {listed(apart)}"


def pair_text(cells, extracted, hand, balance, pair=REVERSED_PAIR):
    first, second = pair
    if first not in cells or second not in cells:
        return None
    return (f"{second} has the devices of {first} with the NAND4 stack reversed, so input D is at the top of "
            f"{first}'s stack and at the bottom of {second}'s. The hand model gives {first} and {second} "
            f"{pair_sides(hand, first, second)}. The extraction gives them {pair_sides(extracted, first, second)}. "
            f"Their edge balance, D rise over fall, which the hand model does not give, is "
            f"{number(balance[first])} against {number(balance[second])}.")


def summary_table(cells, extracted, balance, thin, revision, paths):
    rows = []
    for figure in FIGURES:
        context = number(thin[figure.name]) if figure.name in thin else "not measured"
        rows.append((f"{figure.title} ({figure.unit})", *(number(extracted[figure.name][cell]) for cell in cells),
                     context))
    rows.append(("Edge balance at tt, D rise over fall", *(number(balance[cell]) for cell in cells),
                 number(thin["rise_fall_ratio"])))
    header = ("figure", *cells, f"{THIN_CELL}, thin-oxide context only")
    sources = sorted({*(path for group in paths.values() for path in group)}, key=shown)
    return f"{markdown(header, rows)}\n\n{origin(COMMAND, sources + [kit_netlist()], revision)}"


# Every file is read before the thin-oxide cell is simulated, so that a
# missing one fails at once.
def make_report(sources, cells, revision, simulate=None, corners_path=None):
    hand = read_hand_model(sources.hand, cells)
    extracted, balance, tables, paths = collect(sources, cells)
    rankings = {name: rank_figure(name, extracted[name], hand[name], cells) for name in FIGURE_NAMES}
    layouts = layout_paths(sources.slices, cells)
    slow = read_liberty(sources.slow)
    curves = {cell: delay_curve(slow, cell) for cell in cells}
    corners_path = Path(corners_path) if corners_path else Path(sources.study) / CORNERS_FILE
    run = read_corners(corners_path, cells) if corners_path.exists() else None
    thin = (simulate or thin_oxide_figures)()
    misses = tuple(miss for ranking in rankings.values() for miss in ranking.misses)

    lines = [
        "# Comparison of the four slices",
        "",
        f"Generated by {GENERATOR} (`{COMMAND}`) at commit {revision}. Change the generator or its sources, "
        "not this file.",
        "",
        "The four slices are 4-input ANDs built only from thick-oxide devices. They differ in topology, PMOS "
        "width and stack order, and each has the layout path that the first table gives.",
        "",
        "We compare them after Magic extraction, each figure beside the value of the hand model and their ratio. "
        "The extraction carries capacitance only, with no wire resistance (signoff's default parasitics, \"c\"), "
        "and signoff does not run the antenna rules. "
        "The slices are ranked by both, smallest first, and a slice is listed as a miss when the two rankings "
        "place it on opposite sides of another slice, as set out under Rankings. A miss is a finding about the "
        "hand model and never fails the run.",
        "",
        "## Slices",
        "",
        markdown(("cell", "topology", "layout path"), [(cell, TOPOLOGIES[cell], layouts[cell]) for cell in cells]),
        "",
        origin(COMMAND, [sources.slices], revision),
        "",
        "## Figures",
        "",
        "The delays are those of the sizing study at ss (3.0 V, 125 C) with a 0.5 ns ramp and a 10 fF load. The "
        "late-input delay is D rising last with A, B and C high. The sleep leakage is the VPWR current with every "
        "input low at ff (3.6 V, 0 C), the input capacitance is the largest pin of A to D at tt, and the area is "
        "the SIZE of the committed LEF. The energy per output transition is the D to X internal power of the "
        f"committed tt Liberty at {SPEC_TRANSITION_NS:g} ns and {SPEC_LOAD_FF:g} fF, rise and "
        "fall added to the load's C V^2 (which the library leaves out of rise_power) and halved.",
        "",
        f"The last column is {THIN_CELL}, simulated from the kit's own netlist in the bench of chox_and4a with the "
        f"same ramp and load, at {THIN_CORNER.process} {THIN_CORNER.vdd:g} V and {THIN_CORNER.temp:g} C. It is "
        "thin-oxide context only, at its own corner and supply, and is never ranked.",
        "",
        summary_table(cells, extracted, balance, thin, revision, paths),
        "",
        "## Rankings",
        "",
        f"Two figures tie when the larger is at most {TIE * 100:g} % above the smaller, and a tie matches either "
        "order. A slice is a miss on a figure when the extraction and the hand model put it on opposite sides of "
        "another slice, each by more than the tolerance. Tied slices share a rank.",
        "",
    ]
    pair = pair_text(cells, extracted, hand, balance)
    if pair:
        lines += [pair, ""]
    for figure in FIGURES:
        ranking = rankings[figure.name]
        lines += [f"### {figure.title}", "",
                  figure_table(figure, cells, extracted[figure.name], hand[figure.name], ranking,
                               [*paths[figure.name], sources.hand], revision), ""]
    lines += ["### Misses", ""]
    lines += [f"- {miss.text()}" for miss in misses] if misses else ["None."]
    lines += [
        "",
        "## Plots",
        "",
        f"![Sleep current of every input vector at ff]({SLEEP_PLOT})",
        "",
        "The leakage of all 16 input vectors of each slice at ff, from the leakage tables of the study. "
        + origin(COMMAND, paths["sleep_pa"], revision),
        "",
        f"![Worst delay against load at ss]({DELAY_PLOT})",
        "",
        "The worst delay over every arc and both edges at each load of the committed ss Liberty, at an input "
        f"transition of {SPEC_TRANSITION_NS:g} ns. " + origin(COMMAND, [sources.slow], revision),
        "",
        "## Corners",
        "",
        "Each slice's own bench is also run on its extracted netlist at three corners that carry no limits of the "
        "specification. At sf and fs (0 C, 3.6 V) the NMOS and PMOS are skewed apart, so the edge balance of a "
        "ratioed stage moves there first. ff at 125 C and 3.6 V gives the worst leakage of the kit's model "
        "library, because its other sections (ll, hl, lh and hh) keep typical devices and move only resistors "
        "and capacitors. The worst slice of each figure is the largest, and for the edge balance the farthest "
        "from 1. Slices within the tolerance of the rankings share the worst place.",
        "",
    ]
    if run is None:
        lines += [f"{shown(corners_path)} was not found, so no corner is tabled here. `{CORNERS_COMMAND}` writes it.",
                  ""]
    else:
        for corner in CORNERS:
            lines += [f"### {corner_title(corner)}", "", corner_table(corner, cells, run, revision), ""]

    plots = {SLEEP_PLOT: sleep_plot(tables), DELAY_PLOT: delay_plot(curves, slow, "ss")}
    return Comparison("\n".join(lines), plots, misses, run is not None)


def write_report(comparison, folder=None):
    folder = Path(folder) if folder else DOC
    folder.mkdir(parents=True, exist_ok=True)
    for name, data in comparison.plots.items():
        (folder / name).write_bytes(data)
    path = folder / DOCUMENT
    path.write_text(comparison.text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the slices after extraction against the hand model")
    parser.add_argument("--corners", action="store_true",
                        help=f"run every slice's bench at the extra corners and write build/study/{CORNERS_FILE}")
    parser.add_argument("--hand", type=Path, help=f"hand model figures (default build/study/{HAND_MODEL})")
    args = parser.parse_args(argv)

    # The commit is read once, before any file is written.
    try:
        revision = commit()
        cells = library()
        if args.corners:
            path, workers, seconds = write_corners(cells, revision)
            print(f"report: {len(CORNERS) * len(cells)} bench runs at {len(CORNERS)} corners took {seconds:.1f} s "
                  f"on {workers} cores, wrote {shown(path)}")
            return 0
        comparison = make_report(build_sources(args.hand), cells, revision)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1

    path = write_report(comparison)
    print(f"report: wrote {shown(path)}, {SLEEP_PLOT} and {DELAY_PLOT}")
    if not comparison.corners_found:
        print(f"report: no {CORNERS_FILE}, the corner section says so; {CORNERS_COMMAND} writes it")
    for miss in comparison.misses:
        print(f"report: miss: {miss.text()}")
    if not comparison.misses:
        print("report: no misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
