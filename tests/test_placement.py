import copy
import pathlib
import platform
import json
import re
import shutil
from pathlib import Path

import pytest

from choxstack.layout import generate as generating
from choxstack.layout.generate import (
    GenerateError,
    check_placement,
    netlist_devices,
    placement_text,
    prepare_lclayout,
    read_placement,
    run_lclayout,
)
from choxstack.layout.lcnetlist import fingers, lclayout_netlist
from choxstack.layout.template import ROOT, lclayout_settings, load_tech, load_template

CASES = Path(__file__).parent / "cases" / "placement"
PLACED_CELLS = sorted(cell for cell, settings in load_template()["lclayout"].items()
                      if isinstance(settings, dict) and "placement" in settings)


@pytest.fixture(scope="module")
def template():
    return load_template()


@pytest.fixture(scope="module")
def tech():
    return load_tech()


def _netlist(cell, cdl, template, tech, folder):
    path = folder / f"{cell}.sp"
    path.write_text(lclayout_netlist(cell, cdl, template, tech))
    return path


def _check(cell, cdl, placement, template, tech, folder):
    netlist = _netlist(cell, cdl, template, tech, folder)
    check_placement(read_placement(placement), netlist_devices(netlist, cell), cell, placement, netlist)


def _nand2(tmp_path, edit):
    data = json.loads((CASES / "nand2.placement.json").read_text())
    edit(data)
    path = tmp_path / "nand2.placement.json"
    path.write_text(json.dumps(data))
    return path


# COMMITTED PLACEMENTS

def test_some_cell_names_a_placement():
    assert PLACED_CELLS, "no [lclayout.CELL] table names a placement file"


@pytest.mark.parametrize("cell", PLACED_CELLS)
def test_committed_placement_matches_the_cdl(cell, template, tech, tmp_path):
    placement = ROOT / lclayout_settings(template, cell)["placement"]
    _check(cell, ROOT / "cells" / f"{cell}.cdl", placement, template, tech, tmp_path)


@pytest.mark.parametrize("cell", PLACED_CELLS)
def test_committed_placement_is_written_as_place_writes_it(cell, template):
    placement = ROOT / lclayout_settings(template, cell)["placement"]
    text = placement.read_text()
    assert text == placement_text(json.loads(text)) + "\n"


# CDL EDITS AGAINST THE COMMITTED PLACEMENT

def _device_lines(lines):
    return [index for index, line in enumerate(lines) if line[:1] in ("X", "x", "M", "m")]


def _lose(lines, template):
    del lines[_device_lines(lines)[-1]]


def _gain(lines, template):
    index = _device_lines(lines)[0]
    words = lines[index].split()
    lines.insert(index, " ".join([words[0] + "EXTRA"] + words[1:]))


def _rename(lines, template):
    index = _device_lines(lines)[0]
    words = lines[index].split()
    lines[index] = " ".join([words[0] + "R"] + words[1:])


def _refinger(lines, template):
    index = _device_lines(lines)[0]
    words = lines[index].split()
    row = template["lclayout"]["nmos_row_um" if "nfet" in words[5] else "pmos_row_um"]
    width = float(next(word for word in words if word.lower().startswith("w="))[2:])
    changed = 1.0 if len(fingers(width, row)) > 1 else 2 * row
    lines[index] = " ".join(f"w={changed:.2f}" if word.lower().startswith("w=") else word for word in words)


