from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from choxstack import cdl

PORTS = ("A", "B", "C", "D", "X", "VPWR", "VGND")
INPUTS = PORTS[:4]
OUTPUT = "X"
MODELS = {
    "sky130_fd_pr__nfet_g5v0d10v5": "nfet",
    "sky130_fd_pr__pfet_g5v0d10v5": "pfet",
}
RAILS = {"nfet": "VGND", "pfet": "VPWR"}
GEOMETRY = ("ad", "as", "pd", "ps")


class TopologyError(Exception):
    pass


@dataclass(frozen=True)
class Stack:
    kind: str
    rail: str
    output: str
    positions: tuple  # of parallel fingers, from the rail to the output
    nodes: tuple  # between the positions, from the rail up

    @property
    def name(self):
        return f"{self.kind}_{self.output}"

    @property
    def nearest(self):
        return self.positions[-1]

    @property
    def devices(self):
        return tuple(device for position in self.positions for device in position)


@dataclass(frozen=True)
class Slice:
    cell: str
    source: str
    devices: tuple
    nodes: tuple  # every net that is not a port, sorted
    stacks: tuple  # sorted by name

    @property
    def stack_names(self):
        return tuple(stack.name for stack in self.stacks)


# DEVICES

def kind(device):
    return MODELS[device.model]


def geometry(device):
    values = (device.drain_area, device.source_area, device.drain_perimeter, device.source_perimeter)
    return tuple((key, value) for key, value in zip(GEOMETRY, values) if value is not None)


def channel(device):
    return (device.drain, device.source)


def terminals(device):
    return (device.drain, device.gate, device.source)


def names(devices):
    return ", ".join(device.name for device in devices)


# Fingers of one device share gate, body and both channel nets, whichever
# end Magic calls the drain.
def positions(devices):
    groups = {}
    for device in devices:
        key = (kind(device), device.gate, device.body, frozenset(channel(device)))
        groups.setdefault(key, []).append(device)
    return [tuple(group) for group in groups.values()]


# STACKS

# A series node joins the channels of exactly two positions of one kind and
# nothing else: no gate, no body, no port.
def series_nodes(devices, groups):
    elsewhere = {net for device in devices for net in (device.gate, device.body)}
    reach = defaultdict(list)
    for number, group in enumerate(groups):
        if group[0].drain == group[0].source:
            continue
        for net in channel(group[0]):
            reach[net].append(number)
    return {
        net: ends for net, ends in reach.items()
        if net not in PORTS and net not in elsewhere and len(ends) == 2
        and kind(groups[ends[0]][0]) == kind(groups[ends[1]][0])
    }


def _far_end(group, node):
    return next(net for net in channel(group[0]) if net != node)


def _orient(groups, chain, nodes, source):
    first, last = groups[chain[0]], groups[chain[-1]]
    ends = (_far_end(first, nodes[0]), _far_end(last, nodes[-1]))
    device_kind = kind(first[0])
    rail = RAILS[device_kind]
    if ends[1] == rail and ends[0] != rail:
        chain, nodes, ends = chain[::-1], nodes[::-1], ends[::-1]
    elif ends[0] != rail or ends[1] == rail:
        members = names(device for number in chain for device in groups[number])
        raise TopologyError(f"{source}: the {device_kind} stack {members} runs from {ends[0]} to {ends[1]}, "
                            f"not from {rail} to an output")
    return Stack(device_kind, rail, ends[1], tuple(groups[number] for number in chain), tuple(nodes))


def find_stacks(devices, source="netlist"):
    groups = positions(devices)
    neighbours = defaultdict(dict)  # position: {series node: position across it}
    for net, (first, second) in series_nodes(devices, groups).items():
        neighbours[first][net] = second
        neighbours[second][net] = first

    stacks, seen = [], set()
    for start in sorted(neighbours):
        if start in seen or len(neighbours[start]) != 1:
            continue
        chain, nodes = [start], []
        node = next(iter(neighbours[start]))
        while node is not None:
            nodes.append(node)
            chain.append(neighbours[chain[-1]][node])
            node = next((net for net in neighbours[chain[-1]] if net != node), None)
        seen.update(chain)
        stacks.append(_orient(groups, chain, nodes, source))

    ring = sorted(set(neighbours) - seen)
    if ring:
        members = names(device for number in ring for device in groups[number])
        raise TopologyError(f"{source}: devices {members} close a ring of series nodes")
    stacks.sort(key=lambda stack: stack.name)
    for before, after in zip(stacks, stacks[1:]):
        if before.name == after.name:
            raise TopologyError(f"{source}: two {after.kind} stacks end on {after.output}, and the tables "
                                f"name a stack by its kind and output")
    return tuple(stacks)


# NETLIST

def _check_device(path, device):
    where = f"{path}:{device.line}: {device.name}"
    if device.model not in MODELS:
        raise TopologyError(f"{where} is a {device.model}, not a thick-oxide FET of the kit")
    if device.parameters:
        key = sorted(device.parameters)[0]
        raise TopologyError(f"{where} sets {key}={device.parameters[key]}, which the study does not apply")
    if device.body != RAILS[kind(device)]:
        raise TopologyError(f"{where} has its body on {device.body}, not on {RAILS[kind(device)]}")


def _check_node(path, node, devices):
    touching = [device for device in devices for net in terminals(device) if net == node]
    if not touching:
        raise TopologyError(f"{path}: net {node} reaches no device")
    if len(touching) == 1:
        raise TopologyError(f"{path}: net {node} reaches only {touching[0].name}")
    if not any(node in channel(device) for device in touching):
        raise TopologyError(f"{path}: net {node} reaches only the gates of {names(touching)}")


def read_slice(path, cell):
    path = Path(path)
    try:
        found = cdl.read_netlist(path, cell)
    except cdl.CdlError as error:
        raise TopologyError(str(error)) from None
    if found.ports != PORTS:
        raise TopologyError(f"{path}:{found.line}: subcircuit is not {cell} {' '.join(PORTS)}")
    # Wire resistance splits a net into pieces, and the stack search would
    # take each piece for a net of its own.
    if found.resistors:
        first = found.resistors[0]
        raise TopologyError(f"{path}:{first.line}: {first.name} is a resistor, and the study reads a "
                            f"netlist with capacitance only")
    for device in found.devices:
        _check_device(path, device)
    devices = tuple(found.devices)

    nets = {net for device in devices for net in terminals(device)}
    nets |= {net for capacitor in found.capacitors for net in capacitor.ends}
    nodes = tuple(sorted(nets - set(PORTS)))
    spelled = {}
    for net in sorted(nets | set(PORTS)):
        other = spelled.setdefault(net.lower(), net)
        if other != net:
            raise TopologyError(f"{path}: nets {other} and {net} differ only in case, which ngspice does not "
                                f"tell apart")

    for device_kind in RAILS:
        for pin in INPUTS:
            if not any(device.gate == pin and kind(device) == device_kind for device in devices):
                raise TopologyError(f"{path}: input {pin} gates no {device_kind}")
    for node in nodes:
        _check_node(path, node, devices)

    stacks = find_stacks(devices, str(path))
    if not stacks:
        raise TopologyError(f"{path}: no devices in series, so the cell has no stack")
    return Slice(cell, str(path), devices, nodes, stacks)
