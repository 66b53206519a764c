from pathlib import Path

import pytest

from choxstack.cdl import Device
from choxstack.study import topology
from choxstack.study.topology import TopologyError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "leakage"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
HEADER = ".subckt chox_and4a A B C D X VPWR VGND"

# NAND4 AND INVERTER
AND4A = [
    "XMNA s1 A VGND VGND {nfet} w=0.97 l=0.5",
    "XMNB s2 B s1 VGND {nfet} w=0.97 l=0.5",
    "XMNC s3 C s2 VGND {nfet} w=0.97 l=0.5",
    "XMND nand D s3 VGND {nfet} w=0.97 l=0.5",
    "XMPA nand A VPWR VPWR {pfet} w=0.92 l=0.5",
    "XMPB nand B VPWR VPWR {pfet} w=0.92 l=0.5",
    "XMPC nand C VPWR VPWR {pfet} w=0.92 l=0.5",
    "XMPD nand D VPWR VPWR {pfet} w=0.92 l=0.5",
    "XMNX X nand VGND VGND {nfet} w=0.82 l=0.5",
    "XMPX X nand VPWR VPWR {pfet} w=1.70 l=0.5",
]


def write(tmp_path, lines, header=HEADER, name="cell.spice"):
    path = tmp_path / name
    body = [line.format(nfet=NFET, pfet=PFET) for line in lines]
    path.write_text("\n".join(["* test netlist", header, *body, ".ends", ""]))
    return path


def edited(changes=None, extra=(), dropped=()):
    lines = []
    for line in AND4A:
        name = line.split()[0]
        if name in dropped:
            continue
        lines.append((changes or {}).get(name, line))
    return lines + list(extra)


def summary(stack):
    return (stack.name, stack.rail, stack.output,
            [[device.name for device in position] for position in stack.positions],
            [device.name for device in stack.nearest], stack.nodes)


def gates(stack):
    return [{device.gate for device in position} for position in stack.positions]


def nfet(name, drain, gate, source):
    return Device(name, drain, gate, source, "VGND", NFET, 1.0, 0.5)


def pfet(name, drain, gate, source):
    return Device(name, drain, gate, source, "VPWR", PFET, 1.0, 0.5)


# CELLS BY HAND

def test_stack_of_chox_and4a_extraction():
    # X7 A, X3 B, X9 C and X5 D, from VGND up to nand
    found = topology.read_slice(CASES / "chox_and4a.spice", "chox_and4a")
    assert found.nodes == ("nand", "s1", "s2", "s3")
    assert [summary(stack) for stack in found.stacks] == [
        ("nfet_nand", "VGND", "nand", [["X7"], ["X3"], ["X9"], ["X5"]], ["X5"], ("s1", "s2", "s3")),
    ]
    assert gates(found.stacks[0]) == [{"A"}, {"B"}, {"C"}, {"D"}]
    assert found.stack_names == ("nfet_nand",)


def test_stack_of_chox_and4a_schematic():
    found = topology.read_slice(ROOT / "cells" / "chox_and4a.cdl", "chox_and4a")
    assert found.nodes == ("nand", "s1", "s2", "s3")
    assert [summary(stack) for stack in found.stacks] == [
        ("nfet_nand", "VGND", "nand", [["XMNA"], ["XMNB"], ["XMNC"], ["XMND"]], ["XMND"], ("s1", "s2", "s3")),
    ]


def test_stacks_of_chox_and4b_stand_in():
    # X0 A and X1 B to n1, X4 C and X5 D to n2, and the NOR2 PMOS in two
    # fingers each: X10 and X13 on n1 at VPWR, X11 and X12 on n2 at X.
    found = topology.read_slice(CASES / "chox_and4b.spice", "chox_and4b")
    assert found.cell == "chox_and4b"
    assert len(found.devices) == 14
    assert found.nodes == ("n1", "n2", "p1", "s1", "s2")
    assert [summary(stack) for stack in found.stacks] == [
        ("nfet_n1", "VGND", "n1", [["X0"], ["X1"]], ["X1"], ("s1",)),
        ("nfet_n2", "VGND", "n2", [["X4"], ["X5"]], ["X5"], ("s2",)),
        ("pfet_X", "VPWR", "X", [["X10", "X13"], ["X11", "X12"]], ["X11", "X12"], ("p1",)),
    ]
    assert [gates(stack) for stack in found.stacks] == [[{"A"}, {"B"}], [{"C"}, {"D"}], [{"n1"}, {"n2"}]]


@pytest.mark.xfail(strict=True, reason="cells/chox_and4b.cdl was resized to 0.58, 1.12, 0.65 and 2.82 um after "
                                       "the stand-in took the draft widths 0.90, 1.26, 0.80 and 3.40 um")
