import pytest

from ombra import network
from ombra.network import ExpressionError, Literal, Parallel, Series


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
])
def test_malformed_expressions(text, position, words):
    with pytest.raises(ExpressionError) as error:
        network.parse(text)
    assert error.value.position == position
    assert words in str(error.value)
