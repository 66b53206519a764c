import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from choxstack import spice
from choxstack.study import penfield
from choxstack.study.mobility import LOAD_FF, RAMP_NS
from choxstack.study.penfield import GROUND, OUTPUT, SUPPLY, PenfieldError, Stage

ROOT = spice.ROOT
CORNER = "ss"
EXTRACTED = ROOT / "build" / "extracted"
SCHEMATICS = ROOT / "cells"
STUDY = ROOT / "build" / "study"
RUNS = ROOT / "build" / "runs"

LATE_INPUT = "D"
STACK_ORDERS = {  # gates from VGND up
    "chox_and4a": ("A", "B", "C", "D"),
    "chox_and4d": ("D", "C", "B", "A"),
}
TOP = "nand"

# TRANSIENT
START_NS = 1.0
STOP_NS = 4.0

# Printed figures carry six significant digits, and ranks are taken on the
# printed values so that the file agrees with itself.
DIGITS = 6


class LateInputError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    gates: tuple  # from VGND up
    identified: penfield.Identified


@dataclass(frozen=True)
class Probe:
    tag: str
    size: penfield.Size
    cell: str = None  # None for a reference at Vsb = 0
    device: str = None
    node: str = None  # stack node at its source, None on VGND


@dataclass(frozen=True)
class Simulated:
    late: float  # s, D to X
    fall: float  # s, D to the NAND4 output
    voltages: dict  # stack node: V, before the edge
    sources: dict  # device: (Vsb, points)
    reference: tuple  # points at Vsb = 0


@dataclass(frozen=True)
class StackDevice:
    name: str
    vsb: float  # V
    req: float  # ohm


@dataclass(frozen=True)
class Result:
    cell: str
    late: float  # s
    fall: float  # s
    voltages: dict  # stack node: V
    devices: tuple  # StackDevice, from VGND up
    req_vsb0: float  # ohm
    req_penfield: float  # ohm, penfield's own device deck
    terms: tuple  # penfield.Term of the charged nodes
    parts: dict  # node: {kind: F}


# CELLS

def netlist_path(extracted, cell):
    return Path(extracted) / f"{cell}.spice"


def schematic_path(schematics, cell):
    return Path(schematics) / f"{cell}.cdl"


def load_cells(extracted=EXTRACTED, schematics=SCHEMATICS, orders=STACK_ORDERS):
    for cell in orders:
        for path in (netlist_path(extracted, cell), schematic_path(schematics, cell)):
            if not path.is_file():
                raise LateInputError(f"{path}: file not found")
    cells = []
    for cell, gates in orders.items():
        netlist = penfield.read_netlist(netlist_path(extracted, cell), cell)
        schematic = penfield.read_schematic(schematic_path(schematics, cell), cell)
        identified = penfield.identify(netlist, schematic, gates)
        if identified.nodes[-1] != TOP:
            raise LateInputError(f"{netlist.path}: the stack ends on {identified.nodes[-1]}, not {TOP}")
        cells.append(Cell(cell, gates, identified))
    return cells


def lower_node(cell, index):
    return GROUND if index == 0 else cell.identified.nodes[index - 1]


def instance(cell):
    return f"x{cell.name}".lower()


def node_path(cell, node):
    return f"{instance(cell)}.{cell.identified.nets[node]}".lower()


def output_node(cell):
    return f"x_{cell.name}".lower()


# PROBES

def probes(cells):
    references = {}
    found = []
    for cell in cells:
        size = penfield.stack_size(cell.identified)
        references.setdefault(size, Probe(f"ref_{len(references)}", size))
        for index, link in enumerate(cell.identified.links):
            node = lower_node(cell, index)
            found.append(Probe(f"req_{cell.name}_{link.name}".lower(), size, cell.name, link.name,
                               None if node == GROUND else node))
    return list(references.values()) + found


def reference_for(size, all_probes):
    for probe in all_probes:
        if probe.cell is None and probe.size == size:
            return probe
    raise LateInputError(f"no reference probe for {size}")


