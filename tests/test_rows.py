import pytest

from ombra.place import network
from ombra.place.network import Transistor
from ombra.cell.rows import Dimensions, arrange, contacted_nets

# contact centre to gate 0.255, contact centre to Activ edge 0.15, gate length 0.13
DIMS = Dimensions(255, 150, 130)
LT1, LT2, LDS = 510, 820, 510


def _row(expression, kind, order):
    net = network.build(expression)
    devices = net.nmos if kind == "n" else net.pmos
    contacted = contacted_nets(devices, {net.output}, net.output)
    return arrange(kind, devices, order, contacted, DIMS)


def _span(row):
    contacts = [n.x for n in row.nodes if n.contacted]
    return max(contacts) - min(contacts)


def test_nand2_rows():
    p = _row("!(a&b)", "p", ["A", "B"])
    assert [n.net for n in p.nodes] == ["Y", "VDD", "Y"]
    assert _span(p) == 2 * LT1
    n = _row("!(a&b)", "n", ["A", "B"])
    assert [(x.net, x.contacted) for x in n.nodes] == [("Y", True), ("n1", False), ("VSS", True)]
    assert _span(n) == LT2


def test_aoi21_rows():
    p = _row("!(a1&a2 | b)", "p", ["B", "A1", "A2"])
    assert _span(p) == 3 * LT1 and p.breaks == 0
    n = _row("!(a1&a2 | b)", "n", ["B", "A1", "A2"])
    assert _span(n) == LT1 + LT2 and n.breaks == 0


def test_break_costs_lds():
    devices = [Transistor("n", "A", "Y", "VSS"), Transistor("n", "B", "x", "w")]
    row = arrange("n", devices, ["A", "B"], {"Y", "VSS", "x", "w"}, DIMS)
    assert row.breaks == 1
    assert _span(row) == 2 * LT1 + LDS
    assert len(row.segments) == 2
    assert row.segments[1][0] - row.segments[0][1] == 210


@pytest.mark.parametrize("order", [["A", "B"], ["B", "A"]])
def test_orientation_takes_the_narrower_row_in_either_order(order):
    devices = [Transistor("n", "A", "Y", "m"), Transistor("n", "B", "VSS", "m")]
    row = arrange("n", devices, order, {"Y", "VSS"}, DIMS)
    assert row.breaks == 0 and _span(row) == LT2


def _row_devices(netlist, kind):
    return [Transistor(kind, unit.gate, *unit.nodes()) for unit in netlist.row(kind)]


def test_stage_output_with_two_terminals_in_a_row_is_contacted():
    # a call on the P row alone cannot see x in the N row, so its gate must keep it contacted
    netlist = network.netlist_of(["x = !(a&b)", "!(x)"])
    contacted = contacted_nets(_row_devices(netlist, "p"), {netlist.output}, netlist.output)
    assert "x" in contacted and "x" in netlist.contacted()


@pytest.mark.parametrize("expression", ["!(a)", "!(a&b)", "!(a1&a2 | b)", "!((a1|a2) & b & c)",
                                        "!(a&b | c&d | e)", "!((a|b) & (c|d))"])
def test_generator_rule_is_the_placers(expression):
    netlist = network.netlist_of(expression)
    for kind in "pn":
        devices = _row_devices(netlist, kind)
        nets = {net for device in devices for net in (device.left, device.right)}
        found = contacted_nets(devices, {netlist.output}, netlist.output)
        assert found == netlist.contacted() & nets
