import dataclasses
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


# the step rule

CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25)
SHARE = char.STEPS_AN_EDGE
AFTER = char.EDGES_AFTER


def _ramp(slew):
    return SLEWS[slew] / 0.6 * 1e-9


def _figures_at(crossing, edge, complete=True):
    return {"complete": complete, "crossing": crossing, "transition": edge * 0.6e9,
            "delay": 0.0}


@pytest.mark.parametrize("crossing, edge, end", [
    # a slow ramp into a fast output: the ramp ends 2.09 ns after the crossing, as for X-2
    (char.LEAD + _ramp(6) / 2, 0.05e-9, char.LEAD + _ramp(6)),
    # a fast ramp into a slow output
    (char.LEAD + 0.2e-9, 0.4e-9, char.LEAD + 0.2e-9 + AFTER * 0.4e-9),
], ids=["ramp", "edges"])
def test_booking_ends_at_the_later_of_ramp_and_edges(crossing, edge, end):
    ramp = _ramp(6) if edge < 0.1e-9 else _ramp(0)
    assert char.booked_until(ramp, crossing, edge) == pytest.approx(end, rel=1e-12)
    stop = char.rule(ramp, crossing, edge).stop
    assert stop == pytest.approx(end + char.MARGIN * edge, rel=1e-12)


@pytest.mark.parametrize("ratio, again", [(0.999, False), (1.001, True)])
def test_step_just_inside_and_just_past_the_edge_over_one_step_fewer(ratio, again):
    edge, ramp = 0.2e-9, _ramp(2)
    crossing = char.LEAD + ramp
    step = edge / (SHARE - 1) * ratio
    setting = char.Setting(step, char.booked_until(ramp, crossing, edge) * 2)
    better = char.judge(setting, ramp, _figures_at(crossing, edge))
    assert (better is not None) == again
    if again:
        assert better.step == pytest.approx(edge / SHARE)


@pytest.mark.parametrize("ratio, again", [(1.001, False), (0.999, True)])
def test_window_just_inside_and_just_past_the_booked_end(ratio, again):
    edge, ramp = 0.2e-9, _ramp(0)
    crossing = char.LEAD + 0.1e-9
    end = char.booked_until(ramp, crossing, edge)
    better = char.judge(char.Setting(edge / SHARE, end * ratio), ramp, _figures_at(crossing, edge))
    assert (better is not None) == again
    if again:
        assert better.stop == pytest.approx(end + char.MARGIN * edge)


def test_missing_crossing_stretches_the_window():
    setting = char.Setting(1e-12, 1e-9)
    better = char.judge(setting, _ramp(0), _figures_at(0, 0, complete=False))
    assert better == char.Setting(1e-12, 4e-9)


def test_fixed_step_is_judged_by_its_window_alone():
    edge, ramp = 0.02e-9, _ramp(1)
    crossing = char.LEAD + ramp / 2
    end = char.booked_until(ramp, crossing, edge)
    coarse = char.Setting(edge, end * 1.01)
    assert char.judge(coarse, ramp, _figures_at(crossing, edge), fixed=True) is None
    short = char.Setting(edge, end * 0.99)
    assert char.judge(short, ramp, _figures_at(crossing, edge), fixed=True).step == edge


def _known(**points):
    return {key: {"transition": edge * 0.6e9, "delay": delay * 1e9}
            for key, (edge, delay) in ((tuple(int(c) for c in name[1:]), value)
                                       for name, value in points.items())}


def test_estimate_from_the_lighter_load_by_the_load_ratio():
    # (0, 3) from (0, 2): the edge scaled by (64.8 + 2) / (39 + 2) fF, the step from the lighter
    # edge
    known = _known(p02=(300e-12, 150e-12))
    setting = char.estimate(char.Point("A", "rise", (), 0, 3), known, 0.002, 1.2)
    edge = 300e-12 * (0.0648 + 0.002) / (0.039 + 0.002)
    crossing = char.LEAD + _ramp(0) / 2 + 150e-12 + edge - 300e-12
    assert setting.step == pytest.approx(300e-12 / SHARE)
    end = char.booked_until(_ramp(0), crossing, edge)
    assert setting.stop == pytest.approx(end + char.MARGIN * edge)


def test_estimate_far_from_its_neighbour_is_a_probe():
    # (2, 1) from (2, 0): (23.4 + 2) / (1 + 2) is more than CLOSE, so the step from the lighter
    # edge would cost more than a probe
    known = _known(p20=(30e-12, 40e-12))
    setting = char.estimate(char.Point("A", "rise", (), 2, 1), known, 0.002, 1.2)
    assert (0.0234 + 0.002) / (0.001 + 0.002) > char.CLOSE
    assert setting == char.probe(_ramp(2), 0.0234, 1.2, setting.stop)
    assert setting.stop < char.probe(_ramp(2), 0.0234, 1.2).stop


