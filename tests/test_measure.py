import pytest

from ombra.cell import measure, template as t
from ombra.place.sizes import SizeError, Sizes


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


def test_placer_dimensions_equal_the_measured_ones(chains):
    held = Sizes.measured()
    assert (held.lt1, held.lt2, held.lds) == tuple(round(chains[k] * 1000)
                                                  for k in ("L_T(1)", "L_T(2)", "L_DS"))


def test_measured_file_round_trips(chains, tmp_path):
    path = tmp_path / "measured.yaml"
    measure.write(chains, path)
    assert Sizes.measured(path) == Sizes.measured().__class__.of(
        chains["L_T(1)"], chains["L_T(2)"], chains["L_DS"], t.PITCH,
        t.METAL1_WIDTH + t.METAL1_SPACE, origin="measured.yaml")


def test_missing_or_garbled_measured_file_fails(tmp_path):
    with pytest.raises(SizeError, match="missing"):
        Sizes.measured(tmp_path / "measured.yaml")
    (tmp_path / "measured.yaml").write_text("L_T(1): [0.51\n")
    with pytest.raises(SizeError, match="not valid YAML"):
        Sizes.measured(tmp_path / "measured.yaml")
    (tmp_path / "measured.yaml").write_text("L_T(1): 0.51\nL_T(2): 0.82\nL_DS: 0.512\npitch: 0.42\nreach: 0.34\n")
    with pytest.raises(SizeError, match="off the 5 nm grid"):
        Sizes.measured(tmp_path / "measured.yaml")
