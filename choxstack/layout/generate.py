import argparse
import json
import os
import pathlib
import platform
import re
import shutil
import subprocess
import sys
import time

import klayout.db as db

from choxstack.layout import fallback
from choxstack.layout.fallback import FallbackError
from choxstack.layout.finish import FinishError, finish
from choxstack.layout.lcnetlist import NetlistError, lclayout_netlist
from choxstack.layout.schematic import SchematicError, check_gate_lengths, read_subcircuit, schematic_path
from choxstack.layout.template import (
    ROOT,
    TECH_FILE,
    TemplateError,
    generator_of,
    lclayout_settings,
    load_tech,
    load_template,
)

ROUTED = re.compile(r"Global routing done in (\d+) iterations")
LVS = re.compile(r"LVS result: (\w+)")
PLACEMENT_KEYS = ("cell_name", "transistor_locations", "transistor_nets")


class GenerateError(Exception):
    pass


# PLACEMENT FILE
def netlist_devices(netlist, cell):
    # Read the deck with KLayout's SPICE reader, as lclayout does, so device
    # and net names come out exactly as lclayout spells them (MPX1_f0 is PX1_F0).
    library = db.Netlist()
    library.case_sensitive = True
    try:
        library.read(str(netlist), db.NetlistSpiceReader())
    except RuntimeError as error:
        raise GenerateError(f"{netlist}: unreadable ({error})") from None
    circuit = library.circuit_by_name(cell)
    if circuit is None:
        raise GenerateError(f"{netlist}: no subcircuit {cell}")

    mos = db.DeviceClassMOS4Transistor()
    terminals = [mos.terminal_id(name) for name in ("S", "G", "D")]
    devices = {}
    for device in circuit.each_device():
        if not isinstance(device.device_class(), db.DeviceClassMOS4Transistor):
            raise GenerateError(f"{netlist}: {device.name} is not a four-terminal MOS device")
        row = 0 if device.device_class().name.lower().startswith("n") else 1  # NMOS in the lower row
        devices[device.name] = (row, [device.net_for_terminal(terminal).name for terminal in terminals])
    if not devices:
        raise GenerateError(f"{netlist}: {cell} holds no transistors")
    return devices


