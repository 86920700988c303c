import json

import pytest

from ombra.char import characteriser as char
from ombra.char import step
from ombra.char.grid import SLEWS, Corner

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
    # 0.8 of its limit against 0.7, where the other row has the larger change and sorts last
    rows = [(("INV_X1", "A", "fall", (0, 0)), "delay", 0.1004, 0.1, 0.0005),
            (("INV_X1", "A", "rise", (6, 1)), "delay", 0.2007, 0.2, 0.001)]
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
        step._plan(cell, stored, step.LIGHT_LOADS)
    with pytest.raises(char.CharError, match="no arc from A"):
        step._plan(cell, json.loads('{"arcs": []}'), step.LIGHT_LOADS)


# the step rule, on a stand-in for ngspice

CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25)
SHARE = char.STEPS_AN_EDGE


def _job(slews, leakage=False, scale=1.0):
    points = [char.Point("A", "rise", (), slew, 0) for slew in slews]
    arcs = {"A": char.Arc("A", "negative_unate", ((),))}
    job = char.Job("INV_X1", CORNER, None, [], ["A"], arcs, points, leakage)
    job.step_scale = scale
    return job


def _row(transition):
    """One transient's measurements with the given 20% to 80% output transition in s."""
    first = 0.2e-9
    return [0.1e-9, 0.25e-9, first, first + transition, 0, 0, 0, 0, 0, 0, 0, 0, 1.2, 2e-9]


class Bench:
    """Stands in for ngspice: each point's transition is its edge at the step it was run with."""

    def __init__(self, edges):
        self.edges = edges
        self.calls = []

    def __call__(self, jobs):
        self.calls.append([len(job.points) for job in jobs])
        rows = []
        for job in jobs:
            if job.leakage:
                rows.append([[1.0], [1.0]])
                continue
            rows.append([_row(self.edges(point, step)) for point, step in zip(job.points, job.steps)])
        return rows


def _ramp(slew):
    return SLEWS[slew] / 0.6 * 1e-9


def test_point_with_an_edge_longer_than_its_ramp_runs_once():
    job = _job([0])
    bench = Bench(lambda point, step: 0.6 * 2 * _ramp(point.slew))
    char.settle([job], bench)
    assert bench.calls == [[1]]
    assert job.steps == [pytest.approx(_ramp(0) / SHARE)]


def test_point_with_a_short_edge_is_run_again_on_its_edge():
    job = _job([3])
    edge = _ramp(3) / 4
    bench = Bench(lambda point, step: 0.6 * edge if step < _ramp(3) / SHARE else 0.6 * edge * 1.02)
    rows, = char.settle([job], bench)
    assert bench.calls == [[1], [1]]
    assert job.steps == [pytest.approx(edge * 1.02 / SHARE)]
    assert rows[0][3] - rows[0][2] == pytest.approx(0.6 * edge)


@pytest.mark.parametrize("ratio, again", [(0.999, False), (1.001, True)])
def test_step_just_inside_and_just_past_the_edge_over_one_step_fewer(ratio, again):
    job = _job([2])
    edge = _ramp(2) / SHARE * (SHARE - 1) / ratio
    bench = Bench(lambda point, step: 0.6 * edge)
    char.settle([job], bench)
    assert len(bench.calls) == (2 if again else 1)


def test_half_the_step_halves_the_first_run_and_the_rerun():
    job = _job([4], scale=0.5)
    edge = _ramp(4) / 10
    bench = Bench(lambda point, step: 0.6 * edge)
    char.settle([job], bench)
    assert len(bench.calls) == 2
    assert job.steps == [pytest.approx(edge / (2 * SHARE))]


@pytest.mark.parametrize("order", [0, 1])
def test_reruns_land_on_their_own_points_in_either_order(order):
    edges = {1: _ramp(1) * 2, 5: _ramp(5) / 8}
    slews = [1, 5] if order == 0 else [5, 1]
    first, second = _job(slews), _job(list(reversed(slews)))
    bench = Bench(lambda point, step: 0.6 * edges[point.slew])
    outcome = char.settle([first, second], bench)
    assert bench.calls == [[2, 2], [1, 1]]
    for job, rows in zip((first, second), outcome):
        for point, step, row in zip(job.points, job.steps, rows):
            assert row[3] - row[2] == pytest.approx(0.6 * edges[point.slew])
            expected = _ramp(1) / SHARE if point.slew == 1 else edges[5] / SHARE
            assert step == pytest.approx(expected)


def test_edge_that_keeps_shrinking_fails_after_the_last_run():
    job = _job([6])
    bench = Bench(lambda point, step: 0.6 * step * 10)
    with pytest.raises(char.CharError, match=f"after {char.RUNS} runs"):
        char.settle([job], bench)
    assert len(bench.calls) == char.RUNS


def test_leakage_jobs_run_once_and_are_not_measured():
    leakage = _job([], leakage=True)
    bench = Bench(lambda point, step: 0.6 * _ramp(point.slew))
    outcome = char.settle([leakage, _job([0])], bench)
    assert bench.calls == [[0, 1]]
    assert outcome[0] == [[1.0], [1.0]]


def test_missing_measurement_fails():
    job = _job([0])
    with pytest.raises(char.CharError, match="missing or not finite"):
        char.settle([job], lambda jobs: [[_row(1e-11)[:-1]]])


def test_deck_runs_each_point_at_its_own_step():
    job = _job([0, 6])
    job.steps = [1.5e-12, 7e-11]
    lines = [line for line in char.transient_lines(job, 0, job.points[0]) +
             char.transient_lines(job, 1, job.points[1]) if line.startswith("tran ")]
    assert [line.split()[1] for line in lines] == ["1.500e-12", "7.000e-11"]