def test_stand_in_has_the_topology_of_the_chox_and4b_schematic():
    drawn = topology.read_slice(ROOT / "cells" / "chox_and4b.cdl", "chox_and4b")
    stand_in = topology.read_slice(CASES / "chox_and4b.spice", "chox_and4b")
    assert drawn.nodes == stand_in.nodes
    assert [summary(stack) for stack in drawn.stacks] == [
        ("nfet_n1", "VGND", "n1", [["XMNA"], ["XMNB"]], ["XMNB"], ("s1",)),
        ("nfet_n2", "VGND", "n2", [["XMNC"], ["XMND"]], ["XMND"], ("s2",)),
        ("pfet_X", "VPWR", "X", [["XMPX1"], ["XMPX2"]], ["XMPX2"], ("p1",)),
    ]
    for ours, theirs in zip(stand_in.stacks, drawn.stacks):
        assert (ours.name, ours.nodes, gates(ours)) == (theirs.name, theirs.nodes, gates(theirs))
        for fingers, device in zip(ours.positions, theirs.devices):
            assert sum(finger.w for finger in fingers) == pytest.approx(device.w)


def test_stand_in_has_the_stacks_and_nodes_of_the_chox_and4b_schematic():
    drawn = topology.read_slice(ROOT / "cells" / "chox_and4b.cdl", "chox_and4b")
    stand_in = topology.read_slice(CASES / "chox_and4b.spice", "chox_and4b")
    assert drawn.nodes == stand_in.nodes == ("n1", "n2", "p1", "s1", "s2")
    assert [summary(stack) for stack in drawn.stacks] == [
        ("nfet_n1", "VGND", "n1", [["XMNA"], ["XMNB"]], ["XMNB"], ("s1",)),
        ("nfet_n2", "VGND", "n2", [["XMNC"], ["XMND"]], ["XMND"], ("s2",)),
        ("pfet_X", "VPWR", "X", [["XMPX1"], ["XMPX2"]], ["XMPX2"], ("p1",)),
    ]
    for ours, theirs in zip(stand_in.stacks, drawn.stacks):
        assert (ours.name, ours.rail, ours.output, ours.nodes, gates(ours)) == (
            theirs.name, theirs.rail, theirs.output, theirs.nodes, gates(theirs))
    assert sorted((device.gate, device.drain, device.source) for device in drawn.devices if device.gate == "A") == [
        ("A", "n1", "VPWR"), ("A", "s1", "VGND")]


# STACK SEARCH

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("swap", [False, True])
def test_stack_order_does_not_depend_on_listing_or_drain(order, swap):
    devices = [nfet("MA", "s1", "A", "VGND"), nfet("MB", "s2", "B", "s1"), nfet("MC", "Y", "C", "s2")]
    if swap:
        devices = [Device(device.name, device.source, device.gate, device.drain, device.body, device.model,
                          device.w, device.l) for device in devices]
    [stack] = topology.find_stacks(devices[::order])
    assert [position[0].name for position in stack.positions] == ["MA", "MB", "MC"]
    assert (stack.output, stack.nodes, stack.nearest[0].name) == ("Y", ("s1", "s2"), "MC")


def test_fingers_merged_or_apart_give_the_same_positions():
    apart = [pfet("P1", "p1", "n1", "VPWR"), pfet("P2", "VPWR", "n1", "p1"),
             pfet("P3", "X", "n2", "p1"), pfet("P4", "p1", "n2", "X")]
    merged = [pfet("P1", "p1", "n1", "VPWR"), pfet("P3", "X", "n2", "p1")]
    [split] = topology.find_stacks(apart)
    [whole] = topology.find_stacks(merged)
    assert [[device.name for device in position] for position in split.positions] == [["P1", "P2"], ["P3", "P4"]]
    assert [[device.name for device in position] for position in whole.positions] == [["P1"], ["P3"]]
    assert (split.name, split.nodes) == (whole.name, whole.nodes) == ("pfet_X", ("p1",))


def test_node_with_a_gate_on_it_ends_a_stack():
    devices = [nfet("MA", "s1", "A", "VGND"), nfet("MB", "Y", "B", "s1"), pfet("MP", "Z", "s1", "VPWR")]
    assert topology.find_stacks(devices) == ()


def test_node_joining_three_devices_ends_a_stack():
    devices = [nfet("MA", "s1", "A", "VGND"), nfet("MB", "Y", "B", "s1"), nfet("MC", "Z", "C", "s1")]
    assert topology.find_stacks(devices) == ()


def test_node_joining_an_nmos_and_a_pmos_ends_a_stack():
    devices = [nfet("MA", "s1", "A", "VGND"), pfet("MB", "VPWR", "B", "s1")]
    assert topology.find_stacks(devices) == ()


