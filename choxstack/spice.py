import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "choxstack_3v3.toml"
LIMITS = {
    "3v3": ROOT / "signoff" / "choxstack_3v3.limits.toml",
    "5v0": ROOT / "signoff" / "choxstack_5v0.limits.toml",
}
MODEL_LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"

FIGURES_BEGIN = "@@ figures begin"
FIGURES_END = "@@ figures end"
RETRY = "@@ retry"

# ngspice reports most faults only in its log and still exits with 0, so the
# whole log is scanned.
FAULT = re.compile(
    r"\berror\b|\bfailed\b|\bfatal\b|\baborted\b|\bno such\b|\bnot a valid\b"
    r"|\bcan't\b|\bcannot\b|\bignored\b",
    re.IGNORECASE,
)
FIGURE = re.compile(
    r"^\s*(?P<name>[A-Za-z_][\w.]*)\s*=\s*"
    r"(?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$"
)

# Read at start-up from the run folder. The kit's models expect the HSPICE
# compatibility mode, and one thread with a fixed seed keeps runs repeatable.
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed=1
"""


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


class Figures(dict):
    def __init__(self, values, source, retries=0):
        super().__init__(values)
        self.source = source
        self.retries = retries

    def __missing__(self, name):
        raise SpiceError(f"{self.source}: figure {name} not printed")


# CONFIGURATION

def _read_toml(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SpiceError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}") from None


def read_options(config=CONFIG):
    table = _read_toml(config)
    try:
        options = table["spice"]["options"]
    except KeyError:
        raise SpiceError(f"{config}: no [spice] options") from None
    if not isinstance(options, str) or not options.strip():
        raise SpiceError(f"{config}: [spice] options is not a string")
    return options.strip()


def read_corners(limits):
    table = _read_toml(limits)
    corners = {}
    for number, entry in enumerate(table.get("corner", []), start=1):
        try:
            corner = Corner(
                name=entry["name"],
                process=entry["process"],
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
            )
        except (KeyError, TypeError, ValueError):
            raise SpiceError(f"{limits}: corner {number} lacks name, process, vdd or temp") from None
        if corner.name in corners:
            raise SpiceError(f"{limits}: corner {corner.name} given twice")
        corners[corner.name] = corner
    if not corners:
        raise SpiceError(f"{limits}: no [[corner]] tables")
    return corners


def find_corner(supply, name):
    if supply not in LIMITS:
        raise SpiceError(f"no limits file for supply {supply}")
    corners = read_corners(LIMITS[supply])
    if name not in corners:
        raise SpiceError(f"{LIMITS[supply]}: no corner {name}")
    return corners[name]


def model_library(pdk_root=None):
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk_root) / MODEL_LIBRARY
    if not path.is_file():
        raise SpiceError(f"model library not found: {path}")
    return path


# DECK TEXT

def deck_header(title, corner, options=None, pdk_root=None):
    if options is None:
        options = read_options()
    return "\n".join([
        title,
        f'.lib "{model_library(pdk_root)}" {corner.process}',
        f".options {options}",
        f".temp {corner.temp:g}",
        "",
    ])


def echo_figures(figures):
    lines = [f'echo "{FIGURES_BEGIN}"']
    lines += [f'echo "{name} = $&{vector}"' for name, vector in figures.items()]
    lines.append(f'echo "{FIGURES_END}"')
    return "\n".join(lines)


# LOG READING

def read_figures(log, source):
    values = {}
    inside = False
    held = None  # a fault that the deck's next retry mark may clear
    retries = 0
    for number, line in enumerate(log.splitlines(), start=1):
        text = line.strip()
        if text == RETRY:
            if held is None:
                raise SpiceError(f"{source}: line {number}: retry with no failed run before it")
            held = None
            retries += 1
            continue
        if FAULT.search(text):
            if held is not None or inside:
                first = held or (number, text)
                raise SpiceError(f"{source}: line {first[0]}: {first[1]}")
            held = (number, text)
            continue
        if text == FIGURES_BEGIN:
            if held is not None:
                raise SpiceError(f"{source}: line {held[0]}: {held[1]}")
            if inside:
                raise SpiceError(f"{source}: line {number}: figures block opened twice")
            inside = True
            continue
        if text == FIGURES_END:
            if not inside:
                raise SpiceError(f"{source}: line {number}: figures block closed without opening")
            inside = False
            continue
        if not inside:
            continue
        match = FIGURE.match(text)
        if match is None:
            raise SpiceError(f"{source}: line {number}: figure line not understood: {text!r}")
        name = match["name"]
        value = float(match["value"])
        if not math.isfinite(value):
            raise SpiceError(f"{source}: line {number}: figure {name} is not finite")
        if name in values:
            raise SpiceError(f"{source}: line {number}: figure {name} printed twice")
        values[name] = value
    if held is not None:
        raise SpiceError(f"{source}: line {held[0]}: {held[1]}")
    if inside:
        raise SpiceError(f"{source}: figures block not closed")
    return Figures(values, source, retries)


# ngspice takes a hundredth of the print step as its first time step, so a
# long print step with a short largest step starts the transient with a step
# that the charge of the input gates can follow. With gmin = 1e-17 and
# abstol = 1e-16, a first step of 20 fs let the branch current of an input
# source fail to converge. A run that still stops at its first time points is
# run once more with another print step, and the deck marks the retry.
# A deck that sets its widths with alterparam needs the reset; one that alters
# its sources must not have it, because reset reads the netlist again.
def transient(stop_ns, max_step_ps=2.0, print_steps_ps=(20.0, 30.0), reset=True):
    first, retry = print_steps_ps
    stop = stop_ns * 1e-9
    return "\n".join([
        f"tran {first:g}p {stop_ns:g}n 0 {max_step_ps:g}p",
        "let run_end = vecmax(time)",
        f"if run_end < {stop * (1 - 1e-3):.6g}",
        f'echo "{RETRY}"',
        "destroy all",
        *(["reset"] if reset else []),
        f"tran {retry:g}p {stop_ns:g}n 0 {max_step_ps:g}p",
        "end",
    ])


# RUN

def run(run_dir, deck, figures=(), deck_name="deck.spice"):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_path = run_dir / deck_name
    log_path = deck_path.with_suffix(".log")
    deck_path.write_text(deck if deck.endswith("\n") else deck + "\n")
    (run_dir / ".spiceinit").write_text(SPICEINIT)

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError(f"{deck_path}: ngspice not found on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with log_path.open("w") as log:
        result = subprocess.run(
            [ngspice, "-b", deck_path.name],
            cwd=run_dir, env=environment,
            stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
        )
    if result.returncode != 0:
        raise SpiceError(f"{deck_path}: ngspice exited with {result.returncode}, log in {log_path}")

    values = read_figures(log_path.read_text(errors="replace"), str(deck_path))
    missing = [name for name in figures if name not in values]
    if missing:
        raise SpiceError(f"{deck_path}: figures not printed: {', '.join(missing)}")
    return values
