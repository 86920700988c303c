import dataclasses
import io
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from ombra.char import bias
from ombra.char import characteriser as char
from ombra.char.grid import TYPICAL, corners
from ombra.char.liberty import lookup

LIBERTY = ROOT / "lib" / f"ombra_tile_{TYPICAL}.lib"
SLEW_NS, LOAD_PF = 0.0966, 0.0234


def ps(zero, forward, reverse):
    return {"zero": zero * 1e-12, "forward": forward * 1e-12, "reverse": reverse * 1e-12}


def swapped(by_point):
    return {**by_point, "forward": by_point["reverse"], "reverse": by_point["forward"]}


@pytest.fixture(scope="module")
def bench_root(tmp_path_factory):
    """The bench cells' sources and signoff/ombra.toml, with nothing built."""
    root = tmp_path_factory.mktemp("bias")
    (root / "signoff").mkdir()
    (root / "cells").mkdir()
    shutil.copy(ROOT / "signoff" / "ombra.toml", root / "signoff")
    for name in bias.BENCH_CELLS:
        shutil.copy(ROOT / "cells" / f"{name}.yaml", root / "cells")
    return root


@pytest.fixture(scope="module")
def bench_cells(bench_root):
    return char.load_cells(bench_root, list(bias.BENCH_CELLS), area=False)


@pytest.fixture(scope="module")
def inverter(bench_root):
    return char.load_cells(bench_root, ["INV_X1"], area=False)


def values_of(cells, delay=100e-12):
    return {run.tag: delay for run in bias.runs(cells)}


# the committed deck

def test_committed_deck_is_the_generated_one():
    assert (ROOT / bias.DECK).read_text() == bias.deck_text(ROOT)


def test_deck_is_generated_from_the_sources_alone(bench_root):
    assert (ROOT / bias.DECK).read_text() == bias.deck_text(bench_root)


# least and slowest

@pytest.mark.parametrize("values", [{"a": 5.0, "b": 2.0}, {"b": 2.0, "a": 5.0}],
                         ids=["least last", "least first"])
def test_least_picks_the_least_value(values):
    assert bias.least(values) == ("b", 2.0)


@pytest.mark.parametrize("order", [1, -1], ids=["slowest first", "slowest last"])
def test_slowest_picks_the_greatest_zero_bias_delay(order):
    arcs = [(("A", (("B", 1),)), ps(120, 100, 130)), (("B", (("A", 1),)), ps(110, 108, 140))]
    assert bias.slowest(dict(arcs[::order])) == ("A", (("B", 1),))


@pytest.mark.parametrize("order", [1, -1], ids=["slowest first", "slowest last"])
def test_worst_delay_takes_the_slowest_arc_and_state(order):
    arcs = [(("A", (("B", 1),)), ps(120, 100, 130)), (("B", (("A", 1),)), ps(110, 108, 140))]
    by_arc = dict(arcs[::order])
    assert bias.worst_delay(by_arc, "zero") == pytest.approx(120e-12)
    assert bias.worst_delay(by_arc, "forward") == pytest.approx(108e-12)
    assert bias.worst_delay(by_arc, "reverse") == pytest.approx(140e-12)


def sweep(values):
    return {round(-0.1 * index, 2): value for index, value in enumerate(values)}


@pytest.mark.parametrize("order", [1, -1], ids=["deepest last", "deepest first"])
@pytest.mark.parametrize("values, vpw, place", [
    ([9.0, 7.0, 5.0, 6.0, 8.0], -0.2, "inside"),
    ([9.0, 7.0, 6.0, 5.5, 5.0], -0.4, "deepest end"),
    ([5.0, 7.0, 6.0, 8.0, 9.0], 0.0, "forward end"),
    ([9.0, 5.0, 5.0, 6.0, 8.0], -0.2, "inside"),
], ids=["inside", "deepest end", "forward end", "a tie takes the deeper"])
def test_least_bias_is_found_and_placed(values, vpw, place, order):
    by_vpw = dict(list(sweep(values).items())[::order])
    assert bias.least_bias(by_vpw) == (vpw, 5.0, place)