def test_stack_between_two_outputs_fails():
    devices = [nfet("MA", "s1", "A", "Y"), nfet("MB", "Z", "B", "s1")]
    with pytest.raises(TopologyError, match="the nfet stack MA, MB runs from Y to Z, not from VGND to an output"):
        topology.find_stacks(devices)


def test_stack_with_its_rail_at_both_ends_fails():
    devices = [nfet("MA", "s1", "A", "VGND"), nfet("MB", "VGND", "B", "s1")]
    with pytest.raises(TopologyError, match="runs from VGND to VGND, not from VGND to an output"):
        topology.find_stacks(devices)


def test_ring_of_series_nodes_fails():
    devices = [nfet("MA", "s1", "A", "s2"), nfet("MB", "s2", "B", "s1")]
    with pytest.raises(TopologyError, match="devices MA, MB close a ring of series nodes"):
        topology.find_stacks(devices)


@pytest.mark.xfail(strict=True, reason="Y drives nothing here, so it joins only MB and MD and is read as a "
                                       "series node: the search finds one chain from VGND to VGND")
def test_two_stacks_on_one_output_fail():
    devices = [nfet("MA", "s1", "A", "VGND"), nfet("MB", "Y", "B", "s1"),
               nfet("MC", "s2", "C", "VGND"), nfet("MD", "Y", "D", "s2")]
    with pytest.raises(TopologyError, match="two nfet stacks end on Y"):
        topology.find_stacks(devices)


def test_two_stacks_on_one_port_fail():
    devices = [nfet("MA", "s1", "A", "VGND"), nfet("MB", "X", "B", "s1"),
               nfet("MC", "s2", "C", "VGND"), nfet("MD", "X", "D", "s2")]
    with pytest.raises(TopologyError, match="two nfet stacks end on X"):
        topology.find_stacks(devices)


# NETLIST CHECKS

def test_hand_netlist_reads(tmp_path):
    found = topology.read_slice(write(tmp_path, AND4A), "chox_and4a")
    assert found.stack_names == ("nfet_nand",)


@pytest.mark.parametrize("lines, problem", [
    (edited(extra=["Rw0 nand X 10"]), r"cell\.spice:13: Rw0 is a resistor"),
    (edited({"XMNB": "XMNB s2 B s1 VGND {nfet} w=0.97 l=0.5 m=2"}), r"cell\.spice:4: XMNB sets m=2, which the study"),
    (edited({"XMNC": "XMNC s3 C s2 VPWR {nfet} w=0.97 l=0.5"}), r"XMNC has its body on VPWR, not on VGND"),
    (edited({"XMPX": "XMPX X nand VPWR VGND {pfet} w=1.70 l=0.5"}), r"XMPX has its body on VGND, not on VPWR"),
    (edited({"XMNX": "XMNX X NAND VGND VGND {nfet} w=0.82 l=0.5"}), r"nets NAND and nand differ only in case"),
    (edited({"XMNB": "XMNB s2a B s1 VGND {nfet} w=0.97 l=0.5",
             "XMNC": "XMNC s3 C s2b VGND {nfet} w=0.97 l=0.5"}), r"cell\.spice: net s2a reaches only XMNB"),
    (edited(extra=["Cw0 w1 VGND 1e-16"]), r"net w1 reaches no device"),
    (edited({"XMNX": "XMNX X g1 VGND VGND {nfet} w=0.82 l=0.5",
             "XMPX": "XMPX X g1 VPWR VPWR {pfet} w=1.70 l=0.5"}), r"net g1 reaches only the gates of XMNX, XMPX"),
    (edited(dropped=["XMPC"]), r"cell\.spice: input C gates no pfet"),
    (edited({"XMNA": "XMNA nand A VGND VGND {nfet} w=0.97 l=0.5",
             "XMNB": "XMNB nand B VGND VGND {nfet} w=0.97 l=0.5",
             "XMNC": "XMNC nand C VGND VGND {nfet} w=0.97 l=0.5",
             "XMND": "XMND nand D VGND VGND {nfet} w=0.97 l=0.5"}), r"no devices in series, so the cell has no stack"),
])
def test_faulty_netlist_fails(tmp_path, lines, problem):
    with pytest.raises(TopologyError, match=problem):
        topology.read_slice(write(tmp_path, lines), "chox_and4a")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(TopologyError, match=r"none\.spice: file not found"):
        topology.read_slice(tmp_path / "none.spice", "chox_and4a")


def test_netlist_of_another_cell_fails():
    with pytest.raises(TopologyError, match=r"subcircuit chox_and4b is not chox_and4a"):
        topology.read_slice(CASES / "chox_and4b.spice", "chox_and4a")
