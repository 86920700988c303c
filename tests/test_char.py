import pytest

from ombra.char import characteriser as char
from ombra.place import network

TYPICAL = char.Corner("typ_1p20V_25C", "tt", 1.2, 25)


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_state_in_either_order(order):
    fast, slow = (("B", 0),), (("B", 1),)
    states = [(fast, [0.10, 0.20, 0.30, 0.40]), (slow, [0.11, 0.21, 0.31, 0.41])]
    if order:
        states.reverse()
    assert char.slowest(dict(states)) == [slow]


def test_states_slowest_at_different_points_are_both_kept():
    first, second = (("B", 0),), (("B", 1),)
    chosen = char.slowest({first: [0.1, 0.5], second: [0.2, 0.4]})
    assert sorted(chosen) == [first, second]


def test_no_state_fails():
    with pytest.raises(char.CharError, match="no side state"):
        char.slowest({})
    with pytest.raises(char.CharError, match="no side state"):
        char.slowest_at({}, (0, 0))
    with pytest.raises(char.CharError, match="no side state"):
        char.largest_capacitance({})


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_state_at_each_point_in_either_order(order):
    first, second = (("B", 0),), (("B", 1),)
    figures = [(first, {(0, 0): {"delay": 0.10}, (6, 6): {"delay": 0.52}}),
               (second, {(0, 0): {"delay": 0.11}, (6, 6): {"delay": 0.51}})]
    if order:
        figures.reverse()
    assert char.slowest_at(dict(figures), (0, 0)) == second
    assert char.slowest_at(dict(figures), (6, 6)) == first


@pytest.mark.parametrize("order", [0, 1])
def test_largest_capacitance_in_either_order(order):
    figures = [((("B", 0),), 0.0041), ((("B", 1),), 0.0043)]
    if order:
        figures.reverse()
    assert char.largest_capacitance(dict(figures)) == 0.0043


def test_aoi21_side_states():
    tree = network.parse("!(a1&a2 | b)")
    arcs = {arc.pin: arc for arc in char.arcs_of(["A1", "A2", "B"], tree)}
    assert arcs["A1"].states == ((("A2", 1), ("B", 0)),)
    assert len(arcs["B"].states) == 3
    assert all(arc.sense == "negative_unate" for arc in arcs.values())
    assert char.input_edge(arcs["B"], "rise") == (1, 0)


@pytest.mark.parametrize("text, words", [
    ("", "no result for run 0"),
    ("ombra 0 1.0 2.0\n", "missing measurement"),
    ("ombra 0 1.0 nan\n", "missing measurement"),
    ("ombra x 1.0 2.0\n", "unreadable line"),
    ("ombra 0 1.0 2.0 3.0\n", "no result for run 1"),
])
def test_missing_empty_or_garbled_output_fails(text, words):
    with pytest.raises(char.CharError, match=words):
        char.parse(text, 2 if "run 1" in words else 1, 3)


def _job(points, supply=None):
    arc = char.Arc("A", "negative_unate", ((),))
    job = char.Job("INV_X1", TYPICAL, None, [], ["A"], {"A": arc}, points)
    job.supply = supply if supply is not None else {(0,): 0.0, (1,): 0.0}
    return job


def test_crossing_after_the_window_is_no_figure():
    job = _job([char.Point("A", "rise", (), 0, 0)])
    row = [1e-10, 2e-10, 1.5e-10, 0.0, -1e-15, 0, -1e-15, 0, 1.2, 2.9e-9, 1e-12, 3e-9]
    assert char.measured(job, [row])[0]["complete"] is False
    row[3] = 2.9e-9
    figures = char.measured(job, [row])[0]
    assert figures["complete"] and figures["transition"] == pytest.approx(2.75)


# energy rows: charges in C, DC supply currents in A, output levels in V

def _energy_row(q_dd, q_nw, levels, t_in=0.5e-9, booked=3e-9):
    return [t_in, t_in + 1e-10, t_in + 0.5e-10, t_in + 1.5e-10, q_dd, q_nw, -5e-15, *levels,
            booked, 1e-12, booked * 1.2]


def _energy_fj(edge, row, supply=None):
    job = _job([char.Point("A", edge, (), 1, 1)], supply)
    return char.measured(job, [row])[0]["energy"] * 1e3