@pytest.mark.parametrize("edit", [_lose, _gain, _rename, _refinger], ids=["loses", "gains", "renames", "refingers"])
@pytest.mark.parametrize("cell", PLACED_CELLS)
def test_cdl_edit_fails_the_committed_placement(cell, edit, template, tech, tmp_path):
    lines = (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines()
    edit(lines, template)
    cdl = tmp_path / f"{cell}.cdl"
    cdl.write_text("\n".join(lines) + "\n")
    placement = ROOT / lclayout_settings(template, cell)["placement"]
    with pytest.raises(GenerateError, match=r"does not match .*(not placed|not in the netlist)"):
        _check(cell, cdl, placement, template, tech, tmp_path)


# PLACEMENT FAULTS

def test_case_placement_matches(template, tech, tmp_path):
    _check("nand2", CASES / "nand2.cdl", CASES / "nand2.placement.json", template, tech, tmp_path)


def _drop(data):
    del data["transistor_locations"]["NB"]
    del data["transistor_nets"]["NB"]


def _add(data):
    data["transistor_locations"]["NC"] = [3, 0]
    data["transistor_nets"]["NC"] = ["Y", "B", "VGND"]


def _net_only(data):
    data["transistor_nets"]["NC"] = ["Y", "B", "VGND"]


def _gate(data):
    data["transistor_nets"]["NA"][1] = "B"


def _source(data):
    data["transistor_nets"]["PB"][0] = "S1"


def _short_nets(data):
    data["transistor_nets"]["PB"] = ["Y", "B"]


def _no_nets(data):
    del data["transistor_nets"]["PB"]


def _location_only(data):
    del data["transistor_nets"]["NA"]
    del data["transistor_nets"]["NB"]


@pytest.mark.parametrize("edit, message", [
    (_drop, "not placed: NB[;)]"),
    (_add, "not in the netlist: NC[;)]"),
    (_net_only, "not in the netlist: NC[;)]"),
    (_gate, "nets differ: NA[;)]"),
    (_source, "nets differ: PB[;)]"),
    (_short_nets, "nets differ: PB[;)]"),
    (_no_nets, "nets differ: PB[;)]"),
    (_location_only, "nets differ: NA, NB[;)]"),
], ids=["missing", "extra", "extra-nets-only", "gate", "source", "short", "no-nets", "two-without-nets"])
def test_placement_fault_names_the_device(edit, message, template, tech, tmp_path):
    placement = _nand2(tmp_path, edit)
    with pytest.raises(GenerateError, match=rf"nand2.placement.json does not match .*\({message}.*--place"):
        _check("nand2", CASES / "nand2.cdl", placement, template, tech, tmp_path)


def test_every_fault_is_named_at_once(template, tech, tmp_path):
    def edit(data):
        _drop(data)
        _add(data)
        _gate(data)

    placement = _nand2(tmp_path, edit)
    with pytest.raises(GenerateError, match="not placed: NB; not in the netlist: NC; nets differ: NA"):
        _check("nand2", CASES / "nand2.cdl", placement, template, tech, tmp_path)


def test_swapped_source_and_drain_pass(template, tech, tmp_path):
    def edit(data):
        nets = data["transistor_nets"]
        nets["NA"] = nets["NA"][::-1]
        nets["PA_F1"] = nets["PA_F1"][::-1]

    _check("nand2", CASES / "nand2.cdl", _nand2(tmp_path, edit), template, tech, tmp_path)


@pytest.mark.parametrize("device, site, good", [
    ("NA", [3, 0], True),
    ("NA", [1, 1], False),
    ("NA", [1, 2], False),
    ("PB", [3, 1], True),
    ("PB", [0, 0], False),
    ("NB", [0, 0], True),
    ("NB", [-1, 0], False),
    ("NB", [0.0, 0], False),
    ("NB", [0], False),
    ("NB", "0 0", False),
])
def test_site_just_past_each_limit(device, site, good, template, tech, tmp_path):
    def edit(data):
        data["transistor_locations"][device] = site

    placement = _nand2(tmp_path, edit)
    if good:
        _check("nand2", CASES / "nand2.cdl", placement, template, tech, tmp_path)
    else:
        with pytest.raises(GenerateError, match=f"bad site: {device}[;)]"):
            _check("nand2", CASES / "nand2.cdl", placement, template, tech, tmp_path)


def test_two_devices_on_one_site_fail(template, tech, tmp_path):
    def edit(data):
        data["transistor_locations"]["PB"] = data["transistor_locations"]["PA_F1"]

    placement = _nand2(tmp_path, edit)
    with pytest.raises(GenerateError, match="sharing a site: PA_F1 and PB"):
        _check("nand2", CASES / "nand2.cdl", placement, template, tech, tmp_path)


def test_placement_of_another_cell_fails(template, tech, tmp_path):
    def edit(data):
        data["cell_name"] = "chox_and4a"

    placement = _nand2(tmp_path, edit)
    with pytest.raises(GenerateError, match="placement of chox_and4a, not of nand2"):
        _check("nand2", CASES / "nand2.cdl", placement, template, tech, tmp_path)


def test_missing_placement_names_the_file(tmp_path):
    with pytest.raises(GenerateError, match="absent.placement.json: missing"):
        read_placement(tmp_path / "absent.placement.json")


def test_garbled_placement_names_the_file(tmp_path):
    garbled = tmp_path / "garbled.placement.json"
    garbled.write_text((CASES / "nand2.placement.json").read_text()[:-20])
    with pytest.raises(GenerateError, match="garbled.placement.json: unreadable JSON"):
        read_placement(garbled)


@pytest.mark.parametrize("key", ["cell_name", "transistor_locations", "transistor_nets"])
def test_placement_without_a_key_fails(key, tmp_path):
    placement = _nand2(tmp_path, lambda data: data.pop(key))
    with pytest.raises(GenerateError, match="needs cell_name, transistor_locations, transistor_nets"):
        read_placement(placement)


def test_placement_that_is_a_list_fails(tmp_path):
    placement = tmp_path / "list.placement.json"
    placement.write_text("[]\n")
    with pytest.raises(GenerateError, match="needs cell_name"):
        read_placement(placement)


def test_missing_netlist_names_the_file(tmp_path):
    with pytest.raises(GenerateError, match="absent.sp: unreadable"):
        netlist_devices(tmp_path / "absent.sp", "nand2")


def test_netlist_without_the_cell_fails(template, tech, tmp_path):
    netlist = _netlist("nand2", CASES / "nand2.cdl", template, tech, tmp_path)
    with pytest.raises(GenerateError, match="no subcircuit chox_and4a"):
        netlist_devices(netlist, "chox_and4a")


def test_netlist_without_transistors_fails(tmp_path):
    netlist = tmp_path / "empty.sp"
    netlist.write_text(".subckt nand2 A B Y VPWR VGND\n.ends\n")
    with pytest.raises(GenerateError, match="nand2 holds no transistors"):
        netlist_devices(netlist, "nand2")


def test_placement_text_sorts_keys_and_reads_back():
    data = json.loads((CASES / "nand2.placement.json").read_text())
    shuffled = dict(reversed(list(data.items())))
    text = placement_text(shuffled)
    assert json.loads(text) == data
    assert text == placement_text(data)
    assert '    "NA": [1, 0],' in text.splitlines()


# LCLAYOUT COMMAND

def _argument(command, flag):
    assert command.count(flag) == 1, f"{flag} appears {command.count(flag)} times"
    return command[command.index(flag) + 1]


def test_normal_path_routes_from_a_copy(template, tmp_path):
    committed = ROOT / template["lclayout"]["chox_and4b"]["placement"]
    before = committed.read_bytes()
    command, copy = prepare_lclayout("chox_and4b", template, tmp_path)

    assert copy == tmp_path / "lclayout" / "chox_and4b" / "placement.json"
    assert _argument(command, "--placement-file") == str(copy)
    assert str(committed) not in command
    assert copy.read_bytes() == before
    assert committed.read_bytes() == before
    assert _argument(command, "--placer") == "smt"
    assert _argument(command, "--route-max-iter") == str(template["lclayout"]["chox_and4b"]["route_max_iter"])
    assert _argument(command, "--netlist") == str(tmp_path / "lclayout" / "chox_and4b.sp")


def test_place_path_leaves_no_placement_for_lclayout(template, tmp_path):
    stale = tmp_path / "lclayout" / "chox_and4b" / "placement.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}\n")
    command, copy = prepare_lclayout("chox_and4b", template, tmp_path, place=True)

    assert _argument(command, "--placement-file") == str(copy)
    assert not copy.exists()
    assert _argument(command, "--placer") == "smt"
    assert str(ROOT / template["lclayout"]["chox_and4b"]["placement"]) not in command


