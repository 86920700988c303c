import pytest

from ombra.place import network
from ombra.place.network import ExpressionError, Literal, Parallel, Series


def test_and_binds_tighter_than_or():
    tree = network.parse("!(a1&a2 | b)")
    assert tree == Parallel((Series((Literal("a1"), Literal("a2"))), Literal("b")))


def test_dual_swaps_series_and_parallel():
    tree = network.parse("!((a1|a2) & b & c)")
    assert network.dual(tree) == Parallel((Series((Literal("a1"), Literal("a2"))),
                                           Literal("b"), Literal("c")))


def test_nand2_devices():
    net = network.build("!(a&b)")
    assert [(d.gate, d.left, d.right) for d in net.nmos] == [("A", "Y", "n1"), ("B", "n1", "VSS")]
    assert [(d.gate, d.left, d.right) for d in net.pmos] == [("A", "Y", "VDD"), ("B", "Y", "VDD")]


@pytest.mark.parametrize("text, position, words", [
    ("", 0, "empty"),
    ("a&b", 0, "missing inversion"),
    ("!(a&b", 5, "expected ')'"),
    ("!(a^b)", 3, "unknown operator '^'"),
    ("!(a&)", 4, "expected an input name"),
    ("!(a)b", 4, "expected the end"),
    ("!(a&B)", 4, "lower-case"),
])
def test_malformed_expressions(text, position, words):
    with pytest.raises(ExpressionError) as error:
        network.parse(text)
    assert error.value.position == position
    assert words in str(error.value)


@pytest.mark.parametrize("stages, fingers, words", [
    (["n1 = !(a&b)", "!(n1)"], None, "stage name 'n1' is taken"),
    (["y = !(a)", "!(y&b)"], None, "stage name 'y' is taken"),
    (["a = !(a)", "!(a)"], None, "stage name 'a' is taken"),
    (["!(a)", "!(a)"], None, "needs a name"),
    (["!(a&b)"], {"q": 2}, "name no gate: q"),
    (["!(a&b)"], True, "whole number"),
    (["!(a&b)"], "2", "whole number"),
    (["!(a&b)"], {"a": 0}, "whole number"),
])
def test_refused_stages_and_fingers(stages, fingers, words):
    with pytest.raises(ExpressionError, match=words):
        network.netlist_of(stages, fingers)


def test_stage_output_is_contacted_and_gated():
    netlist = network.netlist_of(["x = !(a&b)", "!(x|c)"])
    assert netlist.gated == {"x"} and netlist.inputs == ("a", "b", "c")
    assert "x" in netlist.contacted() and netlist.bare() == {"n1", "p1"}


def test_fingers_share_their_contacts():
    unit = network.netlist_of("!(a)", 2).nmos[0]
    assert unit.nodes() == ["y", "VSS", "y"] and unit.nodes(True) == ["VSS", "y", "VSS"]


def test_stage_expression_error_keeps_its_position():
    with pytest.raises(ExpressionError) as error:
        network.parse_stage("x = !(a&)")
    assert error.value.position == 8