def test_least_bias_of_a_short_sweep_fails():
    with pytest.raises(bias.BiasError, match="a sweep of 2 points has no inside"):
        bias.least_bias({0.0: 1.0, -0.1: 0.5})


def static(power, vdd=0.0, vnw=0.0, vpw=0.0, gate=0.0):
    return bias.Static(power, vdd, vnw, vpw, gate)


def test_mean_static_takes_each_figure_apart():
    found = bias.mean_static({"0": static(10, 1, 2, 3, 4), "1": static(30, 3, -6, 5, 0)})
    assert found == bias.Static(20, 2, -2, 4, 2)


def test_mean_static_of_no_state_fails():
    with pytest.raises(bias.BiasError, match="no input state"):
        bias.mean_static({})


def test_least_of_nothing_fails():
    with pytest.raises(bias.BiasError, match="nothing to take the least of"):
        bias.least({})


def test_slowest_of_nothing_fails():
    with pytest.raises(bias.BiasError, match="no arc to choose the slowest from"):
        bias.slowest({})


# the figures on a hand-built table

# each cell and edge's slowest arc at zero bias is neither the slowest at forward nor at reverse
# bias, and it comes first in one cell and last in the other
TABLE = {
    ("NAND2_X1", "rise"): {("A", (("B", 1),)): ps(100, 92, 110), ("B", (("A", 1),)): ps(98, 97, 112)},
    ("NAND2_X1", "fall"): {("A", (("B", 1),)): ps(80, 76, 86), ("B", (("A", 1),)): ps(79, 78, 90)},
    ("AOI21_X1", "rise"): {("B", (("A1", 0), ("A2", 0))): ps(119, 115, 131),
                           ("A1", (("A2", 1), ("B", 0))): ps(120, 111, 126)},
    ("AOI21_X1", "fall"): {("B", (("A1", 0), ("A2", 0))): ps(59.5, 58, 70),
                           ("A1", (("A2", 1), ("B", 0))): ps(60, 54, 69)},
}
CURRENTS = {"nmos": {"zero": 400.0, "forward": 440.0, "reverse": 370.0},
            "pmos": {"zero": 150.0, "forward": 159.0, "reverse": 144.0}}


def test_shifts_of_each_cell_and_edge():
    expected = {("NAND2_X1", "rise"): (8.0, 10.0),    # (100 - 92) / 100, (110 - 100) / 100
                ("NAND2_X1", "fall"): (5.0, 7.5),     # (80 - 76) / 80, (86 - 80) / 80
                ("AOI21_X1", "rise"): (7.5, 5.0),     # (120 - 111) / 120, (126 - 120) / 120
                ("AOI21_X1", "fall"): (10.0, 15.0)}   # (60 - 54) / 60, (69 - 60) / 60
    found = bias.shifts(TABLE)
    assert set(found) == set(expected)
    for key, (speedup, slowdown) in expected.items():
        assert found[key]["speedup"] == pytest.approx(speedup, abs=1e-9), key
        assert found[key]["slowdown"] == pytest.approx(slowdown, abs=1e-9), key


def test_spec_figures_of_the_table():
    figures = bias.spec_figures(TABLE, CURRENTS)
    assert list(figures) == list(bias.FIGURES)
    expected = {"fbb_speedup_pct": 5.0,     # NAND2_X1 fall
                "rbb_slowdown_pct": 5.0,    # AOI21_X1 rise
                "nmos_fbb_gain_pct": 10.0,  # (440 - 400) / 400
                "nmos_rbb_loss_pct": 7.5,   # (400 - 370) / 400
                "pmos_fbb_gain_pct": 6.0,   # (159 - 150) / 150
                "pmos_rbb_loss_pct": 4.0}   # (150 - 144) / 150
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-9), name


def test_swapped_points_turn_every_figure_negative():
    table = {key: {arc: swapped(by_point) for arc, by_point in by_arc.items()}
             for key, by_arc in TABLE.items()}
    currents = {device: swapped(by_point) for device, by_point in CURRENTS.items()}
    figures = bias.spec_figures(table, currents)
    expected = {"fbb_speedup_pct": -15.0,     # AOI21_X1 fall, (60 - 69) / 60
                "rbb_slowdown_pct": -10.0,    # AOI21_X1 fall, (54 - 60) / 60
                "nmos_fbb_gain_pct": -7.5,
                "nmos_rbb_loss_pct": -10.0,
                "pmos_fbb_gain_pct": -4.0,
                "pmos_rbb_loss_pct": -6.0}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-9), name


