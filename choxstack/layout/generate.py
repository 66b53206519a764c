import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

from choxstack.layout.finish import FinishError, finish
from choxstack.layout.lcnetlist import NetlistError, lclayout_netlist
from choxstack.layout.template import ROOT, TECH_FILE, TemplateError, generator_of, load_tech, load_template

ROUTED = re.compile(r"Global routing done in (\d+) iterations")
LVS = re.compile(r"LVS result: (\w+)")


class GenerateError(Exception):
    pass


def run_lclayout(cell, template, build):
    settings = template["lclayout"].get(cell)
    if not isinstance(settings, dict) or not {"placer", "route_max_iter"} <= settings.keys():
        raise GenerateError(f"tech/slice.toml: lclayout.{cell} needs placer and route_max_iter")

    folder = build / "lclayout" / cell
    folder.mkdir(parents=True, exist_ok=True)
    netlist = build / "lclayout" / f"{cell}.sp"
    netlist.write_text(lclayout_netlist(cell, ROOT / "cells" / f"{cell}.cdl", template, load_tech()))
    gds = folder / f"{cell}.gds"
    gds.unlink(missing_ok=True)

    program = pathlib.Path(sys.executable).with_name("lclayout")
    if not program.is_file():
        raise GenerateError(f"{program}: missing; install the project with its lclayout pin")
    command = [
        str(program), "--cell", cell, "--netlist", str(netlist), "--tech", str(TECH_FILE),
        "--output-dir", str(folder), "--placer", settings["placer"],
        "--route-max-iter", str(settings["route_max_iter"]),
    ]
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
    print(f"lclayout: {cell} routed in {routed.group(1)} of {settings['route_max_iter']} iterations,"
          f" LVS {lvs.group(1)}, {seconds:.1f} s")
    return gds


def generate(cell, build=ROOT / "build"):
    template = load_template()
    entry = generator_of(template, cell)
    if entry["path"] == "lclayout":
        source = run_lclayout(cell, template, build)
    else:
        raise GenerateError(f"{cell}: slice.toml names the fallback generator, which is not built yet")
    target = build / "gds" / f"{cell}.gds"
    finish(cell, source, target, build / "finish" / cell, template=template)
    print(f"generate: wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lay out one slice by the path that slice.toml names")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        generate(args.cell)
    except (GenerateError, FinishError, NetlistError, TemplateError) as error:
        print(f"generate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
