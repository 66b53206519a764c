from pathlib import Path

import pytest

from choxstack.cdl import CdlError, read_cdl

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


# FAULTS

def test_missing_file_fails(tmp_path):
    path = tmp_path / "nokit.cdl"
    with pytest.raises(CdlError, match="nokit.cdl: file not found"):
        read_cdl(path)


def test_unknown_line_fails():
    with pytest.raises(CdlError, match=r"unknown_line.cdl:3: line not understood: R1"):
        read_cdl(CASES / "unknown_line.cdl")


def test_device_without_width_fails():
    with pytest.raises(CdlError, match=r"no_width.cdl:2: XMN has no w"):
        read_cdl(CASES / "no_width.cdl")


def test_device_without_length_fails():
    with pytest.raises(CdlError, match=r"no_length.cdl:2: XMN has no l"):
        read_cdl(CASES / "no_length.cdl")


def test_subcircuit_left_open_fails():
    with pytest.raises(CdlError, match=r"open_at_end.cdl:1: .SUBCKT tie_low has no .ENDS"):
        read_cdl(CASES / "open_at_end.cdl")


def test_subcircuit_opened_inside_another_fails():
    with pytest.raises(CdlError, match=r"nested.cdl:4: .SUBCKT inside tie_low"):
        read_cdl(CASES / "nested.cdl")


def test_missing_cell_fails():
    cells = read_cdl(CASES / "two_cells.cdl")
    with pytest.raises(CdlError, match="two_cells.cdl: no subcircuit chox_and4a"):
        cells["chox_and4a"]