def test_estimate_close_to_its_neighbours():
    # (3, 3) from (3, 2), (2, 3) and (2, 2): the table's shape, 110 * 150 / 100 ps
    known = _known(p32=(110e-12, 90e-12), p23=(150e-12, 120e-12), p22=(100e-12, 80e-12))
    setting = char.estimate(char.Point("A", "rise", (), 3, 3), known, 0.002, 1.2)
    edge, least = 110e-12 * 150 / 100, 150e-12
    crossing = char.LEAD + _ramp(3) / 2 + 120e-12 + edge - least
    assert setting.step == pytest.approx(least / SHARE)
    end = char.booked_until(_ramp(3), crossing, edge)
    assert setting.stop == pytest.approx(end + char.MARGIN * edge)


@pytest.mark.parametrize("order", [0, 1])
def test_estimate_takes_the_longer_neighbour_for_the_step_in_either_order(order):
    edges = [(200e-12, 50e-12), (150e-12, 40e-12)]
    if order:
        edges.reverse()
    known = _known(p32=edges[0], p23=edges[1], p22=(140e-12, 30e-12))
    setting = char.estimate(char.Point("A", "rise", (), 3, 3), known, 0.002, 1.2)
    assert setting.step == pytest.approx(200e-12 / SHARE)


def test_estimate_with_nothing_known_is_a_probe():
    setting = char.estimate(char.Point("A", "rise", (), 0, 6), {}, 0.002, 1.2)
    assert setting == char.probe(_ramp(0), 0.3, 1.2)
    assert setting.step == pytest.approx(setting.stop / char.PROBE_STEPS)


class Bench:
    """Stands in for ngspice: each point has a true crossing and edge; a run reports them
    when its window holds the 80% crossing."""

    def __init__(self, edges, delay=lambda point: 50e-12):
        self.edges = edges
        self.delay = delay
        self.calls = []

    def row(self, point, setting):
        ramp = _ramp(point.slew)
        t_in = char.LEAD + ramp / 2
        edge = self.edges(point)
        t_out = t_in + self.delay(point)
        first, last = t_out - 0.3 * edge, t_out + 0.3 * edge
        if last > setting.stop:
            t_out = first = last = 0.0
        booked = min(max(char.LEAD + ramp, t_out + AFTER * edge), setting.stop * 0.9999)
        return [t_in, t_out, first, last, -1e-14, 0.0, -2e-15, 0.0, 1.2, booked,
                setting.step, setting.stop]

    def __call__(self, jobs):
        self.calls.append(sorted((point.slew, point.load) for job in jobs for point in job.points))
        rows = []
        for job in jobs:
            if job.leakage:
                rows.append([[1e-11, 1e-11], [1e-11, 1e-11]])
                continue
            rows.append([self.row(point, char._setting(job, index))
                         for index, point in enumerate(job.points)])
        return rows


def _job(points, leakage=False, scale=1.0):
    arcs = {"A": char.Arc("A", "negative_unate", ((),))}
    job = char.Job("INV_X1", CORNER, None, [], ["A"], arcs,
                   [char.Point("A", "rise", (), s, l) for s, l in points], leakage)
    job.step_scale = scale
    return job


def _edge(point):
    return 20e-12 * (1 + point.slew) * (1 + 2 * point.load)


def test_points_run_after_their_lighter_and_faster_neighbours():
    job = _job([(1, 1), (0, 1), (1, 0), (0, 0)])
    bench = Bench(_edge)
    char.settle([job], bench)
    first = {point: min(n for n, call in enumerate(bench.calls) if point in call)
             for point in ((0, 0), (0, 1), (1, 0), (1, 1))}
    last = {point: max(n for n, call in enumerate(bench.calls) if point in call) for point in first}
    assert last[0, 0] < first[0, 1] and last[0, 0] < first[1, 0]
    assert max(last[0, 1], last[1, 0]) < first[1, 1]


def test_leakage_runs_first_and_gives_the_supply():
    job = _job([(0, 0)])
    bench = Bench(_edge)
    char.settle([job], bench)
    assert bench.calls[0] == []
    assert job.supply == {(0,): 1e-11, (1,): 1e-11}


def test_every_point_ends_on_a_setting_that_suits_its_edge():
    job = _job([(s, l) for s in range(3) for l in range(3)])
    bench = Bench(_edge)
    rows = char.settle([job], bench)[0]
    for point, setting, row in zip(job.points, job.settings, rows):
        ramp = _ramp(point.slew)
        alone = dataclasses.replace(job, points=[point])
        assert char.judge(setting, ramp, char.measured(alone, [row])[0]) is None
        assert setting.step <= _edge(point) / (SHARE - 1)


