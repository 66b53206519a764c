import argparse
import pathlib
import re
import subprocess
import sys

from liberty.parser import parse_liberty

from choxstack import characterise, spice
from choxstack.cdl import CdlError, read_cdl
from choxstack.characterise import SPEC_LOAD_FF, SPEC_TRANSITION_NS, CharacteriseError
from choxstack.layout.template import TemplateError, load_template
from choxstack.specify import SpecifyError, committed_liberty, read_delays, typical_liberty
from choxstack.study import leakage, penfield, stack
from choxstack.study.leakage import LeakageError, read_table

STUDY = pathlib.Path(__file__).resolve().parents[1] / "build" / "study"
CONFIG_5V0 = pathlib.Path(__file__).resolve().parents[1] / "signoff" / "choxstack_5v0.toml"

ROOT = pathlib.Path(__file__).resolve().parents[1]
DELAY_CORNERS = ("tt", "ss")
STUDY_CORNERS = ("tt", "ff")
STACK_VECTORS = ("0000", "0001", "0111", "1110")
KIND_NAMES = {"nfet": "NMOS", "pfet": "PMOS"}
FACTOR_COLUMN = re.compile(r"(?P<kind>nfet|pfet)_(?P<output>\S+)_factor")
STACK_LIST = "stack rail output devices"
TABLE = re.compile(r"(<!-- table (?P<name>[a-z0-9_]+) -->\n).*?(<!-- end table -->)", re.S)
SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.M)


class DatasheetError(Exception):
    pass


def commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git describe failed ({error})") from None
    return result.stdout.strip()


def origin(sources, revision):
    names = ", ".join(str(pathlib.Path(source).relative_to(ROOT)) for source in sources)
    return f"Made by `make datasheet` from {names} at commit {revision}."


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "| " + " | ".join("---" for _ in header) + " |"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# TABLES FROM THE VIEWS
def sizes_table(cell, revision):
    path = ROOT / "cells" / f"{cell}.cdl"
    try:
        devices = read_cdl(path)[cell].devices
    except CdlError as error:
        raise DatasheetError(str(error)) from None
    rows = [(device.name, device.model.split("__")[-1], device.gate, f"{device.w:.2f}", f"{device.l:.2f}")
            for device in devices]
    table = markdown(("device", "model", "gate", "W (um)", "L (um)"), rows)
    return f"{table}\n\n{origin([path], revision)}"


def area_table(cell, revision):
    path = ROOT / "lef" / f"{cell}.lef"
    match = SIZE.search(path.read_text()) if path.is_file() else None
    if match is None:
        raise DatasheetError(f"{path}: no SIZE")
    width, height = (float(value) for value in match.groups())
    table = markdown(("width (um)", "height (um)", "area (um2)"),
                     [(f"{width:.3f}", f"{height:.3f}", f"{width * height:.2f}")])
    return f"{table}\n\n{origin([path], revision)}"


def _cell_group(library, path, cell):
    cells = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(cells) != 1:
        raise DatasheetError(f"{path}: no cell {cell}")
    return cells[0]