@pytest.mark.parametrize("edge, levels, expected", [
    ("rise", (0.03, 1.17), 1.2 * (35.0 - 23.4 * 1.14)),
    ("fall", (1.17, 0.03), 1.2 * 35.0),
], ids=["rise", "fall"])
def test_rise_edge_takes_the_load_charge_of_the_measured_swing(edge, levels, expected):
    row = _energy_row(-35e-15, 0.0, levels)
    assert _energy_fj(edge, row) == pytest.approx(expected, abs=1e-6)


def test_vnw_charge_counts_as_vdd_does():
    row = _energy_row(-30e-15, -2e-15, (1.2, 0.0))
    assert _energy_fj("fall", row) == pytest.approx(1.2 * 32.0, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_dc_supply_of_each_state_on_its_side_of_the_input_crossing_in_either_order(order):
    # A rises for a falling output: state (0,) before the input's 50% crossing, (1,) after it
    low, high = 1.0e-6, 4.0e-6
    supply = {(0,): high, (1,): low} if order else {(0,): low, (1,): high}
    row = _energy_row(-30e-15, 1e-15, (1.2, 0.0), t_in=0.5e-9, booked=3e-9)
    leaked = (supply[0,] * (0.5e-9 - char.LEAD) + supply[1,] * 2.5e-9) * 1e15
    assert _energy_fj("fall", row, supply) == pytest.approx(1.2 * (29.0 - leaked), abs=1e-6)


def test_missing_dc_supply_fails():
    row = _energy_row(-30e-15, 0.0, (1.2, 0.0))
    with pytest.raises(char.CharError, match="no DC supply current for the input state"):
        _energy_fj("fall", row, {(0,): 1e-9})
    job = _job([char.Point("A", "fall", (), 1, 1)])
    job.supply = None
    with pytest.raises(char.CharError, match="no DC supply current"):
        char.measured(job, [row])


@pytest.mark.parametrize("levels", [(0.0, float("nan")), (float("inf"), 1.2), (0.0,)],
                         ids=["nan", "inf", "missing"])
def test_missing_or_non_finite_swing_fails(levels):
    row = _energy_row(-35e-15, 0.0, levels)
    with pytest.raises(char.CharError, match="missing or not finite"):
        _energy_fj("rise", row)


def test_missing_row_fails():
    job = _job([char.Point("A", edge, (), 1, 1) for edge in ("rise", "fall")])
    row = _energy_row(-35e-15, 0.0, (0.0, 1.2))
    with pytest.raises(char.CharError, match="1 results for 2 runs"):
        char.measured(job, [row])


@pytest.fixture(scope="module")
def inverter(extractable):
    root = extractable
    results, worker, _ = char.characterise(root, ["INV_X1"], corner_names=[TYPICAL.name])
    return root, results[TYPICAL.name, "INV_X1"], worker


def _inverter_cell(root):
    cells = char.load_cells(root, ["INV_X1"])
    cells[0].netlist = root / "build" / "char" / "extracted" / "INV_X1.spice"
    cells[0].ports = char._netlist_ports(cells[0].netlist, "INV_X1")
    return cells[0]


def test_window_too_short_reads_no_crossing(inverter):
    root, _, _ = inverter
    cell = _inverter_cell(root)
    worker = char.Characteriser([cell], [TYPICAL], root / "build" / "short", workers=1)
    job = worker._job(cell, TYPICAL, [char.Point("A", "rise", (), 6, 6)])
    job.settings = [char.Setting(1e-11, 1.2e-10)]
    rows, _ = char.run(job, root / "build" / "short" / "run")
    assert char.measured(job, rows)[0]["complete"] is False


def test_window_from_the_lighter_load_is_caught_and_run_again(inverter, monkeypatch):
    # at the slow corner, INV_X1 at (0.0966 ns, 23.4 fF) given the window that the
    # unscaled edge of its 1 fF neighbour sets books far too little energy unless it runs again
    root, _, _ = inverter
    cell = _inverter_cell(root)
    slow = next(corner for corner in char.corners(root) if corner.name != TYPICAL.name)
    worker = char.Characteriser([cell], [slow], root / "build" / "lighter", workers=2)
    points = [char.Point("A", edge, (), 1, load) for edge in ("rise", "fall") for load in (0, 1)]
    right = worker._job(cell, slow, points)
    rows, = worker.run_transients([right])
    figures = char.measured(right, rows)
    lighter = {point.edge: values for point, values in zip(points, figures) if point.load == 0}

    def unscaled(point, known, own, vdd, scale=1.0):
        ramp = char.ramp_time(char.SLEWS[point.slew])
        neighbour = lighter[point.edge]
        return char.rule(ramp, neighbour["crossing"],
                         char.output_edge(neighbour["transition"]), scale=scale)

    monkeypatch.setattr(char, "estimate", unscaled)
    heavy = [point for point in points if point.load == 1]
    job = worker._job(cell, slow, heavy)
    rows, = worker.run_transients([job])
    assert job.runs == [2, 2]
    for point, values in zip(heavy, char.measured(job, rows)):
        reference = figures[points.index(point)]
        assert values["energy"] == pytest.approx(reference["energy"], abs=0.05e-3)
        assert values["delay"] == pytest.approx(reference["delay"], rel=0.005)


def test_inverter_tables_and_leakage(inverter):
    _, result, worker = inverter
    arc = result["arcs"][0]
    for edge in ("rise", "fall"):
        delays = arc[edge]["delay"]
        assert len(delays) == 7 and all(len(row) == 7 for row in delays)
        assert all(row[0] < row[-1] for row in delays)
    assert {entry["when"]["A"] for entry in result["leakage"]} == {0, 1}
    assert 0.001 < result["capacitance"]["A"]["rise"] < 0.02
    # every point once, and again after a probe or where its step or window was wrong
    assert worker.points["INV_X1"] == 98
    assert 98 <= worker.transients["INV_X1"] <= 98 * char.RUNS
    assert worker.transients["INV_X1"] >= 98 + worker.repeated["INV_X1"]


def test_missing_ngspice_fails(tmp_path):
    job = _job([char.Point("A", "rise", (), 0, 0)])
    job.netlist = tmp_path / "INV_X1.spice"
    job.ports = ["A", "Y", "VDD", "VSS", "VNW", "VPW"]
    with pytest.raises(char.CharError, match="is not on PATH"):
        char.run(job, tmp_path / "run", ngspice=str(tmp_path / "no-ngspice"))


def test_capacitance_of_the_largest_state_not_the_slowest():
    slow, fast = (("B", 0),), (("B", 1),)
    cell = char.Cell("X", "gate", ["A", "B"], "!(A&B)", None, 1.0)
    cell.arcs = [char.Arc("A", "negative_unate", (slow, fast))]
    worker = char.Characteriser([cell], [TYPICAL], "unused", workers=1)
    job = worker._job(cell, TYPICAL)
    job.supply = {state: 0.0 for state in ((0, 0), (0, 1), (1, 0), (1, 1))}
    rows = []
    for edge in ("rise", "fall"):
        for state, delay, charge in ((slow, 2e-10, -4.1e-15 * 1.2), (fast, 1e-10, -4.3e-15 * 1.2)):
            for s in range(7):
                for l in range(7):
                    job.points.append(char.Point("A", edge, state, s, l))
                    rows.append([1e-10, 1e-10 + delay, 1.1e-10, 1.2e-10, 0.0, 0.0, charge,
                                 1.2, 0.0, 1e-9, 1e-12, 5e-9])
    leakage = worker._job(cell, TYPICAL, leakage=True)
    result = worker._result(cell, TYPICAL, [(job, rows), (leakage, [[1e-11, 1e-11]] * 4)])
    assert result["capacitance"]["A"] == {"rise": pytest.approx(0.0043), "fall": pytest.approx(0.0043)}
    assert result["arcs"][0]["rise"]["delay"][1][1] == pytest.approx(0.2)


def test_leakage_counts_every_source_at_its_level():
    job = _job([])
    job.inputs = ["A", "B"]
    lines = char.leakage_lines(job)
    sums = [line for line in lines if line.startswith("let leak")]
    assert sums[0] == "let leak = -(i(vvdd) * 1.2 + i(vvnw) * 1.2)"
    assert sums[3] == "let leak = -(i(vvdd) * 1.2 + i(vvnw) * 1.2 + i(va) * 1.2 + i(vb) * 1.2)"
