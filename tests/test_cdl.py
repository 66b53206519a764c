import re
from pathlib import Path

import pytest

from choxstack.cdl import CdlError, read_cdl, read_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "cdl"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


# READING

def test_continuation_comments_case_and_m_lines():
    cells = read_cdl(CASES / "two_cells.cdl")
    assert sorted(cells) == ["inv_pair", "tie_low"]

    pair = cells["inv_pair"]
    assert pair.ports == ("IN", "OUT", "VPWR", "VGND")
    assert [device.name for device in pair.devices] == ["XMN1", "MN2", "XMP1", "MP2"]

    first = pair.device("XMN1")
    assert (first.drain, first.gate, first.source, first.body, first.model) == (
        "mid", "IN", "VGND", "VGND", NFET)
    assert (first.w, first.l) == (0.84, 0.5)

    assert (pair.device("MN2").w, pair.device("MN2").l) == (1.26, 0.5)
    assert pair.device("XMP1").parameters == {"m": "1"}
    last = pair.device("MP2")
    assert (last.model, last.w, last.l) == (PFET, 2.76, 0.6)

    assert cells["tie_low"].ports == ("LO", "VPWR", "VGND")


def test_chox_and4a_topology():
    cell = read_cdl(ROOT / "cells" / "chox_and4a.cdl")["chox_and4a"]
    assert cell.ports == ("A", "B", "C", "D", "X", "VPWR", "VGND")
    terminals = {
        device.name: (device.drain, device.gate, device.source, device.body, device.model)
        for device in cell.devices
    }
    assert terminals == {
        "XMNA": ("s1", "A", "VGND", "VGND", NFET),
        "XMNB": ("s2", "B", "s1", "VGND", NFET),
        "XMNC": ("s3", "C", "s2", "VGND", NFET),
        "XMND": ("nand", "D", "s3", "VGND", NFET),
        "XMPA": ("nand", "A", "VPWR", "VPWR", PFET),
        "XMPB": ("nand", "B", "VPWR", "VPWR", PFET),
        "XMPC": ("nand", "C", "VPWR", "VPWR", PFET),
        "XMPD": ("nand", "D", "VPWR", "VPWR", PFET),
        "XMNX": ("X", "nand", "VGND", "VGND", NFET),
        "XMPX": ("X", "nand", "VPWR", "VPWR", PFET),
    }
    assert {device.l for device in cell.devices} == {0.5}
    assert min(device.w for device in cell.devices) >= 0.42


def test_hand_cdl_gives_no_junction_geometry():
    device = read_cdl(CASES / "two_cells.cdl")["inv_pair"].device("XMN1")
    assert (device.drain_area, device.source_area, device.drain_perimeter, device.source_perimeter) == (
        None, None, None, None)


# FAULTS

def test_missing_file_fails(tmp_path):
    path = tmp_path / "nokit.cdl"
    with pytest.raises(CdlError, match="nokit.cdl: file not found"):
        read_cdl(path)


def test_unknown_line_fails():
    with pytest.raises(CdlError, match=r"unknown_line\.cdl:3: line not understood: R1 LO VGND 1k"):
        read_cdl(CASES / "unknown_line.cdl")


def test_device_without_width_fails():
    with pytest.raises(CdlError, match=r"no_width\.cdl:2: XMN has no positive w"):
        read_cdl(CASES / "no_width.cdl")


def test_device_without_length_fails():
    with pytest.raises(CdlError, match=r"no_length\.cdl:2: XMN has no positive l"):
        read_cdl(CASES / "no_length.cdl")


def test_subcircuit_left_open_fails():
    with pytest.raises(CdlError, match=r"open_at_end\.cdl:1: \.subckt tie_low has no \.ends"):
        read_cdl(CASES / "open_at_end.cdl")


def test_subcircuit_opened_inside_another_fails():
    with pytest.raises(CdlError, match=r"nested\.cdl:4: \.subckt inside tie_low"):
        read_cdl(CASES / "nested.cdl")


def test_missing_cell_fails():
    cells = read_cdl(CASES / "two_cells.cdl")
    with pytest.raises(CdlError, match="two_cells.cdl: no subcircuit chox_and4a"):
        cells["chox_and4a"]


# EXTRACTED NETLISTS

def netlist(folder, *body, head=(".subckt inv A Y VPWR VGND",), tail=(".ends inv",)):
    path = folder / "case.spice"
    path.write_text("\n".join(["* case", *head, *body, *tail]) + "\n")
    return path


GOOD = f"X0 Y A VGND VGND {NFET} ad=0.3 pd=2.3 as=0.28 ps=1.74 w=0.77 l=0.5"