def test_spec_figures_of_an_empty_table_fail():
    with pytest.raises(bias.BiasError):
        bias.spec_figures({}, CURRENTS)


# missing and garbled output

@pytest.mark.parametrize("text, words", [
    ("delay_x = abc\n", "unreadable value 'delay_x = abc'"),
    ("delay_x = $&half\n", "unreadable value 'delay_x = $&half'"),
    ("current_nmos_zero_ua = nan\n", "'current_nmos_zero_ua = nan' is not a finite number"),
    ("delay_x = inf\n", "'delay_x = inf' is not a finite number"),
], ids=["word", "ngspice variable", "nan", "inf"])
def test_garbled_value_fails(text, words):
    with pytest.raises(bias.BiasError, match=re.escape(f"run.log: {words}")):
        bias.printed(f"delay_y = 1.2e-10\n{text}", "run.log")


def test_printed_reads_meas_and_echo_lines():
    text = ("delay_inv_x1_a_rise_s_zero    =  1.190000e-10 targ=  3.00e-10 trig=  1.81e-10\n"
            "current_pmos_reverse_ua = 1.234e+02\n"
            "Note: no compatibility mode selected!\n")
    assert bias.printed(text) == {"delay_inv_x1_a_rise_s_zero": 1.19e-10,
                                  "current_pmos_reverse_ua": 123.4}


def test_missing_delay_fails(inverter):
    values = values_of(inverter)
    del values["delay_inv_x1_a_fall_s_reverse"]
    with pytest.raises(bias.BiasError, match="run.log: no delay_inv_x1_a_fall_s_reverse$"):
        bias.delays(values, inverter, where="run.log")


@pytest.mark.parametrize("delay", [0.0, -10e-12, bias.STOP_NS * 1e-9, 2e-9],
                         ids=["zero", "negative", "at the stop", "past the stop"])
def test_delay_outside_the_window_fails(inverter, delay):
    values = {**values_of(inverter), "delay_inv_x1_a_rise_s_forward": delay}
    words = f"delay_inv_x1_a_rise_s_forward = {delay:g} s lies outside the window"
    with pytest.raises(bias.BiasError, match=re.escape(words)):
        bias.delays(values, inverter)


@pytest.mark.parametrize("delay", [1e-15, bias.STOP_NS * 1e-9 * (1 - 1e-6)],
                         ids=["after the start", "before the stop"])
def test_delay_just_inside_the_window_is_kept(inverter, delay):
    values = {**values_of(inverter), "delay_inv_x1_a_rise_s_forward": delay}
    table = bias.delays(values, inverter)
    assert table["INV_X1", "rise"]["A", ()]["forward"] == delay


def test_current_missing_fails():
    values = {f"current_{device}_{point.name}_ua": 100.0
              for device in ("nmos", "pmos") for point in bias.POINTS}
    del values["current_pmos_forward_ua"]
    with pytest.raises(bias.BiasError, match="run.log: no current_pmos_forward_ua$"):
        bias.currents(values, where="run.log")


@pytest.mark.parametrize("current", [-150.0, 0.0])
def test_current_of_the_wrong_sign_fails(current):
    values = {f"current_{device}_{point.name}_ua": 100.0
              for device in ("nmos", "pmos") for point in bias.POINTS}
    values["current_nmos_reverse_ua"] = current
    with pytest.raises(bias.BiasError, match=re.escape(
            f"current_nmos_reverse_ua = {current:g} flows the wrong way")):
        bias.currents(values)


# the post script

