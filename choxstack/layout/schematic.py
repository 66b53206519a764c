import pathlib
import re

from choxstack.cdl import CdlError, read_cdl
from choxstack.layout.template import ROOT, SLICE_TOML, TemplateError, generator_of

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


class SchematicError(Exception):
    pass


# DRIVER STAGES
def driver_of(template, cell):
    for name, settings in template.get("driver", {}).items():
        if isinstance(settings, dict) and cell in settings.get("stages", []):
            return name
    return None


def subcircuit_text(path, cell):
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SchematicError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SchematicError(f"{path}: unreadable ({error})") from None

    start = next((index for index, line in enumerate(lines)
                  if (match := SUBCKT.match(line)) and match[1] == cell), None)
    if start is None:
        raise SchematicError(f"{path}: no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines)) if ENDS.match(lines[index])), None)
    if end is None:
        raise SchematicError(f"{path}: subcircuit {cell} has no .ENDS")
    return "\n".join(lines[start:end + 1]) + "\n"


# A stage is a subcircuit of its driver's CDL, which also holds the driver's
# instance lines that read_cdl refuses. Its own subcircuit is copied out so
# that lcnetlist and the fallback read it as they read a slice.
def schematic_path(cell, template, build, root=ROOT):
    driver = driver_of(template, cell)
    if driver is None:
        return pathlib.Path(root) / "cells" / f"{cell}.cdl"
    source = pathlib.Path(root) / "cells" / f"{driver}.cdl"
    text = subcircuit_text(source, cell)
    target = pathlib.Path(build) / "stages" / f"{cell}.cdl"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {cell}, copied from {source.name}\n{text}")
    return target


def read_subcircuit(cell, template, build, root=ROOT):
    path = schematic_path(cell, template, build, root)
    try:
        return read_cdl(path)[cell]
    except CdlError as error:
        raise SchematicError(str(error)) from None


def instances(path, cell):
    """The X lines of one subcircuit: instance name, nodes and the subcircuit it names."""
    text = subcircuit_text(path, cell)
    statements = []
    for line in text.splitlines()[1:-1]:
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    found = []
    for line in statements:
        words = line.split()
        if words[0][0] not in "Xx" or any("=" in word for word in words) or len(words) < 3:
            raise SchematicError(f"{path}: {cell} holds '{line}', not an instance of a subcircuit")
        found.append((words[0], tuple(words[1:-1]), words[-1]))
    if not found:
        raise SchematicError(f"{path}: {cell} instantiates nothing")
    return found


# GATE LENGTH
# lclayout draws every gate at its technology file's one length, so a cell
# with a device at any other L would come out with the wrong L (review row U1).
def check_gate_lengths(template, cell, subcircuit, tech, path=SLICE_TOML):
    entry = generator_of(template, cell, path)
    if entry["path"] != "lclayout":
        return entry
    length = tech.gate_length / tech.um
    other = [f"{device.name} (L = {device.l:g} um)" for device in subcircuit.devices
             if round(device.l * tech.um) != tech.gate_length]
    if other:
        raise TemplateError(f"{path}: generator.{cell} is lclayout, which draws every gate at L = {length:g} um, "
                            f"but {cell} holds {', '.join(other)}; name the fallback generator with a reason")
    return entry
