import argparse
import pathlib
import re
import subprocess
import sys

from liberty.parser import parse_liberty

from choxstack.cdl import CdlError, read_cdl
from choxstack.characterise import SPEC_LOAD_FF, SPEC_TRANSITION_NS
from choxstack.specify import SpecifyError, committed_liberty, read_delays, typical_liberty
from choxstack.study.leakage import LeakageError, read_table

STUDY = pathlib.Path(__file__).resolve().parents[1] / "build" / "study"

ROOT = pathlib.Path(__file__).resolve().parents[1]
DELAY_CORNERS = ("tt", "ss")
TABLE = re.compile(r"(<!-- table (?P<name>[a-z_]+) -->\n).*?(<!-- end table -->)", re.S)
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


def capacitance_table(cell, revision):
    path = typical_liberty()
    try:
        library = parse_liberty(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing") from None
    cells = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(cells) != 1:
        raise DatasheetError(f"{path}: no cell {cell}")
    rows = []
    for pin in cells[0].get_groups("pin"):
        if str(pin["direction"]) != "input":
            continue
        rows.append((str(pin.args[0]).strip('"'), f"{float(pin['rise_capacitance']):.2f}",
                     f"{float(pin['fall_capacitance']):.2f}"))
    if not rows:
        raise DatasheetError(f"{path}: {cell} has no input pin")
    table = markdown(("pin", "rise (fF)", "fall (fF)"), sorted(rows))
    return f"{table}\n\n{origin([path], revision)}"


def delay_table(cell, revision):
    rows = []
    try:
        libraries = {corner: committed_liberty(corner) for corner in DELAY_CORNERS}
    except SpecifyError as error:
        raise DatasheetError(str(error)) from None
    for corner, path in libraries.items():
        try:
            delays = read_delays(path, cell)
            transitions = read_delays(path, cell, tables=("rise_transition", "fall_transition"))
        except SpecifyError as error:
            raise DatasheetError(str(error)) from None
        for arc in sorted(delays):
            rise, fall = delays[arc]
            rise_slew, fall_slew = transitions[arc]
            rows.append((corner, f"{arc[0]} to {arc[1]}", f"{rise:.3f}", f"{fall:.3f}",
                         f"{rise_slew:.3f}", f"{fall_slew:.3f}"))
    header = ("corner", "arc", "delay rise (ns)", "delay fall (ns)", "transition rise (ns)", "transition fall (ns)")
    note = (f"At an input transition of {SPEC_TRANSITION_NS:g} ns (20 % to 80 %) and a load of "
            f"{SPEC_LOAD_FF:g} fF. {origin(libraries.values(), revision)}")
    return f"{markdown(header, rows)}\n\n{note}"


# TABLES FROM THE STUDY
def leakage_table(revision):
    tables = {}
    for corner in ("tt", "ff"):
        try:
            tables[corner] = read_table(STUDY / f"leakage_{corner}.txt")
        except LeakageError as error:
            raise DatasheetError(str(error)) from None
    rows = []
    for key in sorted(tables["tt"].rows):
        typical, fast = tables["tt"].rows[key], tables["ff"].rows.get(key)
        if fast is None:
            raise DatasheetError(f"{STUDY / 'leakage_ff.txt'}: no row {key}")
        mark = "sleep" if "sleep" in (typical.mark, fast.mark) else ""
        rows.append((key, f"{typical.current:.4g}", f"{typical.power:.4g}", f"{fast.current:.4g}",
                     f"{fast.power:.4g}", mark))
    header = ("ABCD", "I tt (pA)", "P tt (pW)", "I ff (pA)", "P ff (pW)", "")
    sources = [STUDY / f"leakage_{corner}.txt" for corner in ("tt", "ff")]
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
            return rows
    raise DatasheetError(f"{path}: no {header[0]} table")


def stack_table(revision):
    factors = {}
    sources = []
    for corner in ("tt", "ff"):
        path = STUDY / f"stack_{corner}.txt"
        sources.append(path)
        factors[corner] = {row["vector"]: row for row in
                           _columns(path, ("vector", "cell_factor", "stack_factor"))}
    rows = []
    for key in ("0000", "0001", "0111", "1110"):
        for corner in ("tt", "ff"):
            if key not in factors[corner]:
                raise DatasheetError(f"{STUDY / f'stack_{corner}.txt'}: no vector {key}")
        rows.append((key, *(f"{float(factors[corner][key][name]):.3g}" for corner in ("tt", "ff")
                            for name in ("cell_factor", "stack_factor"))))
    header = ("ABCD", "cell tt", "NAND4 stack tt", "cell ff", "NAND4 stack ff")
    return f"{markdown(header, rows)}\n\n{origin(sources, revision)}"


def penfield_table(revision):
    path = STUDY / "penfield_tt.txt"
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


def tables_of(cell, revision):
    return {
        "sizes": sizes_table(cell, revision),
        "area": area_table(cell, revision),
        "capacitance": capacitance_table(cell, revision),
        "delay": delay_table(cell, revision),
        "leakage": leakage_table(revision),
        "stack": stack_table(revision),
        "penfield": penfield_table(revision),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the generated tables of a cell's datasheet")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    path = ROOT / "doc" / "datasheets" / f"{args.cell}.md"
    try:
        text = path.read_text()
        text = fill(text, tables_of(args.cell, commit()), path)
    except (DatasheetError, FileNotFoundError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    path.write_text(text)
    print(f"datasheet: wrote the tables of {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