def run_log(cells, folder):
    """A run.log as ngspice prints the bench, with chosen delays and currents."""
    by_cell = {cell.name: cell for cell in cells}
    nand_slowest = (by_cell["NAND2_X1"].arcs[-1].pin, by_cell["NAND2_X1"].arcs[-1].states[-1])
    oai_slowest = (by_cell["OAI211_X1"].arcs[0].pin, by_cell["OAI211_X1"].arcs[0].states[0])
    lines = ["", "Circuit: * bias bench", ""]
    for run in bias.runs(cells):
        figures = ps(100, 95, 106)
        if (run.cell, run.edge) == ("NAND2_X1", "fall") and (run.pin, run.state) == nand_slowest:
            figures = ps(130, 126.1, 137.8)
        if (run.cell, run.edge) == ("OAI211_X1", "rise") and (run.pin, run.state) == oai_slowest:
            figures = ps(150, 142.5, 153)
        lines.append(f"{run.tag:<40} =  {figures[run.point]:.6e} targ=  3.00e-10 trig=  1.81e-10")
    for device, by_point in CURRENTS.items():
        lines += [f"current_{device}_{point}_ua = {value:.6e}" for point, value in by_point.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


POSTED = {"nand2_x1_fall_fbb_speedup_pct": 3.0,    # (130 - 126.1) / 130
          "nand2_x1_fall_rbb_slowdown_pct": 6.0,   # (137.8 - 130) / 130
          "oai211_x1_rise_fbb_speedup_pct": 5.0,   # (150 - 142.5) / 150
          "oai211_x1_rise_rbb_slowdown_pct": 2.0,  # (153 - 150) / 150
          "inv_x1_rise_fbb_speedup_pct": 5.0,
          "inv_x1_rise_rbb_slowdown_pct": 6.0,
          "fbb_speedup_pct": 3.0,
          "rbb_slowdown_pct": 2.0,
          "nmos_fbb_gain_pct": 10.0,
          "pmos_fbb_gain_pct": 6.0,
          "nmos_rbb_loss_pct": 7.5,
          "pmos_rbb_loss_pct": 4.0}


def posted(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_post_without_run_log_fails(bench_root, tmp_path):
    with pytest.raises(bias.BiasError, match=re.escape(f"{tmp_path / 'run.log'} is missing")):
        bias.post(bench_root, tmp_path)


def test_post_prints_the_figures_of_a_run(bench_root, bench_cells, tmp_path):
    run_log(bench_cells, tmp_path)
    out = io.StringIO()
    bias.post(bench_root, tmp_path, out)
    figures = posted(out.getvalue())
    assert len(figures) == len(bias.BENCH_CELLS) * 2 * (2 + len(bias.POINTS)) + len(bias.FIGURES)
    for name, value in POSTED.items():
        assert figures[name] == value, name


def test_post_of_a_run_log_without_currents_fails(bench_root, bench_cells, tmp_path):
    run_log(bench_cells, tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().partition("current_")[0])
    with pytest.raises(bias.BiasError, match=re.escape(f"{log}: no current_nmos_zero_ua")):
        bias.post(bench_root, tmp_path, io.StringIO())


def post_command(folder, root=ROOT):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-m", "ombra.char.bias", "--root", str(root), "post"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_post_command_without_run_log_exits_1(tmp_path):
    done = post_command(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr == f"ombra.char.bias: {tmp_path / 'run.log'} is missing\n"


def test_post_command_prints_the_figures(bench_root, bench_cells, tmp_path):
    run_log(bench_cells, tmp_path)
    done = post_command(tmp_path, bench_root)
    assert done.returncode == 0, done.stderr
    figures = posted(done.stdout)
    for name in bias.FIGURES:
        assert figures[name] == POSTED[name], name


# the sweep

@pytest.mark.parametrize("vdd, deepest", [(1.2, -0.45), (1.08, -0.55), (1.32, -0.30)])
def test_sweep_starts_at_the_deepest_reverse_bias_within_the_gate_limit(vdd, deepest):
    points = bias.sweep_points(vdd)
    assert points[0].vpw == pytest.approx(deepest, abs=1e-9)
    assert points[-1].vpw == pytest.approx(bias.SHIFT, abs=1e-9)

    # VNW is VDD - VPW: the first point stays within the limit, one step deeper passes it
    assert vdd - points[0].vpw <= bias.GATE_LIMIT + 1e-9
    assert vdd - (points[0].vpw - bias.SWEEP_STEP) > bias.GATE_LIMIT + 1e-9
    for point in points:
        assert point.vnw(vdd) == pytest.approx(vdd - point.vpw, abs=1e-9), point.name
        assert point.vnw(vdd) <= bias.GATE_LIMIT + 1e-9, point.name

    steps = [later.vpw - earlier.vpw for earlier, later in zip(points, points[1:])]
    assert steps == pytest.approx([bias.SWEEP_STEP] * len(steps), abs=1e-9)
    assert any(point.vpw == 0 for point in points)
    assert len({point.name for point in points}) == len(points)


# the bench against the typical Liberty

@pytest.fixture(scope="module")
def inverter_delays(extractable, tmp_path_factory):
    """INV_X1 extracted by signoff in the central copy and run by the bench at the typical corner."""
    folder = tmp_path_factory.mktemp("bias_inverter")
    cells = bias.prepared(extractable, ["INV_X1"], folder)
    typical = [corner for corner in corners(ROOT) if corner.name == TYPICAL]
    found, _ = bias.measure(cells, typical, folder / "runs", workers=1)
    assert [(measured.cell, measured.corner) for measured in found] == [("INV_X1", TYPICAL)]
    return {edge: found[0].delays["INV_X1", edge]["A", ()]["zero"] * 1e9 for edge in ("rise", "fall")}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_zero_bias_delay_matches_the_typical_liberty(inverter_delays, edge):
    table = lookup(LIBERTY, "INV_X1", "A", edge, SLEW_NS, LOAD_PF)
    print(f"INV_X1 {edge}: bench {inverter_delays[edge] * 1e3:.2f} ps, Liberty {table * 1e3:.2f} ps")
    assert inverter_delays[edge] == pytest.approx(table, rel=0.02)


def test_liberty_edges_lie_apart_by_more_than_the_tolerance(inverter_delays):
    rise = lookup(LIBERTY, "INV_X1", "A", "rise", SLEW_NS, LOAD_PF)
    fall = lookup(LIBERTY, "INV_X1", "A", "fall", SLEW_NS, LOAD_PF)
    assert inverter_delays["rise"] != pytest.approx(fall, rel=0.02)
    assert inverter_delays["fall"] != pytest.approx(rise, rel=0.02)


# ngspice that fails

def fake_ngspice(folder, body):
    path = folder / "ngspice"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return str(path)


def measure_with(inverter, folder, ngspice):
    cell = dataclasses.replace(inverter[0], netlist=folder / "INV_X1.spice",
                               ports=["A", "Y", "VDD", "VSS", "VNW", "VPW"])
    typical = [corner for corner in corners(ROOT) if corner.name == TYPICAL]
    return bias.measure([cell], typical, folder / "runs", workers=1, ngspice=ngspice)


@pytest.mark.parametrize("body, words", [
    ("echo 'delay_inv_x1_a_rise_s_zero = abc'", "unreadable value 'delay_inv_x1_a_rise_s_zero = abc'"),
    ("echo 'delay_inv_x1_a_rise_s_zero = nan'",
     "'delay_inv_x1_a_rise_s_zero = nan' is not a finite number"),
    ("echo 'Circuit: * INV_X1 delay at each bias point'", "no delay_inv_x1_a_rise_s_zero"),
], ids=["word", "nan", "nothing printed"])
def test_garbled_or_incomplete_output_fails(inverter, tmp_path, body, words):
    with pytest.raises(bias.BiasError, match=re.escape(f"INV_X1 at {TYPICAL}, zero: {words}")):
        measure_with(inverter, tmp_path, fake_ngspice(tmp_path, f"{body}\nexit 0"))


def echoes(inverter, leaving):
    lines = [f"echo '{run.tag} = 1.1e-10'" for run in bias.runs(inverter) if run.tag != leaving]
    if leaving:
        lines += [f"echo '{kind}_{point.name}_s{bits}_{unit} = 1.0'" for point in bias.POINTS
                  for bits in "01" for kind, unit in (("leakage", "pw"), ("vdd", "pa"), ("vnw", "pa"),
                                                      ("vpw", "pa"), ("gate", "pw"))]
    return "\n".join(lines)


@pytest.mark.parametrize("leaving, words", [
    ("delay_inv_x1_a_fall_s_reverse", "reverse: no delay_inv_x1_a_fall_s_reverse"),
    (None, "zero: no leakage_zero_s0_pw"),
], ids=["one delay", "every leakage"])
def test_output_short_of_a_value_fails(inverter, tmp_path, leaving, words):
    with pytest.raises(bias.BiasError, match=re.escape(f"INV_X1 at {TYPICAL}, {words}")):
        measure_with(inverter, tmp_path, fake_ngspice(tmp_path, f"{echoes(inverter, leaving)}\nexit 0"))


def test_ngspice_exiting_1_fails(inverter, tmp_path):
    with pytest.raises(bias.BiasError, match="ngspice failed on .*bench.sp; see its log"):
        measure_with(inverter, tmp_path,
                     fake_ngspice(tmp_path, "echo 'delay_inv_x1_a_rise_s_zero = 1e-10'\nexit 1"))


def test_missing_ngspice_fails(inverter, tmp_path):
    words = f"ngspice ('{tmp_path / 'none'}') is not on PATH"
    with pytest.raises(bias.BiasError, match=re.escape(words)):
        measure_with(inverter, tmp_path, str(tmp_path / "none"))


def test_post_without_signoff_dir_fails(bench_root, bench_cells, tmp_path, monkeypatch):
    run_log(bench_cells, tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bias.BiasError, match="SIGNOFF_DIR is not set"):
        bias.post(bench_root, out=io.StringIO())


def test_ngspice_named_relative_to_the_caller_runs(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo 'delay_x = 1e-10'\nexit 0")
    monkeypatch.chdir(tmp_path)
    output, _ = bias.run_deck("* deck\n.end\n", tmp_path / "run", ngspice="./ngspice")
    assert "delay_x = 1e-10" in output


# guidance from a hand-built sweep

POINTS = (bias.Point("m200", -0.2, 0.2), bias.Point("m100", -0.1, 0.1), bias.Point("zero", 0, 0),
          bias.Point("p100", 0.1, -0.1))


def cell_measured(corner, cell, leakage, forward):
    by_point = {name: {"0": static(value, vdd=10.0)} for name, value in leakage.items()}
    by_point["forward"] = {"0": forward}
    return bias.Measured(cell, corner.name, {}, by_point)


@pytest.fixture
def hot():
    return next(corner for corner in corners(ROOT) if corner.name != TYPICAL)


@pytest.mark.parametrize("order", [1, -1], ids=["inside first", "inside last"])
def test_guidance_tells_a_minimum_from_the_sweep_end(hot, order):
    cells = [cell_measured(hot, "INSIDE", {"m200": 8.0, "m100": 4.0, "zero": 5.0, "p100": 9.0},
                           static(20.0, vdd=100.0, vnw=-50.0)),
             cell_measured(hot, "END", {"m200": 2.0, "m100": 3.0, "zero": 5.0, "p100": 9.0},
                           static(10.0, vdd=30.0, vnw=-20.0))][::order]
    text = " ".join(bias.guidance(hot, cells, POINTS, cells))
    assert "INSIDE is least inside the sweep, at VPW -0.10 V" in text
    assert "to 1.60 times zero bias at -0.20 V" in text
    assert "END is least at the sweep's deepest end, -0.20 V, 0.40 times zero bias; that is the " \
        "end of the range run and not a minimum" in text
    assert "raises the VDD current 3.0 to 10.0 times and the net static power 2.0 to 4.0 times" \
        in text
    assert "VNW takes up to 50 pA a cell out of the cells" in text


def test_guidance_without_a_cell_at_the_corner_fails(hot):
    cell = cell_measured(hot, "INSIDE", {"m200": 8.0, "m100": 4.0, "zero": 5.0, "p100": 9.0},
                         static(20.0, vdd=100.0, vnw=-50.0))
    with pytest.raises(bias.BiasError, match="no cell was measured at"):
        bias.guidance(hot, [cell], POINTS, [dataclasses.replace(cell, corner="nokit")])


@pytest.mark.parametrize("value, text", [(6140.9, "6141"), (-2.44, "-2.4"), (-0.0023, "-0.0023"),
                                         (-0.00001, "-1e-05"), (0.0, "0"), (-0.0, "0")])
def test_picoamps_keep_small_currents_apart_from_zero(value, text):
    assert bias.picoamps(value) == text
