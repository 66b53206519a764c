import argparse
import dataclasses
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

from choxstack.layout.template import ROOT

DECK = ROOT / "rules" / "hv_extra.drc"
GDS_FOLDER = ROOT / "build" / "gds"
WORK = ROOT / "build" / "rules"
LOG_TAIL = 20  # lines of the KLayout log quoted in an error

# CATEGORIES OF THE DECK
RULES = (
    "nsd.5a",
    "nsd.5b",
    "psd.5a",
    "psd.5b",
    "nsd/psd.8",
    "nsd/psd.9",
    "licon.15",
    "hvntm.3",
    "difftap.22",
    "poly.14",
)

# REPORT DATABASE LAYOUT
ROOT_CHILDREN = {"description", "original-file", "generator", "top-cell", "tags", "categories", "cells", "items"}
CATEGORY_CHILDREN = {"name", "description", "categories"}
CELL_CHILDREN = {"name", "variant", "layout-name", "references"}
ITEM_CHILDREN = {"tags", "category", "cell", "visited", "multiplicity", "comment", "image", "values"}
ROOT_TEXT = ("description", "original-file", "generator")

# MARKER VALUES
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
POINT = rf"{NUMBER},{NUMBER}"
EDGE = rf"\({POINT};{POINT}\)"
CONTOUR = rf"{POINT}(?:;{POINT})*"
VALUE_FORMS = {
    "polygon": re.compile(rf"\({CONTOUR}(?:/{CONTOUR})*\)"),
    "box": re.compile(EDGE),
    "edge": re.compile(EDGE),
    "edge-pair": re.compile(rf"{EDGE}[/|]{EDGE}"),
}


class RulesError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Marker:
    rule: str
    kind: str
    box: tuple  # x1, y1, x2, y2 in um


@dataclasses.dataclass
class Report:
    cell: str
    counts: dict
    markers: list

    @property
    def total(self):
        return sum(self.counts.values())


# REPORT READER
def _fail(path, message):
    raise RulesError(f"{path}: {message}")


def _blank(text):
    return text is None or not text.strip()


def _children(path, element, allowed):
    if element.attrib:
        _fail(path, f"attributes on <{element.tag}> not understood")
    if not _blank(element.text):
        _fail(path, f"unparsed text in <{element.tag}>: {element.text.strip()!r}")
    found = {}
    for child in element:
        if child.tag not in allowed:
            _fail(path, f"element <{child.tag}> in <{element.tag}> not understood")
        if not _blank(child.tail):
            _fail(path, f"unparsed text after <{child.tag}>: {child.tail.strip()!r}")
        found.setdefault(child.tag, []).append(child)
    return found


def _single(path, found, tag, parent):
    elements = found.get(tag, [])
    if len(elements) != 1:
        _fail(path, f"<{parent}> holds {len(elements)} <{tag}> elements, expected one")
    return elements[0]


def _leaf(path, element):
    if element.attrib or len(element):
        _fail(path, f"<{element.tag}> holds elements or attributes that are not understood")
    return (element.text or "").strip()


def _empty(path, element):
    _children(path, element, set())


def _marker(path, rule, text):
    kind, colon, shape = text.partition(":")
    form = VALUE_FORMS.get(kind.strip())
    if not colon or form is None or not form.fullmatch(shape.strip()):
        _fail(path, f"marker value not understood: {text!r}")
    numbers = [float(number) for number in re.findall(NUMBER, shape)]
    xs, ys = numbers[0::2], numbers[1::2]
    return Marker(rule, kind.strip(), (min(xs), min(ys), max(xs), max(ys)))