# Source at Vsb, gate at Vsb + VDD and each drain at Vsb plus one of the
# points from VDD down to VDD/2, with the body on VGND. The source starts at
# 0 V and is moved to its stack node's voltage after the first operating point.
def probe_lines(probe, vdd):
    tag = probe.tag
    lines = [
        f"V{tag}_src {tag}_src 0 0",
        f"V{tag}_gate {tag}_gate {tag}_src {vdd:g}",
    ]
    for step, drain in enumerate(penfield.req_points(vdd)):
        lines += [
            f"V{tag}_{step} {tag}_d{step} {tag}_src {drain:.6g}",
            f"X{tag}_{step} {tag}_d{step} {tag}_gate {tag}_src 0 {probe.size.model}"
            f" w={probe.size.w:g} l={probe.size.l:g}",
        ]
    return lines


# CELL DECK

def _seconds(ns):
    return f"{ns:g}n"


def input_ramp(vdd):
    return f"PWL(0 0 {_seconds(START_NS)} 0 {_seconds(START_NS + RAMP_NS)} {vdd:g})"


def cell_levels(cell):
    levels = {gate: "pwr" for gate in cell.gates if gate != LATE_INPUT}
    levels.update({LATE_INPUT: "d", OUTPUT: output_node(cell), SUPPLY: "pwr", GROUND: "0"})
    ports = cell.identified.netlist.ports
    if sorted(levels) != sorted(ports):
        raise LateInputError(f"{cell.identified.netlist.path}: ports {' '.join(ports)} are not {' '.join(sorted(levels))}")
    return [levels[port] for port in ports]