def _read_liberty(path):
    try:
        return parse_liberty(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing") from None
    except Exception as error:
        raise DatasheetError(f"{path}: unreadable Liberty ({error})") from None


def _liberty(corner, config):
    try:
        path = committed_liberty(corner, config)
    except SpecifyError as error:
        raise DatasheetError(str(error)) from None
    return path, _read_liberty(path)


def capacitance_table(cell, revision, config=None):
    if config is not None:
        return _capacitance_rows(cell, revision, *_liberty("tt", config))
    path = typical_liberty()
    return _capacitance_rows(cell, revision, path, _read_liberty(path))


def _capacitance_rows(cell, revision, path, library):
    group = _cell_group(library, path, cell)
    rows = []
    for pin in group.get_groups("pin"):
        if str(pin["direction"]) != "input":
            continue
        name = str(pin.args[0]).strip('"')
        ranges = [_capacitance_range(pin, edge, path, name) for edge in ("rise", "fall")]
        rows.append((name, f"{float(pin['rise_capacitance']):.2f}", f"{float(pin['fall_capacitance']):.2f}", *ranges))
    if not rows:
        raise DatasheetError(f"{path}: {cell} has no input pin")
    header = ("pin", "rise (fF)", "fall (fF)", "rise range (fF)", "fall range (fF)")
    if not any(row[3] or row[4] for row in rows):
        header, rows = header[:3], [row[:3] for row in rows]
    table = markdown(header, sorted(rows))
    return f"{table}\n\n{origin([path], revision)}"


def _capacitance_range(pin, edge, path, name):
    values = pin.get(f"{edge}_capacitance_range")
    if values is None:
        return ""
    try:
        least, largest = (float(value) for value in values)
    except (TypeError, ValueError):
        raise DatasheetError(f"{path}: {edge}_capacitance_range of {name} is not two numbers") from None
    return f"{least:.2f} to {largest:.2f}"


def delay_table(cell, revision, config=None):
    rows = []
    try:
        libraries = {corner: committed_liberty(corner, *([config] if config else [])) for corner in DELAY_CORNERS}
    except SpecifyError as error:
        raise DatasheetError(str(error)) from None
    for corner, path in libraries.items():
        try:
            delays = read_delays(path, cell)
            transitions = read_delays(path, cell, tables=("rise_transition", "fall_transition"))
        except SpecifyError as error:
            raise DatasheetError(str(error)) from None
        for arc in sorted(delays, key=lambda arc: (arc[1], arc[0])):
            rise, fall = delays[arc]
            rise_slew, fall_slew = transitions[arc]
            rows.append((corner, f"{arc[0]} to {arc[1]}", f"{rise:.3f}", f"{fall:.3f}",
                         f"{rise_slew:.3f}", f"{fall_slew:.3f}"))
    header = ("corner", "arc", "delay rise (ns)", "delay fall (ns)", "transition rise (ns)", "transition fall (ns)")
    note = (f"At an input transition of {SPEC_TRANSITION_NS:g} ns (20 % to 80 %) and a load of "
            f"{SPEC_LOAD_FF:g} fF. {origin(libraries.values(), revision)}")
    return f"{markdown(header, rows)}\n\n{note}"


def _pins(group, direction):
    return [str(pin.args[0]).strip('"') for pin in group.get_groups("pin") if str(pin["direction"]) == direction]


# The cell as the characteriser sees it, rebuilt from the Liberty's own pins
# and functions, so that the states it lists are checked against the rule that
# chose them.
def _logic_model(group, path, cell):
    inputs = _pins(group, "input")
    if not inputs:
        raise DatasheetError(f"{path}: {cell} has no input pin")
    functions, sides, logic = {}, {}, {}
    try:
        for pin in group.get_groups("pin"):
            if str(pin["direction"]) != "output":
                continue
            output = str(pin.args[0]).strip('"')
            if pin["function"] is None:
                raise DatasheetError(f"{path}: {cell} output {output} has no function")
            expression = str(pin["function"]).strip('"')
            support = [name for name in inputs if name in re.findall(r"\w+", expression)]
            source = f"{path}: {cell} {output}"
            functions[output], logic[output] = characterise.parse_function(expression, support, source)
            sides[output] = characterise.side_states(source, support, logic[output])
        return characterise.Cell(cell, (), tuple(inputs), tuple(functions), functions, sides, 0.0, logic)
    except CharacteriseError as error:
        raise DatasheetError(str(error)) from None


def _level_names(names, levels):
    high = [name for name, level in zip(names, levels) if level]
    low = [name for name, level in zip(names, levels) if not level]
    if not high:
        return "none"
    if not low:
        return "all"
    if len(low) < len(high):
        return "all but " + ", ".join(low)
    return ", ".join(high)


def liberty_leakage_table(cell, revision, config):
    path, library = _liberty("ff", config)
    group = _cell_group(library, path, cell)
    model = _logic_model(group, path, cell)
    inputs = model.inputs
    try:
        voltage = float(library["nom_voltage"])
    except (TypeError, ValueError):
        raise DatasheetError(f"{path}: no nom_voltage") from None

    powers = {}
    for leak in group.get_groups("leakage_power"):
        when = str(leak["when"]).strip('"')
        terms = when.split("&")
        levels = {term.lstrip("!"): 0 if term.startswith("!") else 1 for term in terms}
        if len(terms) != len(inputs) or sorted(levels) != sorted(inputs):
            raise DatasheetError(f"{path}: {cell} leakage state {when!r} does not set each input of "
                                 f"{' '.join(inputs)} once")
        state = tuple(levels[pin] for pin in inputs)
        if state in powers:
            raise DatasheetError(f"{path}: {cell} lists leakage state {when!r} twice")
        try:
            powers[state] = float(leak["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: {cell} leakage state {when!r} has no number") from None

    stated = characterise.leakage_states(model)
    if set(powers) != set(stated):
        strays = [state for state in powers if state not in stated]
        missing = [state for state in stated if state not in powers]
        detail = (f"{characterise.state_when(model, strays[0])} is not one of them" if strays else
                  f"{characterise.state_when(model, missing[0])} is missing")
        raise DatasheetError(f"{path}: {cell} has {len(powers)} leakage states, not the {len(stated)} "
                             f"that the characteriser lists, and {detail}")

    current = f"I ({voltage:g} V, pA)"
    if len(stated) == 2 ** len(inputs):
        rows = sorted(("".join(map(str, state)), f"{powers[state] / voltage:.4g}", f"{powers[state]:.4g}")
                      for state in stated)
        table = markdown(("".join(inputs), current, "P (pW)"), rows)
        return f"{table}\n\n{origin([path], revision)}"

    # Wide cells list a few states only, which read better by name than as bits.
    rows = []
    for state in stated:
        levels = dict(zip(inputs, state))
        outputs = [model.logic[output](levels) for output in model.outputs]
        rows.append((_level_names(inputs, state), _level_names(model.outputs, outputs),
                     f"{powers[state] / voltage:.4g}", f"{powers[state]:.4g}"))
    table = markdown(("inputs high", "outputs high", current, "P (pW)"), rows)
    return f"{table}\n\n{origin([path], revision)}"


def sizing_table(cell, revision):
    path = STUDY / f"sizing_{cell}.txt"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing") from None
    figures = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        figures[name] = value
    rows = []
    for supply, volts in (("3v3", "3.3"), ("5v0", "5.0")):
        names = [f"mobility.r_{supply}", f"stack.k2_n_{supply}", f"stack.k4_n_{supply}", f"stack.k2_p_{supply}"]
        missing = [name for name in names if name not in figures]
        if missing:
            raise DatasheetError(f"{path}: no {', '.join(missing)}")
        rows.append((volts, *(f"{float(figures[name]):.3f}" for name in names)))
    table = markdown(("VDD (V)", "r", "k_2 NMOS", "k_4 NMOS", "k_2 PMOS"), rows)
    return f"{table}\n\n{origin([path], revision)}"


# TABLES FROM THE STUDY
def leakage_table(cell, revision):
    sources = [leakage.table_path(cell, corner, STUDY) for corner in STUDY_CORNERS]
    tables = {}
    for corner, path in zip(STUDY_CORNERS, sources):
        try:
            tables[corner] = read_table(path)
        except LeakageError as error:
            raise DatasheetError(str(error)) from None
        if tables[corner].cell != cell:
            raise DatasheetError(f"{path}: table of {tables[corner].cell}, not {cell}")
    typical, fast = (tables[corner] for corner in STUDY_CORNERS)
    rows = []
    for key in sorted(typical.rows):
        if key not in fast.rows:
            raise DatasheetError(f"{fast.source}: no row {key}")
        low, high = typical.rows[key], fast.rows[key]
        mark = "sleep" if "sleep" in (low.mark, high.mark) else ""
        rows.append((key, f"{low.current:.4g}", f"{low.power:.4g}", f"{high.current:.4g}",
                     f"{high.power:.4g}", mark))
    header = ("ABCD", "I tt (pA)", "P tt (pW)", "I ff (pA)", "P ff (pW)", "")
    return f"{markdown(header, rows)}\n\n{origin(sources, revision)}"


def _columns(path, header):
    lines = path.read_text().splitlines() if path.is_file() else None
    if lines is None:
        raise DatasheetError(f"{path}: missing")
    for number, line in enumerate(lines):
        if line.split()[:1] == [header[0]]:
            names = line.split()
            if not set(header) <= set(names):
                raise DatasheetError(f"{path}:{number + 1}: columns {names} lack {header}")
            rows = []
            for row in lines[number + 1:]:
                fields = row.split()
                if len(fields) != len(names):
                    raise DatasheetError(f"{path}: line {row!r} has {len(fields)} fields, not {len(names)}")
                rows.append(dict(zip(names, fields)))
            return names, rows
    raise DatasheetError(f"{path}: no {header[0]} table")


def stack_label(column):
    match = FACTOR_COLUMN.fullmatch(column)
    return f"{match['output']} {KIND_NAMES[match['kind']]} stack"


def listed_stacks(path):
    lines = path.read_text().splitlines()
    if STACK_LIST not in lines:
        raise DatasheetError(f"{path}: no {STACK_LIST} list")
    names = []
    for line in lines[lines.index(STACK_LIST) + 1:]:
        if line.startswith("vector "):
            return names
        names.append(line.split()[0])
    raise DatasheetError(f"{path}: no vector table after the {STACK_LIST} list")


def stack_table(cell, revision):
    sources = [stack.stack_path(cell, corner, STUDY) for corner in STUDY_CORNERS]
    factors, stacks = {}, {}
    for corner, path in zip(STUDY_CORNERS, sources):
        names, rows = _columns(path, ("vector", "cell_factor"))
        stacks[corner] = [name for name in names if FACTOR_COLUMN.fullmatch(name)]
        if not stacks[corner]:
            raise DatasheetError(f"{path}: no column nfet_OUTPUT_factor or pfet_OUTPUT_factor")
        listed = listed_stacks(path)
        if [name.removesuffix("_factor") for name in stacks[corner]] != listed:
            columns = " ".join(name.removesuffix("_factor") for name in stacks[corner])
            raise DatasheetError(f"{path}: factor columns of {columns}, stacks {' '.join(listed)}")
        factors[corner] = {row["vector"]: row for row in rows}
    typical, fast = (stacks[corner] for corner in STUDY_CORNERS)
    if typical != fast:
        raise DatasheetError(f"{sources[0]} and {sources[1]} have different stacks")
    rows = []
    for key in STACK_VECTORS:
        row = [key]
        for corner, path in zip(STUDY_CORNERS, sources):
            if key not in factors[corner]:
                raise DatasheetError(f"{path}: no vector {key}")
            for name in ("cell_factor", *typical):
                text = factors[corner][key][name]
                try:
                    row.append(f"{float(text):.3g}")
                except ValueError:
                    raise DatasheetError(f"{path}: {name} {text!r} of {key} is not a number") from None
        rows.append(row)
    header = ("ABCD", *(f"{label} {corner}" for corner in STUDY_CORNERS
                        for label in ("cell", *map(stack_label, typical))))
    return f"{markdown(header, rows)}\n\n{origin(sources, revision)}"


# Only the cell of choxstack/study/penfield.py has an estimate.
def penfield_path(cell):
    return STUDY / f"penfield_{penfield.CORNER}.txt" if cell == penfield.CELL else None


def penfield_table(path, revision):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise DatasheetError(f"{path}: line {line!r} not understood")
        figures[name] = value
    try:
        rows = [(node, f"{float(figures[f'node.{node}.r_ohm']):.0f}", f"{float(figures[f'node.{node}.c_ff']):.3f}",
                 f"{float(figures[f'node.{node}.term_ps']):.1f}") for node in ("s1", "s2", "s3", "nand")]
        rows.append(("estimate", "", "", f"{float(figures['estimate_ps']):.1f}"))
        rows.append(("simulated", "", "", f"{float(figures['simulated_ps']):.1f}"))
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"{path}: figure {error} missing or not a number") from None
    header = ("node", "R_i (ohm)", "C_i (fF)", "R_i C_i (ps)")
    return f"{markdown(header, rows)}\n\n{origin([path], revision)}"


# DOCUMENT
def fill(text, tables, path):
    found = set()

    def replace(match):
        name = match.group("name")
        if name not in tables:
            raise DatasheetError(f"{path}: no generator for table {name}")
        found.add(name)
        return f"{match.group(1)}{tables[name]}\n{match.group(3)}"

    updated = TABLE.sub(replace, text)
    missing = set(tables) - found
    if missing:
        raise DatasheetError(f"{path}: no place for table {', '.join(sorted(missing))}")
    return updated


def tiles():
    try:
        return load_template().get("tile", {})
    except TemplateError as error:
        raise DatasheetError(str(error)) from None


def tables_of(cell, revision):
    tables = {
        "area": area_table(cell, revision),
        "capacitance": capacitance_table(cell, revision),
        "delay": delay_table(cell, revision),
        "capacitance_5v0": capacitance_table(cell, revision, CONFIG_5V0),
        "delay_5v0": delay_table(cell, revision, CONFIG_5V0),
        "leakage_5v0": liberty_leakage_table(cell, revision, CONFIG_5V0),
    }

    # A tile has no study of its own, so its 3.3 V leakage is the Liberty's too.
    if cell in tiles():
        tables["leakage"] = liberty_leakage_table(cell, revision, spice.CONFIG)
        return tables

    tables.update({
        "sizes": sizes_table(cell, revision),
        "leakage": leakage_table(cell, revision),
        "stack": stack_table(cell, revision),
        "sizing": sizing_table(cell, revision),
    })
    if penfield_path(cell) is not None:
        tables["penfield"] = penfield_table(penfield_path(cell), revision)
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the generated tables of the cells' datasheets")
    parser.add_argument("cells", nargs="+", metavar="cell")
    args = parser.parse_args(argv)

    # Every table names the commit read before the first file is written, so
    # that a later cell does not see the tree as changed by an earlier one.
    texts = {}
    try:
        revision = commit()
        for cell in args.cells:
            path = ROOT / "doc" / "datasheets" / f"{cell}.md"
            texts[path] = fill(path.read_text(), tables_of(cell, revision), path)
    except (DatasheetError, FileNotFoundError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        path.write_text(text)
        print(f"datasheet: wrote the tables of {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