def read_placement(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise GenerateError(f"{path}: missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise GenerateError(f"{path}: unreadable JSON ({error})") from None
    if (not isinstance(data, dict) or not isinstance(data.get("cell_name"), str)
            or not all(isinstance(data.get(key), dict) for key in PLACEMENT_KEYS[1:])):
        raise GenerateError(f"{path}: needs {', '.join(PLACEMENT_KEYS)}")
    return data


def check_placement(data, devices, cell, path, netlist):
    if data["cell_name"] != cell:
        raise GenerateError(f"{path}: placement of {data['cell_name']}, not of {cell}")

    locations = data["transistor_locations"]
    nets = data["transistor_nets"]
    missing = sorted(set(devices) - set(locations))
    extra = sorted((set(locations) | set(nets)) - set(devices))
    changed = []
    misplaced = []
    sites = {}
    for name in sorted(set(locations) & set(devices)):
        row, (source, gate, drain) = devices[name]
        # lclayout flips a device whose source and drain are swapped, so only the pair is compared.
        given = nets.get(name)
        if (not isinstance(given, list) or len(given) != 3 or given[1] != gate
                or sorted(given[::2]) != sorted([source, drain])):
            changed.append(name)
        site = locations[name]
        if (not isinstance(site, list) or len(site) != 2 or any(type(value) is not int for value in site)
                or site[0] < 0 or site[1] != row):
            misplaced.append(name)
        else:
            sites.setdefault(tuple(site), []).append(name)
    shared = [" and ".join(names) for names in sites.values() if len(names) > 1]

    problems = []
    for label, names in (("not placed", missing), ("not in the netlist", extra), ("nets differ", changed),
                         ("bad site", misplaced), ("sharing a site", shared)):
        if names:
            problems.append(f"{label}: {', '.join(names)}")
    if problems:
        raise GenerateError(f"{path} does not match {netlist} ({'; '.join(problems)});"
                            f" place the cell again with generate {cell} --place")


def placement_text(value, depth=0):
    # One device to a line, so a re-placement reads as a short diff.
    if isinstance(value, dict) and value:
        indent = "  " * (depth + 1)
        items = [f"{indent}{json.dumps(key)}: {placement_text(value[key], depth + 1)}" for key in sorted(value)]
        return "{\n" + ",\n".join(items) + "\n" + "  " * depth + "}"
    return json.dumps(value, sort_keys=True)


# LCLAYOUT RUN
# lclayout orders some sets of shapes by their objects' addresses, so with the
# addresses randomised the same placement routed in two ways from run to run
# (chox_and4b's X pin moved between tracks 7 and 9). It runs with address
# randomisation off, which repeated the same geometry across folders,
# environments and virtual environments.
def fixed_addresses():
    program = shutil.which("setarch")
    if program is None:
        raise GenerateError("setarch is not on PATH; lclayout needs it to repeat its routing")
    return [program, platform.machine(), "--addr-no-randomize"]


def lclayout_command(cell, settings, netlist, folder, placement=None):
    program = pathlib.Path(sys.executable).with_name("lclayout")
    if not program.is_file():
        raise GenerateError(f"{program}: missing; install the project with its lclayout pin")
    command = [
        *fixed_addresses(),
        str(program), "--cell", cell, "--netlist", str(netlist), "--tech", str(TECH_FILE),
        "--output-dir", str(folder), "--placer", settings["placer"],
        "--route-max-iter", str(settings["route_max_iter"]),
    ]
    if placement is not None:
        command += ["--placement-file", str(placement)]
    return command


def prepare_lclayout(cell, template, build, place=False, root=ROOT):
    settings = lclayout_settings(template, cell)
    folder = build / "lclayout" / cell
    folder.mkdir(parents=True, exist_ok=True)
    netlist = build / "lclayout" / f"{cell}.sp"
    netlist.write_text(lclayout_netlist(cell, schematic_path(cell, template, build, root), template, load_tech()))
    (folder / f"{cell}.gds").unlink(missing_ok=True)

    # lclayout rewrites the file given to --placement-file, so it only ever
    # sees a copy in build/. With no copy present it runs the placer.
    copy = None
    if "placement" in settings:
        copy = folder / "placement.json"
        copy.unlink(missing_ok=True)
        if not place:
            committed = root / settings["placement"]
            if not committed.is_file():
                raise GenerateError(f"{committed}: missing; place {cell} with generate {cell} --place")
            check_placement(read_placement(committed), netlist_devices(netlist, cell), cell, committed, netlist)
            shutil.copyfile(committed, copy)
    elif place:
        raise GenerateError(f"tech/slice.toml: lclayout.{cell} names no placement file for --place to write")
    return lclayout_command(cell, settings, netlist, folder, copy), copy


def run_lclayout(cell, template, build, place=False, root=ROOT):
    command, placement = prepare_lclayout(cell, template, build, place, root)
    settings = lclayout_settings(template, cell)
    folder = build / "lclayout" / cell
    gds = folder / f"{cell}.gds"

    env = dict(os.environ, PYTHONHASHSEED=str(template["lclayout"]["hash_seed"]))
    log_path = folder / "lclayout.log"
    start = time.monotonic()
    with open(log_path, "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        result = subprocess.run(command, env=env, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - start

    text = log_path.read_text()
    routed = ROUTED.search(text)
    lvs = LVS.search(text)
    if result.returncode != 0 or not gds.is_file():
        raise GenerateError(f"lclayout failed on {cell} (exit {result.returncode}); see {log_path}")
    if routed is None or lvs is None or lvs.group(1) != "SUCCESS":
        raise GenerateError(f"lclayout gave no routed, LVS-clean {cell}; see {log_path}")
    how = f"placed by {settings['placer']} and routed" if place else "routed"
    print(f"lclayout: {cell} {how} in {routed.group(1)} of {settings['route_max_iter']} iterations,"
          f" LVS {lvs.group(1)}, {seconds:.1f} s")

    if place:
        committed = root / settings["placement"]
        netlist = build / "lclayout" / f"{cell}.sp"
        data = read_placement(placement)
        check_placement(data, netlist_devices(netlist, cell), cell, placement, netlist)
        committed.write_text(placement_text(data) + "\n")
        print(f"generate: wrote {committed}")
    return gds


def run_fallback(cell, template, tech, build):
    source, stage, pitch, tracks = fallback.generate(cell, template, tech, build)
    print(f"fallback: {fallback.describe(stage, pitch)}, pins "
          + ", ".join(f"{pin} on track {track}" for pin, track in sorted(tracks.items())))

    # The finishing step reads the pitch and pins of the template, so the
    # derived ones join a copy of it.
    finished = dict(template)
    finished["pitch_tracks"] = {**template["pitch_tracks"], cell: pitch}
    finished["pin_tracks"] = {**template["pin_tracks"], cell: tracks}
    return source, finished


def generate(cell, build=ROOT / "build", place=False):
    template = load_template()
    tech = load_tech()
    entry = generator_of(template, cell)
    check_gate_lengths(template, cell, read_subcircuit(cell, template, build), tech)
    if entry["path"] == "fallback":
        if place:
            raise GenerateError(f"{cell}: slice.toml names the fallback generator, which has no placement")
        source, template = run_fallback(cell, template, tech, build)
    else:
        source = run_lclayout(cell, template, build, place)
        if place:
            return
    target = build / "gds" / f"{cell}.gds"
    finish(cell, source, target, build / "finish" / cell, template=template)
    print(f"generate: wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lay out one slice by the path that slice.toml names")
    parser.add_argument("cell")
    parser.add_argument("--place", action="store_true",
                        help="run the placer and rewrite the committed placement file (never in CI)")
    args = parser.parse_args(argv)
    try:
        generate(args.cell, place=args.place)
    except (GenerateError, FallbackError, FinishError, NetlistError, SchematicError, TemplateError) as error:
        print(f"generate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