def test_extracted_devices_elements_and_scale_suffixes():
    cell = read_netlist(CASES / "extracted.spice", "inv")
    assert (cell.name, cell.ports) == ("inv", ("A", "Y", "VPWR", "VGND"))
    assert [device.name for device in cell.devices] == ["X0", "X1"]

    nmos = cell.device("X0")
    assert (nmos.drain, nmos.gate, nmos.source, nmos.body, nmos.model) == ("Y", "A.t0", "VGND", "VGND", NFET)
    assert (nmos.w, nmos.l) == (0.77, 0.5)
    assert (nmos.drain_area, nmos.drain_perimeter) == (0.30415, 2.33)
    assert (nmos.source_area, nmos.source_perimeter) == (0.28532, 1.74)
    assert nmos.parameters == {}

    # 0.6636p m2 is 0.6636 um2, 4.15u m is 4.15 um and 500n m is 0.5 um
    pmos = cell.device("X1")
    assert (pmos.model, pmos.w, pmos.l) == (PFET, pytest.approx(1.68), pytest.approx(0.5))
    assert (pmos.drain_area, pmos.drain_perimeter) == (pytest.approx(0.6636), pytest.approx(4.15))
    assert (pmos.source_area, pmos.source_perimeter) == (pytest.approx(0.3675), pytest.approx(2.18))

    assert [(element.name, element.ends) for element in cell.capacitors] == [
        ("Cw0", ("A", "VGND")), ("Cw1", ("Y", "VGND")), ("Cw2", ("A", "Y"))]
    assert [element.value for element in cell.capacitors] == [
        pytest.approx(2.1203e-16), pytest.approx(0.47959e-15), pytest.approx(21.74e-18)]
    assert [(element.ends, element.value) for element in cell.resistors] == [
        (("A", "A.n0"), pytest.approx(14.0409)), (("A.n0", "A.t0"), pytest.approx(263.825)),
        (("A.n0", "A.t1"), pytest.approx(280.377))]


def test_signoff_netlist_of_chox_and4a():
    path = ROOT / "build" / "extracted" / "chox_and4a.spice"
    if not path.is_file():
        pytest.fail(f"{path} missing, run signoff extract signoff/choxstack_3v3.toml chox_and4a")
    cell = read_netlist(path, "chox_and4a")
    assert cell.ports == ("A", "B", "C", "D", "X", "VPWR", "VGND")
    assert len(cell.devices) == 10
    assert all(device.drain_area is not None and device.source_perimeter is not None for device in cell.devices)
    assert cell.capacitors and all(element.value > 0 for element in cell.capacitors)
    assert cell.resistors == []


@pytest.mark.parametrize("text, value", [("0.5", 0.5), ("0.5u", 0.5), ("500n", 0.5), ("5e-1", 0.5)])
def test_bare_length_is_um_and_suffixed_length_is_metres(tmp_path, text, value):
    path = netlist(tmp_path, f"X0 Y A VGND VGND {NFET} w=1 l={text}")
    assert read_netlist(path, "inv").device("X0").l == pytest.approx(value)


@pytest.mark.parametrize("text, value", [("1.5", 1.5), ("1.5k", 1.5e3), ("2meg", 2e6), ("3m", 3e-3)])
def test_element_value_takes_its_scale_suffix(tmp_path, text, value):
    path = netlist(tmp_path, f"R0 A Y {text}")
    assert read_netlist(path, "inv").resistors[0].value == pytest.approx(value)


def test_zero_junction_geometry_passes(tmp_path):
    path = netlist(tmp_path, f"X0 Y A VGND VGND {NFET} ad=0 as=0 pd=0 ps=0 w=0.42 l=0.5")
    device = read_netlist(path, "inv").device("X0")
    assert (device.drain_area, device.source_area, device.drain_perimeter, device.source_perimeter) == (0, 0, 0, 0)


def test_smallest_positive_sizes_pass(tmp_path):
    path = netlist(tmp_path, f"X0 Y A VGND VGND {NFET} w=1e-9 l=1e-9", "Cw0 A Y 1e-30")
    cell = read_netlist(path, "inv")
    assert (cell.device("X0").w, cell.capacitors[0].value) == (1e-9, 1e-30)


# EXTRACTED NETLIST FAULTS

