import pytest

from ombra import measure


@pytest.fixture(scope="module")
def chains(tmp_path_factory):
    return measure.chains(tmp_path_factory.mktemp("chains"))


@pytest.mark.parametrize("label, rule", [("L_T(1)", 0.51), ("L_T(2)", 0.82), ("L_DS", 0.51)])
def test_dimension_against_rule_arithmetic(chains, label, rule):
    assert chains[label] == pytest.approx(rule, abs=0.0005)


def test_longer_chain_keeps_the_uncontacted_pitch(chains):
    expected = chains["L_T(1)"] + 2 * (chains["L_T(2)"] - chains["L_T(1)"])
    assert chains["L_T(3)"] == pytest.approx(expected, abs=0.0005)


def test_uncontacted_chains_keep_only_their_end_contacts(chains):
    assert chains["L_T(2) contacts"] == 2
    assert chains["L_T(3) contacts"] == 2
    assert chains["L_DS contacts"] == 4