def read_report(path, cell):
    path = pathlib.Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        _fail(path, "no report")
    except OSError as error:
        _fail(path, f"report not readable: {error.strerror}")
    except ElementTree.ParseError as error:
        _fail(path, f"unparsed report: {error}")
    if root.tag != "report-database":
        _fail(path, f"root element <{root.tag}> is not a report database")

    found = _children(path, root, ROOT_CHILDREN)
    for tag in ROOT_TEXT:
        for element in found.get(tag, []):
            _leaf(path, element)
    top = _leaf(path, _single(path, found, "top-cell", root.tag))
    if top != cell:
        _fail(path, f"report is for cell {top!r}, not {cell!r}")
    _empty(path, _single(path, found, "tags", root.tag))

    # CATEGORIES
    categories = []
    for category in _children(path, _single(path, found, "categories", root.tag), {"category"}).get("category", []):
        parts = _children(path, category, CATEGORY_CHILDREN)
        name = _leaf(path, _single(path, parts, "name", "category"))
        for description in parts.get("description", []):
            _leaf(path, description)
        for nested in parts.get("categories", []):
            _empty(path, nested)
        if name not in RULES:
            _fail(path, f"unknown category {name!r}")
        if name in categories:
            _fail(path, f"category {name!r} appears twice")
        categories.append(name)
    missing = [rule for rule in RULES if rule not in categories]
    if missing:
        _fail(path, f"no category for {', '.join(missing)}; the deck did not run these rules")

    # CELLS
    for entry in _children(path, _single(path, found, "cells", root.tag), {"cell"}).get("cell", []):
        parts = _children(path, entry, CELL_CHILDREN)
        name = _leaf(path, _single(path, parts, "name", "cell"))
        if name != cell:
            _fail(path, f"cell {name!r} in a report for {cell!r}")
        for tag in ("variant", "layout-name"):
            for element in parts.get(tag, []):
                _leaf(path, element)
        for references in parts.get("references", []):
            _empty(path, references)

    # ITEMS
    counts = dict.fromkeys(RULES, 0)
    markers = []
    for item in _children(path, _single(path, found, "items", root.tag), {"item"}).get("item", []):
        parts = _children(path, item, ITEM_CHILDREN)
        rule = _leaf(path, _single(path, parts, "category", "item"))
        if len(rule) > 1 and rule[0] == rule[-1] == "'":
            rule = rule[1:-1]
        if rule not in categories:
            _fail(path, f"item of unknown category {rule!r}")
        where = _leaf(path, _single(path, parts, "cell", "item"))
        if where != cell:
            _fail(path, f"item in cell {where!r} of a report for {cell!r}")
        multiplicity = _leaf(path, _single(path, parts, "multiplicity", "item"))
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            _fail(path, f"multiplicity {multiplicity!r} not understood")
        visited = _leaf(path, _single(path, parts, "visited", "item"))
        if visited not in ("true", "false"):
            _fail(path, f"visited flag {visited!r} not understood")
        for tag in ("comment", "image"):
            for element in parts.get(tag, []):
                _leaf(path, element)
        for tags in parts.get("tags", []):
            _empty(path, tags)
        values = _children(path, _single(path, parts, "values", "item"), {"value"}).get("value", [])
        if not values:
            _fail(path, f"item of {rule} without a marker")
        markers.extend(_marker(path, rule, _leaf(path, value)) for value in values)
        counts[rule] += int(multiplicity)
    return Report(cell, counts, markers)


# DECK RUN
def check(gds, work=WORK):
    gds = pathlib.Path(gds)
    cell = gds.stem
    if not gds.is_file():
        _fail(gds, "no such GDS")
    if not DECK.is_file():
        _fail(gds, f"rule deck {DECK} is missing")
    klayout = shutil.which("klayout")
    if klayout is None:
        _fail(gds, "klayout is not on PATH")

    folder = pathlib.Path(work).resolve() / cell
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{cell}.lyrdb"
    log_path = folder / "klayout.log"
    report.unlink(missing_ok=True)

    command = [
        klayout, "-b", "-r", str(DECK),
        "-rd", f"input={gds.resolve()}",
        "-rd", f"topcell={cell}",
        "-rd", f"report={report}",
    ]
    with log_path.open("w") as log:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-LOG_TAIL:]
        _fail(gds, f"klayout exited with {result.returncode}, log {log_path}:\n" + "\n".join(tail))
    if not report.is_file():
        _fail(gds, f"klayout wrote no report {report}")
    try:
        return read_report(report, cell)
    except RulesError as error:
        raise RulesError(f"{gds}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the thick-oxide and implant rule deck on finished slices")
    parser.add_argument("gds", nargs="*", help="GDS files (default every build/gds/*.gds)")
    parser.add_argument("--work", help="folder of the per-cell runs (default build/rules)")
    args = parser.parse_args(argv)

    files = [pathlib.Path(name) for name in args.gds] or sorted(GDS_FOLDER.glob("*.gds"))
    if not files:
        print(f"rules: no GDS given and none in {GDS_FOLDER}", file=sys.stderr)
        return 2
    cells = [gds.stem for gds in files]
    twins = sorted({cell for cell in cells if cells.count(cell) > 1})
    if twins:
        print(f"rules: more than one GDS for cell {', '.join(twins)}", file=sys.stderr)
        return 2

    work = pathlib.Path(args.work) if args.work else WORK
    total = 0
    unchecked = []
    for gds in files:
        try:
            report = check(gds, work)
        except RulesError as error:
            print(f"rules: {error}", file=sys.stderr)
            unchecked.append(gds)
            continue
        for rule in RULES:
            print(f"{report.cell:<16} {rule:<12} {report.counts[rule]}")
        total += report.total

    if unchecked:
        print(f"total unknown, {len(unchecked)} of {len(files)} GDS not checked")
        return 2
    print(f"total {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