def test_cell_without_a_placement_gets_none(template, tmp_path):
    command, copy = prepare_lclayout("chox_and4a", template, tmp_path)
    assert copy is None
    assert "--placement-file" not in command
    with pytest.raises(GenerateError, match="names no placement file for --place"):
        prepare_lclayout("chox_and4a", template, tmp_path, place=True)


def test_missing_committed_placement_fails_without_placing(template, tmp_path):
    edited = copy.deepcopy(template)
    edited["lclayout"]["chox_and4b"]["placement"] = "tech/absent.placement.json"
    with pytest.raises(GenerateError, match=re.escape(str(ROOT / "tech" / "absent.placement.json")) + ": missing"):
        prepare_lclayout("chox_and4b", edited, tmp_path)
    assert not (tmp_path / "lclayout" / "chox_and4b" / "placement.json").exists()


def test_stale_placement_fails_before_lclayout_runs(template, monkeypatch, tmp_path):
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    (root / "tech").mkdir()
    placement = template["lclayout"]["chox_and4b"]["placement"]
    shutil.copyfile(ROOT / placement, root / placement)
    lines = (ROOT / "cells" / "chox_and4b.cdl").read_text().splitlines()
    _lose(lines, template)
    (root / "cells" / "chox_and4b.cdl").write_text("\n".join(lines) + "\n")

    def refuse(*args, **kwargs):
        raise AssertionError("lclayout ran")

    monkeypatch.setattr(generating.subprocess, "run", refuse)
    with pytest.raises(GenerateError, match="not in the netlist"):
        run_lclayout("chox_and4b", template, tmp_path / "build", root=root)
    assert not (tmp_path / "build" / "lclayout" / "chox_and4b" / "placement.json").exists()


# REPEATABLE ROUTING

def test_lclayout_runs_with_fixed_addresses(tmp_path):
    command = generating.lclayout_command("chox_and4b", {"placer": "smt", "route_max_iter": 14},
                                        tmp_path / "cell.sp", tmp_path)
    assert command[1:3] == [platform.machine(), "--addr-no-randomize"]
    assert pathlib.Path(command[0]).name == "setarch"
    assert pathlib.Path(command[3]).name == "lclayout"


def test_missing_setarch_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(generating.shutil, "which", lambda name: None)
    with pytest.raises(generating.GenerateError, match="setarch is not on PATH"):
        generating.lclayout_command("chox_and4b", {"placer": "smt", "route_max_iter": 14}, tmp_path / "cell.sp", tmp_path)