@pytest.mark.parametrize("body, problem", [
    # lines not understood
    (["L1 A Y 1n"], "case.spice:3: line not understood: L1 A Y 1n"),
    ([".param size=1"], "case.spice:3: line not understood: .param size=1"),
    # devices
    ([f"X0 Y A VGND {NFET} w=0.77 l=0.5"],
     "case.spice:3: X0 needs drain, gate, source, body and model before its parameters"),
    ([f"X0 Y A w=0.77 VGND VGND {NFET} l=0.5"],
     "case.spice:3: X0 needs drain, gate, source, body and model before its parameters"),
    ([f"X0 Y A VGND VGND {NFET} l=0.5"], "case.spice:3: X0 has no positive w"),
    ([f"X0 Y A VGND VGND {NFET} w=0 l=0.5"], "case.spice:3: X0 has no positive w"),
    ([f"X0 Y A VGND VGND {NFET} w=-0.77 l=0.5"], "case.spice:3: X0 has no positive w"),
    ([f"X0 Y A VGND VGND {NFET} w=0.77"], "case.spice:3: X0 has no positive l"),
    ([f"X0 Y A VGND VGND {NFET} w=0.77 l=0u"], "case.spice:3: X0 has no positive l"),
    ([f"X0 Y A VGND VGND {NFET} w=0.77 l=half"], "case.spice:3: X0 l=half is not a number"),
    ([f"X0 Y A VGND VGND {NFET} ad=0.3um w=0.77 l=0.5"], "case.spice:3: X0 ad=0.3um is not a number"),
    ([f"X0 Y A VGND VGND {NFET} ad=-1e-6 w=0.77 l=0.5"], "case.spice:3: X0 ad=-1e-6 is negative"),
    ([f"X0 Y A VGND VGND {NFET} w=0.77 l=0.5 W=1"], "case.spice:3: X0 sets w twice"),
    ([f"X0 Y A VGND VGND {NFET} w=0.77 l=0.5 =1"], "case.spice:3: X0 setting l=0.5=1 not understood"),
    ([GOOD, f"X0 Y A VPWR VPWR {PFET} w=1.68 l=0.5"], "case.spice:4: X0 given twice, first on line 3"),
    ([GOOD, "Cw0 A Y 1e-16", "Cw0 Y VGND 1e-16"], "case.spice:5: Cw0 given twice, first on line 4"),
    # elements
    (["Cw0 A 1e-16"], "case.spice:3: Cw0 needs two nodes and a value"),
    (["Cw0 A Y"], "case.spice:3: Cw0 needs two nodes and a value"),
    (["Cw0 A Y one_fF"], "case.spice:3: Cw0 needs two nodes and a value"),
    (["Cw0 A Y 1e-16 2"], "case.spice:3: Cw0 needs two nodes and a value"),
    (["Cw0 A Y 0"], "case.spice:3: Cw0 value 0 is not positive"),
    (["R0 A Y -10"], "case.spice:3: R0 value -10 is not positive"),
])
def test_faulty_line_fails_with_file_and_line(tmp_path, body, problem):
    with pytest.raises(CdlError, match=re.escape(f"{tmp_path / problem}")):
        read_netlist(netlist(tmp_path, *body), "inv")


@pytest.mark.parametrize("head, body, tail, problem", [
    (["+ w=0.77 l=0.5", ".subckt inv A Y VPWR VGND"], [GOOD], [".ends inv"],
     "case.spice:2: continuation with no line before it"),
    ([".subckt inv A Y VPWR VGND"], [GOOD], [".ends inv", ".subckt other A Y", ".ends other"],
     "case.spice:5: second subcircuit other after inv"),
    ([".subckt inv A Y VPWR VGND"], [GOOD], [".subckt other A Y", ".ends other", ".ends inv"],
     "case.spice:4: .subckt inside inv"),
    ([".subckt inverter A Y VPWR VGND"], [GOOD], [".ends inverter"],
     "case.spice:2: subcircuit inverter is not inv"),
    ([".subckt inv A Y VPWR VGND"], [GOOD], [], "case.spice:2: .subckt inv has no .ends"),
    ([".subckt inv A Y VPWR VGND"], [GOOD], [".end"], "case.spice:2: .subckt inv has no .ends"),
    ([".subckt inv A Y VPWR VGND"], [GOOD], [".ends other"], "case.spice:4: .ends other closes inv"),
    ([GOOD, ".subckt inv A Y VPWR VGND"], [], [".ends inv"],
     f"case.spice:2: line outside a subcircuit: {GOOD}"),
    ([".subckt inv A Y VPWR VGND"], [], [".ends inv", "Cw0 A Y 1e-16"],
     "case.spice:4: line outside a subcircuit: Cw0 A Y 1e-16"),
    ([".subckt inv A Y VPWR VGND"], [], [".ends inv", ".ends inv"], "case.spice:4: .ends without .subckt"),
    ([], [], [], "case.spice: no subcircuit inv"),
    ([".subckt"], [], [], "case.spice:2: .subckt without a name"),
])
def test_faulty_structure_fails_with_file_and_line(tmp_path, head, body, tail, problem):
    with pytest.raises(CdlError, match=re.escape(f"{tmp_path / problem}")):
        read_netlist(netlist(tmp_path, *body, head=head, tail=tail), "inv")


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(CdlError, match=re.escape(f"{tmp_path / 'nokit.spice'}: file not found")):
        read_netlist(tmp_path / "nokit.spice", "inv")


def test_lines_after_end_are_not_read(tmp_path):
    path = netlist(tmp_path, GOOD, tail=(".ends inv", ".end", "this line is past the deck"))
    assert [device.name for device in read_netlist(path, "inv").devices] == ["X0"]
