import re
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12}
SETTING = re.compile(r"^([a-z]\w*)=([^=\s]+)$", re.IGNORECASE)
UM = 1e-6
UM2 = 1e-12
GEOMETRY = {"ad": ("drain_area", UM2), "as": ("source_area", UM2),
            "pd": ("drain_perimeter", UM), "ps": ("source_perimeter", UM)}


class CdlError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float  # um
    l: float  # um
    drain_area: float = None  # um2
    source_area: float = None  # um2
    drain_perimeter: float = None  # um
    source_perimeter: float = None  # um
    parameters: dict = field(default_factory=dict)
    line: int = field(default=None, compare=False)  # in its file


@dataclass(frozen=True)
class Element:
    name: str
    ends: tuple
    value: float  # ohm or F
    line: int = field(default=None, compare=False)


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    line: int = field(default=None, compare=False)  # of its .subckt

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise CdlError(f"{self.name}: no device {name}")


class Subcircuits(dict):
    def __init__(self, path):
        super().__init__()
        self.path = path

    def __missing__(self, name):
        raise CdlError(f"{self.path}: no subcircuit {name}")


# NUMBERS

def spice_number(text):
    match = NUMBER.match(text)
    if match is None:
        return None
    return float(match[1]) * SCALE[(match[2] or "").lower()]


# A bare size is in um or um2, as Magic writes it and as the cells are drawn.
# A size with a scale suffix is in metres or square metres.
def _size(text, unit):
    match = NUMBER.match(text)
    suffix = (match[2] or "").lower()
    return float(match[1]) * (SCALE[suffix] / unit if suffix else 1.0)


# LOGICAL LINES

def _text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise CdlError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CdlError(f"{path}: unreadable ({error})") from None


def _statements(path, text):
    statements = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise CdlError(f"{path}:{number}: continuation with no line before it")
            start, previous = statements[-1]
            statements[-1] = (start, f"{previous} {line[1:].strip()}")
            continue
        statements.append((number, line))
    return statements


# DEVICE AND ELEMENT LINES

def _device(where, number, line):
    words = re.sub(r"\s*=\s*", "=", line).split()
    name = words[0]
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5 or words[1:6] != nodes:
        raise CdlError(f"{where}: {name} needs drain, gate, source, body and model before its parameters")

    settings = {}
    for word in words[6:]:
        match = SETTING.match(word)
        if match is None:
            raise CdlError(f"{where}: {name} setting {word} not understood")
        key, text = match[1].lower(), match[2]
        if key in settings:
            raise CdlError(f"{where}: {name} sets {key} twice")
        if spice_number(text) is None:
            raise CdlError(f"{where}: {name} {key}={text} is not a number")
        settings[key] = text

    sizes = {}
    for key in ("w", "l"):
        value = _size(settings.pop(key, "0"), UM)
        if value <= 0:
            raise CdlError(f"{where}: {name} has no positive {key}")
        sizes[key] = value
    for key, (attribute, unit) in GEOMETRY.items():
        if key in settings:
            text = settings.pop(key)
            sizes[attribute] = _size(text, unit)
            if sizes[attribute] < 0:
                raise CdlError(f"{where}: {name} {key}={text} is negative")

    drain, gate, source, body, model = nodes
    return Device(name, drain, gate, source, body, model, **sizes, parameters=settings, line=number)


def _element(where, number, words):
    value = spice_number(words[3]) if len(words) == 4 else None
    if value is None:
        raise CdlError(f"{where}: {words[0]} needs two nodes and a value")
    if value <= 0:
        raise CdlError(f"{where}: {words[0]} value {words[3]} is not positive")
    return Element(words[0], (words[1], words[2]), value, number)


# READERS

# With a cell named, the file must hold that one subcircuit, which may also
# carry C and R elements as an extracted netlist does.
def _subcircuits(path, cell=None):
    path = Path(path)
    text = _text(path)

    found = Subcircuits(path)
    current = None
    names = {}
    for number, line in _statements(path, text):
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].lower()

        if keyword == ".subckt":
            if current is not None:
                raise CdlError(f"{where}: .subckt inside {current.name}")
            if len(words) < 2:
                raise CdlError(f"{where}: .subckt without a name")
            name = words[1]
            if cell is not None and found:
                raise CdlError(f"{where}: second subcircuit {name} after {cell}")
            if cell is not None and name != cell:
                raise CdlError(f"{where}: subcircuit {name} is not {cell}")
            if name in found:
                raise CdlError(f"{where}: subcircuit {name} defined twice")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = Subcircuit(name=name, ports=ports, line=number)
            names = {}
        elif keyword == ".ends":
            if current is None:
                raise CdlError(f"{where}: .ends without .subckt")
            if len(words) > 1 and words[1] != current.name:
                raise CdlError(f"{where}: .ends {words[1]} closes {current.name}")
            found[current.name] = current
            current = None
        elif keyword == ".end":
            break
        elif current is None:
            raise CdlError(f"{where}: line outside a subcircuit: {line}")
        elif keyword[0] in "xm" or (cell is not None and keyword[0] in "cr"):
            if words[0] in names:
                raise CdlError(f"{where}: {words[0]} given twice, first on line {names[words[0]]}")
            names[words[0]] = number
            if keyword[0] in "xm":
                current.devices.append(_device(where, number, line))
            elif keyword[0] == "c":
                current.capacitors.append(_element(where, number, words))
            else:
                current.resistors.append(_element(where, number, words))
        else:
            raise CdlError(f"{where}: line not understood: {line}")

    if current is not None:
        raise CdlError(f"{path}:{current.line}: .subckt {current.name} has no .ends")
    return found


def read_cdl(path):
    return _subcircuits(path)


def read_netlist(path, cell):
    return _subcircuits(path, cell)[cell]


# Only the .SUBCKT line is read, so a schematic made of subcircuit instances,
# which read_cdl refuses, serves too.
def subcircuit_ports(path, cell):
    path = Path(path)
    for _, line in _statements(path, _text(path)):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return tuple(word for word in words[2:] if "=" not in word)
    raise CdlError(f"{path}: no subcircuit {cell}")
