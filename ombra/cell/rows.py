import itertools
from dataclasses import dataclass, field

from ..place import network
from . import template as t


def nm(value):
    return int(round(value * 1000))


@dataclass
class Dimensions:
    """Row dimensions in nm, taken from the generated devices."""
    contact_to_gate: int
    contact_to_edge: int
    gate_length: int

    @classmethod
    def of(cls, device):
        return cls(nm(device.contact_to_gate), nm(device.contact_to_edge), nm(device.length))

    @property
    def lt1(self):
        return 2 * self.contact_to_gate

    @property
    def uncontacted_pitch(self):
        return self.gate_length + nm(t.POLY_SPACE)

    @property
    def lds(self):
        return 2 * self.contact_to_edge + nm(t.ACTIV_SPACE)

    def lt(self, gates):
        return self.lt1 + (gates - 1) * self.uncontacted_pitch


@dataclass
class Node:
    net: str
    x: int
    contacted: bool


@dataclass
class Row:
    kind: str
    gates: list = field(default_factory=list)
    nodes: list = field(default_factory=list)
    segments: list = field(default_factory=list)
    breaks: int = 0

    @property
    def left(self):
        return self.segments[0][0]

    @property
    def right(self):
        return self.segments[-1][1]

    def gate_x(self, name):
        return dict(self.gates)[name]

    def shifted(self, dx):
        return Row(self.kind, [(g, x + dx) for g, x in self.gates],
                   [Node(n.net, n.x + dx, n.contacted) for n in self.nodes],
                   [(a + dx, b + dx) for a, b in self.segments], self.breaks)


def contacted_nets(devices, pinned, output):
    """The placer's contact rule on one row of devices; pinned nets reach a Metal2 pin,
    and a net that drives a gate of the row has a gate on it."""
    gates = {device.gate for device in devices}
    return network.contacted_nets([(device.kind, [device.left, device.right])
                                   for device in devices], {output}, set(pinned) | gates)


def _lay(oriented, contacted, dims):
    c = dims.contact_to_gate
    gates, nodes, segments = [], [], []
    breaks = 0
    start = 0
    gate_x = 0
    for index, (left, gate, right) in enumerate(oriented):
        if index == 0:
            nodes.append(Node(left, 0, True))
            gate_x = c
        elif oriented[index - 1][2] == left and left in contacted:
            gate_x += 2 * c
        elif oriented[index - 1][2] == left:
            nodes.append(Node(left, gate_x + dims.uncontacted_pitch // 2, False))
            gate_x += dims.uncontacted_pitch
        else:
            end = gate_x + c
            segments.append((start - dims.contact_to_edge, end + dims.contact_to_edge))
            start = end + dims.lds
            nodes.append(Node(left, start, True))
            gate_x = start + c
            breaks += 1
        gates.append((gate, gate_x))
        following = oriented[index + 1][0] if index + 1 < len(oriented) else None
        if following != right or right in contacted:
            nodes.append(Node(right, gate_x + c, True))
    segments.append((start - dims.contact_to_edge, gate_x + c + dims.contact_to_edge))
    return gates, nodes, segments, breaks


def lay(kind, oriented, contacted, dims):
    """Row of (left net, gate, right net) triples in the order and orientation given."""
    gates, nodes, segments, breaks = _lay(oriented, contacted, dims)
    return Row(kind, gates, nodes, segments, breaks)


def arrange(kind, devices, order, contacted, dims):
    """Row of devices in the given gate order, oriented for the least width."""
    by_gate = {d.gate: d for d in devices}
    best = None
    for flips in itertools.product((False, True), repeat=len(order)):
        oriented = []
        for gate, flip in zip(order, flips):
            d = by_gate[gate]
            oriented.append((d.right, gate, d.left) if flip else (d.left, gate, d.right))
        gates, nodes, segments, breaks = _lay(oriented, contacted, dims)
        key = (segments[-1][1] - segments[0][0], breaks)
        if best is None or key < best[0]:
            best = (key, Row(kind, gates, nodes, segments, breaks))
    return best[1]