def cell_deck(corner, cells):
    vdd = corner.vdd
    half = vdd / 2
    all_probes = probes(cells)
    lines = [
        spice.deck_header(f"{' and '.join(cell.name for cell in cells)} with {LATE_INPUT} rising last at {corner.name}",
                          corner),
        *[f'.include "{cell.identified.netlist.path.resolve()}"' for cell in cells],
        "",
        "* SUPPLY AND LATE INPUT",
        f"Vpwr pwr 0 {vdd:g}",
        f"Vd d 0 {input_ramp(vdd)}",
        "",
        "* CELLS",
    ]
    for cell in cells:
        lines += [
            f"X{cell.name} {' '.join(cell_levels(cell))} {cell.name}",
            f"Cload_{cell.name} {output_node(cell)} 0 {LOAD_FF:g}f",
        ]
    lines += ["", "* EQUIVALENT RESISTANCE PROBES"]
    for probe in all_probes:
        lines += probe_lines(probe, vdd)

    voltages = {}
    for cell in cells:
        for node in cell.identified.nodes:
            voltages[f"op_{cell.name}_{node}".lower()] = f"v({node_path(cell, node)})"
    moves = {
        probe.tag: node_path(cell, probe.node)
        for cell in cells for probe in all_probes if probe.cell == cell.name and probe.node is not None
    }
    currents = {}
    for probe in all_probes:
        currents[f"{probe.tag}_vs"] = f"v({probe.tag}_src)"
        for step in range(penfield.REQ_STEPS + 1):
            currents[f"{probe.tag}_i_{step}"] = f"-i(v{probe.tag}_{step})"
    measures = {}
    for cell in cells:
        measures[f"late_{cell.name}"] = (
            f"meas tran late_{cell.name} trig v(d) val={half:g} rise=1"
            f" targ v({output_node(cell)}) val={half:g} rise=1")
        measures[f"fall_{cell.name}"] = (
            f"meas tran fall_{cell.name} trig v(d) val={half:g} rise=1"
            f" targ v({node_path(cell, TOP)}) val={half:g} fall=1")

    lines += [
        "",
        ".control",
        "* STACK NODES BEFORE THE EDGE",
        "op",
        *[f"let {tag}_vsb = v({node})" for tag, node in moves.items()],
        *[f"alter v{tag}_src dc = {tag}_vsb" for tag in moves],
        "",
        "* PROBES AT THEIR SOURCE VOLTAGES",
        "* echo reads only the current plot, so the stack nodes are read again from",
        "* the second operating point, which the moved probes do not touch.",
        "op",
        *[f"let {name} = {vector}" for name, vector in [*voltages.items(), *currents.items()]],
        spice.echo_figures({name: name for name in [*voltages, *currents]}),
        "",
        "* LATE INPUT",
        spice.transient(STOP_NS),
        *measures.values(),
        spice.echo_figures({name: name for name in measures}),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def figure_names(cells):
    names = []
    for cell in cells:
        names += [f"late_{cell.name}", f"fall_{cell.name}"]
        names += [f"op_{cell.name}_{node}".lower() for node in cell.identified.nodes]
    for probe in probes(cells):
        names.append(f"{probe.tag}_vs")
        names += [f"{probe.tag}_i_{step}" for step in range(penfield.REQ_STEPS + 1)]
    return names


def probe_points(figures, probe, vdd):
    return tuple((drain, figures[f"{probe.tag}_i_{step}"]) for step, drain in enumerate(penfield.req_points(vdd)))


def read_simulation(figures, cells, vdd):
    all_probes = probes(cells)
    found = {}
    for cell in cells:
        voltages = {node: figures[f"op_{cell.name}_{node}".lower()] for node in cell.identified.nodes}
        late = figures[f"late_{cell.name}"]
        fall = figures[f"fall_{cell.name}"]
        for name, value in (("X", late), ("the NAND4 output", fall)):
            if value <= 0:
                raise LateInputError(f"{figures.source}: {cell.name} {name} switched {-value:g} s before {LATE_INPUT} rose")

        # A probe whose source did not move would give the Vsb = 0 figure
        # under another name, so its source voltage is checked.
        sources = {}
        for probe in all_probes:
            if probe.cell != cell.name:
                continue
            vsb = 0.0 if probe.node is None else voltages[probe.node]
            if abs(figures[f"{probe.tag}_vs"] - vsb) > 1e-4:
                raise LateInputError(f"{figures.source}: probe of {cell.name} {probe.device} has its source at"
                                     f" {figures[f'{probe.tag}_vs']:g} V, not at {vsb:g} V")
            sources[probe.device] = (vsb, probe_points(figures, probe, vdd))
        reference = reference_for(penfield.stack_size(cell.identified), all_probes)
        found[cell.name] = Simulated(late, fall, voltages, sources, probe_points(figures, reference, vdd))
    return found


def simulate(corner, cells, run_dir):
    figures = spice.run(run_dir, cell_deck(corner, cells), figure_names(cells))
    return read_simulation(figures, cells, corner.vdd)


# NODE CAPACITANCE

# penfield's device deck depends only on the device sizes and the inverter
# on the NAND4 output, so cells whose decks are equal share one run.
def measure_devices(corner, cells, run_dir):
    decks = {}
    for cell in cells:
        decks.setdefault(penfield.device_deck(corner, cell.identified), []).append(cell)
    found = {}
    for deck, sharing in decks.items():
        figures = spice.run(Path(run_dir) / f"devices_{sharing[0].name}", deck)
        results = penfield.device_results(figures, sharing[0].identified, corner.vdd)
        found.update({cell.name: results for cell in sharing})
    return found


def capacitance_parts(identified, figures, node):
    parts = penfield.node_parts(identified, figures, node)
    summed = {"wire": parts["wire"]}
    summed.update({kind: sum(parts[kind].values()) for kind in ("junction", "overlap", "gate")})
    return summed


# ESTIMATE

# Nodes below the switching device start discharged and add nothing. Those
# from its drain up start charged and discharge through the whole path
# ("Body Effect" in "Circuit Characterization and Performance Estimation").
def charged_terms(gates, stages):
    if len(gates) != len(stages):
        raise LateInputError(f"{len(gates)} stack gates for {len(stages)} stages")
    return tuple(penfield.penfield_rubenstein(stages)[gates.index(LATE_INPUT):])


def cell_result(cell, figures, simulated):
    identified = cell.identified
    devices = []
    stages = []
    parts = {}
    for link, node in zip(identified.links, identified.nodes):
        vsb, points = simulated.sources[link.name]
        req = penfield.equivalent_resistance(points)
        devices.append(StackDevice(link.name, vsb, req))
        parts[node] = capacitance_parts(identified, figures, node)
        stages.append(Stage(node, req, sum(parts[node].values())))
    terms = charged_terms(cell.gates, stages)
    return Result(
        cell=cell.name,
        late=simulated.late,
        fall=simulated.fall,
        voltages=simulated.voltages,
        devices=tuple(devices),
        req_vsb0=penfield.equivalent_resistance(simulated.reference),
        req_penfield=figures.r_eq,
        terms=terms,
        parts={term.node: parts[term.node] for term in terms},
    )


# RANKING

def printed(value):
    return float(f"{value:.{DIGITS}g}")


# Slower first, and equal values share a rank.
def ranks(values):
    return {name: 1 + sum(other > value for other in values.values()) for name, value in values.items()}


# REPORT

# Wire resistance is left out. The extracted netlists that both the estimate
# and the simulation run on carry wiring capacitance only, so adding it would
# compare the estimate with a circuit that has none.
def report_text(corner, results):
    lines = [
        ("corner.vdd_v", corner.vdd),
        ("corner.temp_c", corner.temp),
        ("load_ff", LOAD_FF),
        ("ramp_ns", RAMP_NS),
        ("wire_resistance_included", 0),
    ]
    estimates = {result.cell: sum(term.delay for term in result.terms) for result in results}
    late_ranks = ranks({result.cell: printed(result.late * 1e12) for result in results})
    fall_ranks = ranks({result.cell: printed(result.fall * 1e12) for result in results})
    estimate_ranks = ranks({cell: printed(value * 1e12) for cell, value in estimates.items()})

    for result in results:
        cell = result.cell
        lines += [(f"{cell}.late_ps", result.late * 1e12), (f"{cell}.fall_ps", result.fall * 1e12)]
        lines += [(f"{cell}.op.{node}_v", value) for node, value in result.voltages.items()]
        lines += [(f"{cell}.req_vsb0_ohm", result.req_vsb0), (f"{cell}.req_penfield_ohm", result.req_penfield)]
        for device in result.devices:
            lines += [
                (f"{cell}.{device.name}.vsb_v", device.vsb),
                (f"{cell}.{device.name}.req_ohm", device.req),
                (f"{cell}.{device.name}.req_over_vsb0", device.req / result.req_vsb0),
            ]
        for term in result.terms:
            node = term.node
            lines.append((f"{cell}.node.{node}.r_ohm", term.resistance))
            lines += [(f"{cell}.node.{node}.c_{kind}_ff", value * 1e15) for kind, value in result.parts[node].items()]
            lines += [(f"{cell}.node.{node}.c_ff", term.capacitance * 1e15), (f"{cell}.node.{node}.term_ps", term.delay * 1e12)]
        lines += [
            (f"{cell}.estimate_ps", estimates[cell] * 1e12),
            (f"{cell}.estimate_over_simulated", estimates[cell] / result.fall),
            (f"{cell}.rank.late_simulated", late_ranks[cell]),
            (f"{cell}.rank.fall_simulated", fall_ranks[cell]),
            (f"{cell}.rank.estimate", estimate_ranks[cell]),
        ]
    lines.append(("ranking.estimate_matches_fall", int(estimate_ranks == fall_ranks)))
    return "".join(f"{name} = {value:.{DIGITS}g}\n" for name, value in lines)


# STUDY

def run_study(corner, extracted=EXTRACTED, schematics=SCHEMATICS, runs=RUNS):
    cells = load_cells(extracted, schematics)
    run_dir = Path(runs) / f"late_input_{corner.name}"
    with ThreadPoolExecutor(max_workers=2) as pool:
        simulated = pool.submit(simulate, corner, cells, run_dir / "cells")
        devices = pool.submit(measure_devices, corner, cells, run_dir)
        simulated, devices = simulated.result(), devices.result()
    results = [cell_result(cell, devices[cell.name], simulated[cell.name]) for cell in cells]
    return report_text(corner, results)


def write_report(text, corner_name=CORNER, study=STUDY):
    target = Path(study) / f"late_input_{corner_name}.txt"
    target.parent.mkdir(parents=True, exist_ok=True)
    part = target.with_suffix(".part")
    part.write_text(text)
    part.replace(target)
    return target


def main():
    started = time.monotonic()
    corner = spice.find_corner("3v3", CORNER)
    text = run_study(corner)
    target = write_report(text, corner.name)
    print(text, end="", flush=True)
    print(f"late_input: wrote {target} in {time.monotonic() - started:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, PenfieldError, LateInputError) as error:
        sys.exit(f"late_input: {error}")
