import json

import pytest

from ombra.char import characteriser as char
from ombra.char import step
from ombra.char.grid import Corner

POINT = ("INV_X1", "A", "rise", (6, 1))


def _figures(delay=0.2, transition=0.1, energy=0.005):
    return {"delay": delay, "transition": transition, "energy": energy}


@pytest.mark.parametrize("figure, base, change, past", [
    ("delay", 0.05, 0.00049, False), ("delay", 0.05, 0.00051, True),
    ("delay", 0.2, 0.00099, False), ("delay", 0.2, 0.00101, True),
    ("transition", 0.2, -0.00099, False), ("transition", 0.2, -0.00101, True),
    ("energy", 0.005, 0.000049, False), ("energy", 0.005, -0.000051, True),
])
def test_change_just_inside_and_just_past_each_limit(figure, base, change, past):
    fine = _figures(**{figure: base})
    coarse = dict(fine, **{figure: base + change})
    rows = step.compare({POINT: coarse}, {POINT: fine})
    assert [row[1] for row in step.breaches(rows)] == ([figure] if past else [])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_share_of_the_limit_in_either_order(order):
    rows = [(("INV_X1", "A", "rise", (0, 0)), "delay", 0.1004, 0.1, 0.0005),
            (("INV_X1", "A", "fall", (6, 1)), "delay", 0.2008, 0.2, 0.001)]
    if order:
        rows.reverse()
    assert step.worst(rows)[0][3] == (0, 0)


@pytest.mark.parametrize("coarse, fine, words", [
    ({}, {}, "not run at the same points"),
    ({POINT: _figures()}, {}, "not run at the same points"),
    ({POINT: _figures()}, {POINT: {"delay": 0.2, "transition": 0.1}}, "no energy"),
    ({POINT: _figures()}, {POINT: _figures(delay="garbled")}, "no delay"),
])
def test_missing_or_garbled_figures_fail(coarse, fine, words):
    with pytest.raises(char.CharError, match=words):
        step.compare(coarse, fine)


def test_nothing_compared_fails():
    with pytest.raises(char.CharError, match="nothing was compared"):
        step.worst([])


def test_missing_or_garbled_stored_results_fail(tmp_path):
    with pytest.raises(char.CharError, match="is missing"):
        step._stored(tmp_path, "typ_1p20V_25C", "INV_X1")
    folder = tmp_path / "build" / "char" / "typ_1p20V_25C"
    folder.mkdir(parents=True)
    (folder / "INV_X1.json").write_text("{")
    with pytest.raises(char.CharError, match="not valid JSON"):
        step._stored(tmp_path, "typ_1p20V_25C", "INV_X1")


def test_stored_state_that_is_no_side_state_fails():
    cell = char.Cell("NAND2_X1", "gate", ["A", "B"], "!(A&B)", None, 1.0)
    cell.arcs = [char.Arc("A", "negative_unate", ((("B", 1),),))]
    stored = {"arcs": [{"pin": "A", "rise": {"states": [{"B": 0}]}, "fall": {"states": [{"B": 1}]}}]}
    with pytest.raises(char.CharError, match="is not a side state"):
        step._plan(cell, stored)
    with pytest.raises(char.CharError, match="no arc from A"):
        step._plan(cell, json.loads('{"arcs": []}'))


def test_step_is_a_share_of_the_ramp_up_to_the_corner_limit():
    corner = Corner("typ_1p20V_25C", "tt", 1.2, 25)
    largest = char.LARGEST_STEP[corner.name]
    assert char.time_step(corner, 1e-9) == largest
    assert char.time_step(corner, 1e-9, 0.5) == largest / 2
    assert char.time_step(corner, 40e-12) == pytest.approx(2e-12)
    assert char.time_step(corner, 40e-12, 0.5, largest=1e-12) == pytest.approx(0.5e-12)
    with pytest.raises(char.CharError, match="no largest time step"):
        char.time_step(Corner("nokit_1p20V_25C", "tt", 1.2, 25), 1e-9)