def test_deliberately_short_estimate_is_run_again(monkeypatch):
    # a window sized from the lighter load's unscaled edge ends while the load still charges
    def short(point, known, own, vdd, scale=1.0):
        edge = _edge(point) / 4
        return char.Setting(edge / SHARE, char.LEAD + _ramp(point.slew) / 2 + 50e-12 + 2 * edge)
    monkeypatch.setattr(char, "estimate", short)
    job = _job([(1, 1)])
    bench = Bench(_edge)
    char.settle([job], bench)
    assert job.runs == [2]
    assert job.settings[0].stop >= char.booked_until(_ramp(1), char.LEAD + _ramp(1) / 2 + 50e-12,
                                                      _edge(job.points[0]))


@pytest.mark.parametrize("order", [0, 1])
def test_reruns_land_on_their_own_points_in_either_order(order):
    points = [(0, 0), (3, 2)] if order == 0 else [(3, 2), (0, 0)]
    first, second = _job(points), _job(list(reversed(points)))
    bench = Bench(_edge)
    outcome = char.settle([first, second], bench)
    for job, rows in zip((first, second), outcome):
        for point, row in zip(job.points, rows):
            assert row[3] - row[2] == pytest.approx(0.6 * _edge(point))


def test_half_the_step_halves_every_setting():
    job, half = _job([(0, 0), (1, 0)]), _job([(0, 0), (1, 0)], scale=0.5)
    char.settle([job], Bench(_edge))
    char.settle([half], Bench(_edge))
    for whole, halved in zip(job.settings, half.settings):
        assert halved.step == pytest.approx(whole.step / 2)


def test_edge_that_keeps_shrinking_fails_after_the_last_run():
    job = _job([(6, 0)])

    class Shrinking(Bench):
        def row(self, point, setting):
            self.edges = lambda point: setting.step * 10
            return super().row(point, setting)

    bench = Shrinking(_edge)
    with pytest.raises(char.CharError, match=f"after {char.RUNS} runs"):
        char.settle([job], bench)
    assert job.runs == [char.RUNS]


def test_missing_measurement_fails():
    job = _job([(0, 0)])

    def launch(jobs):
        setting = char.Setting(1e-12, 1e-9)
        return [[[1e-11, 1e-11]] * 2 if job.leakage else
                [Bench(_edge).row(point, setting)[:-1] for point in job.points] for job in jobs]
    with pytest.raises(char.CharError, match="missing or not finite"):
        char.settle([job], launch)


def test_deck_runs_each_point_at_its_own_setting_with_ramp_breakpoints():
    job = _job([(0, 0), (6, 0)])
    job.settings = [char.Setting(1.5e-12, 1e-9), char.Setting(7e-11, 9e-9)]
    lines = (char.transient_lines(job, 0, job.points[0])
             + char.transient_lines(job, 1, job.points[1]))
    assert [line.split()[1:3] for line in lines if line.startswith("tran ")] == [
        ["1.500e-12", "1.000000e-09"], ["7.000e-11", "9.000000e-09"]]
    source = next(line for line in char.header(job) if line.startswith("va "))
    assert source.count("{tedge+ramp*") == char.RAMP_PIECES
    assert source.count("{tedge+ramp+ramp*") == char.AFTER_RAMP


def test_stretched_window_stays_stretched_when_run_again():
    job = _job([(0, 0)])
    job.window_scale = 10
    used = []

    class Recording(Bench):
        def row(self, point, setting):
            used.append(setting)
            return super().row(point, setting)

    char.settle([job], Recording(_edge))
    assert len(used) == 2
    ramp = _ramp(0)
    crossing = char.LEAD + ramp / 2 + 50e-12
    assert used[-1].stop == pytest.approx(10 * char.rule(ramp, crossing, _edge(job.points[0])).stop)


def test_own_capacitance_sums_the_wiring_on_y(tmp_path):
    netlist = tmp_path / "X.spice"
    netlist.write_text(".subckt X A Y VDD VSS\nCw0 A Y 1.5e-16\nCw1 Y VSS 2.5e-16\n"
                       "Cw2 A VSS 9e-16\n.ends X\n")
    assert char.own_capacitance(netlist) == pytest.approx(0.0004)


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(char.CharError, match="is missing"):
        char.own_capacitance(tmp_path / "none.spice")
    netlist = tmp_path / "X.spice"
    netlist.write_text("Cw0 A Y 1.5x\n")
    with pytest.raises(char.CharError, match="unreadable capacitor"):
        char.own_capacitance(netlist)
