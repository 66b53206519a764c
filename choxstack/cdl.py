import re
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(u?)$", re.IGNORECASE)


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
    parameters: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)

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


# LOGICAL LINES

def _statements(path, text):
    statements = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise CdlError(f"{path}:{number}: continuation without a line to continue")
            start, previous = statements[-1]
            statements[-1] = (start, f"{previous} {line[1:].strip()}")
            continue
        statements.append((number, line))
    return statements


# DEVICE LINES

def _length(path, number, device, key, text):
    match = NUMBER.match(text)
    if match is None:
        raise CdlError(f"{path}:{number}: {device} {key}={text} is not a length in um")
    return float(match.group(1))


def _device(path, number, line):
    line = re.sub(r"\s*=\s*", "=", line)
    words = line.split()
    name = words[0]
    nodes = [word for word in words[1:] if "=" not in word]
    settings = [word for word in words[1:] if "=" in word]
    if len(nodes) != 5 or words[1:6] != nodes:
        raise CdlError(f"{path}:{number}: {name} needs drain, gate, source, body and model before its parameters")

    parameters = {}
    for setting in settings:
        key, value = setting.split("=", 1)
        key = key.lower()
        if key in parameters:
            raise CdlError(f"{path}:{number}: {name} sets {key} twice")
        parameters[key] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise CdlError(f"{path}:{number}: {name} has no {key}")

    drain, gate, source, body, model = nodes
    return Device(
        name=name,
        drain=drain,
        gate=gate,
        source=source,
        body=body,
        model=model,
        w=_length(path, number, name, "w", parameters.pop("w")),
        l=_length(path, number, name, "l", parameters.pop("l")),
        parameters=parameters,
    )


# READER

def read_cdl(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CdlError(f"{path}: file not found") from None

    subcircuits = Subcircuits(path)
    current = None
    opened = 0
    for number, line in _statements(path, text):
        words = line.split()
        keyword = words[0].lower()

        if keyword == ".subckt":
            if current is not None:
                raise CdlError(f"{path}:{number}: .SUBCKT inside {current.name}")
            if len(words) < 2:
                raise CdlError(f"{path}:{number}: .SUBCKT without a name")
            name = words[1]
            if name in subcircuits:
                raise CdlError(f"{path}:{number}: subcircuit {name} defined twice")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = Subcircuit(name=name, ports=ports)
            opened = number
        elif keyword == ".ends":
            if current is None:
                raise CdlError(f"{path}:{number}: .ENDS without .SUBCKT")
            if len(words) > 1 and words[1] != current.name:
                raise CdlError(f"{path}:{number}: .ENDS {words[1]} closes {current.name}")
            subcircuits[current.name] = current
            current = None
        elif keyword == ".end":
            break
        elif keyword[0] in "xm" and current is not None:
            device = _device(path, number, line)
            if any(other.name == device.name for other in current.devices):
                raise CdlError(f"{path}:{number}: device {device.name} given twice")
            current.devices.append(device)
        else:
            raise CdlError(f"{path}:{number}: line not understood: {line}")

    if current is not None:
        raise CdlError(f"{path}:{opened}: .SUBCKT {current.name} has no .ENDS")
    return subcircuits
