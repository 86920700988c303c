import os
import re
import subprocess

import pytest

from conftest import ROOT
from ombra.char import bias
from ombra.char import characteriser as char
from ombra.char.grid import TYPICAL, corners
from ombra.char import liberty
from ombra.char.liberty import parse_liberty

LIBERTY = ROOT / "lib" / f"ombra_tile_{TYPICAL}.lib"
FORWARD = bias.POINTS[1]



@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in corners(ROOT) if corner.name == TYPICAL)


@pytest.fixture(scope="module")
def inverter(extractable, typical, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_study")
    cells = bias.prepared(extractable, ["INV_X1"], folder / "extract")
    found, currents, _ = bias.measure(cells, [typical], folder / "runs", workers=2, devices=True)
    return cells[0], found[0], currents[TYPICAL], folder


@pytest.fixture(scope="module")
def hot_inverter(extractable, tmp_path_factory):
    """INV_X1 at the slow corner, where the p-well junctions leak enough that the VPW term of the
    static power lies well past the tolerance of the hand sum."""
    slow = next(corner for corner in corners(ROOT) if corner.name != TYPICAL)
    folder = tmp_path_factory.mktemp("bias_hot")
    cells = bias.prepared(extractable, ["INV_X1"], folder / "extract")
    found, _ = bias.measure(cells, [slow], folder / "runs", workers=2)
    return cells[0], found[0], slow, folder


def liberty_leakage(cell):
    library = parse_liberty(LIBERTY.read_text())
    group = library.get_groups("cell", cell)[0]
    found = {}
    for entry in group.get_groups("leakage_power"):
        when = str(entry["when"]).strip('"')
        found[when] = float(entry["value"])
    return found


def test_zero_bias_leakage_matches_the_liberty(inverter):
    _, measured, _, _ = inverter
    tables = liberty_leakage("INV_X1")
    ours = {"!A" if bits == "0" else "A": figures.power
            for bits, figures in measured.leakage["zero"].items()}
    assert set(ours) == set(tables)
    for when, power in tables.items():
        assert ours[when] == pytest.approx(power, rel=0.02), when


def second_deck(cell, corner, point, level, folder):
    """INV_X1 with its input at one level and one point, every source's current printed by
    ngspice."""
    models = char.kit_models() / "models"
    nodes = {"A": "a", "Y": "y", "VDD": "supply", "VSS": "0", "VNW": "nwell", "VPW": "pwell"}
    deck = "\n".join([
        f"* INV_X1 at {point.name} bias with its input at {level:g} V, source currents",
        *[f".lib {models / name} {section}" for name, section in char.model_libraries(corner)],
        f".temp {corner.temp:g}",
        f".include \"{cell.netlist}\"",
        f"xcell {' '.join(nodes[port] for port in cell.ports)} INV_X1",
        f"vsupply supply 0 {corner.vdd:g}",
        f"vnwell nwell 0 {point.vnw(corner.vdd):g}",
        f"vpwell pwell 0 {point.vpw:g}",
        f"va a 0 {level:g}",
        ".control", "op", "print i(vsupply) i(vnwell) i(vpwell) i(va)", ".endc", ".end", ""])
    output, _ = bias.run_deck(deck, folder / f"second_{point.name}")
    printed = dict(re.findall(r"^i\((\w+)\)\s*=\s*(\S+)", output, re.M))
    return {name: float(printed[name]) for name in ("vsupply", "vnwell", "vpwell", "va")}


@pytest.mark.parametrize("point, bits", [(bias.POINTS[1], "1"), (bias.POINTS[2], "0")],
                         ids=["forward, input high", "reverse, input low"])
def test_static_figures_match_a_hand_sum_from_a_second_deck(hot_inverter, point, bits):
    cell, measured, corner, folder = hot_inverter
    level = corner.vdd * int(bits)
    current = second_deck(cell, corner, point, level, folder)
    volts = {"vsupply": corner.vdd, "vnwell": point.vnw(corner.vdd), "vpwell": point.vpw,
             "va": level}
    terms = {name: -volts[name] * current[name] * 1e12 for name in volts}
    found = measured.leakage[point.name][bits]
    print(f"{point.name}, A={bits}: V*I in pW {terms}, bench {found}")

    # the VPW term alone must lie well past the tolerance, or leaving it out would pass
    assert abs(terms["vpwell"]) > 20 * 1e-4 * abs(found.power)
    assert found.power == pytest.approx(sum(terms.values()), rel=1e-4)
    assert found.vdd == pytest.approx(-current["vsupply"] * 1e12, rel=1e-4)
    assert found.vnw == pytest.approx(-current["vnwell"] * 1e12, rel=1e-4)
    assert found.vpw == pytest.approx(-current["vpwell"] * 1e12, rel=1e-4)
    assert found.gate == pytest.approx(terms["va"], rel=1e-4, abs=1e-9)


def test_lone_devices_lie_in_the_process_specification(inverter):
    _, _, currents, _ = inverter
    assert len(bias.device_check(currents)) == 2


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["twice", "half"])
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_lone_device_off_by_a_factor_of_two_fails(inverter, device, factor):
    _, _, currents, _ = inverter
    changed = {**currents, device: {**currents[device], "zero": currents[device]["zero"] * factor}}
    with pytest.raises(bias.BiasError, match=f"sg13_lv_{device}: .* outside the Process"):
        bias.device_check(changed)


def test_lone_device_missing_fails(inverter):
    _, _, currents, _ = inverter
    with pytest.raises(bias.BiasError, match="no zero-bias current of the lone sg13_lv_pmos"):
        bias.device_check({"nmos": currents["nmos"]})


def test_bias_option_refuses_a_cell_without_logic(extractable):
    done = subprocess.run(["python3", "-m", "ombra", "cell", "BIASTAP", "--bias", "--root",
                           str(extractable)], capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert done.returncode == 1
    assert "no logic cell among BIASTAP" in done.stderr


# the bench's INV_X1 figures against the Liberty

def liberty_delay(edge):
    return liberty.lookup(LIBERTY, "INV_X1", "A", edge, 0.0966, 0.0234) * 1e3


def post_log(folder, rise, fall, extra=""):
    path = folder / "post.log"
    path.write_text(f"inv_x1_fall_zero_ps = {fall}\ninv_x1_rise_zero_ps = {rise}\n{extra}")
    return path


@pytest.mark.parametrize("share", [0.981, 1.019])
def test_bench_within_two_percent_of_the_liberty_passes(tmp_path, share):
    path = post_log(tmp_path, liberty_delay("rise") * share, liberty_delay("fall") * share)
    assert len(bias.against_liberty(path, LIBERTY)) == 2


@pytest.mark.parametrize("edge,share", [("rise", 1.021), ("rise", 0.979),
                                        ("fall", 1.021), ("fall", 0.979)])
def test_bench_just_past_two_percent_fails(tmp_path, edge, share):
    figures = {"rise": liberty_delay("rise"), "fall": liberty_delay("fall")}
    figures[edge] *= share
    path = post_log(tmp_path, figures["rise"], figures["fall"])
    with pytest.raises(bias.BiasError, match=f"INV_X1 {edge}.*past 2%"):
        bias.against_liberty(path, LIBERTY)


def test_swapped_edges_fail(tmp_path):
    path = post_log(tmp_path, liberty_delay("fall"), liberty_delay("rise"))
    with pytest.raises(bias.BiasError, match="past 2%"):
        bias.against_liberty(path, LIBERTY)


@pytest.mark.parametrize("text,message", [
    ("inv_x1_rise_zero_ps = 119.3\n", "0 lines give inv_x1_fall_zero_ps"),
    ("inv_x1_rise_zero_ps = 119.3\ninv_x1_fall_zero_ps = abc\n", "unreadable value"),
    ("inv_x1_rise_zero_ps = 119.3\ninv_x1_fall_zero_ps = nan\n", "is not a delay"),
    ("inv_x1_rise_zero_ps = 119.3\ninv_x1_rise_zero_ps = 119.3\ninv_x1_fall_zero_ps = 108\n",
     "2 lines give inv_x1_rise_zero_ps"),
])
def test_garbled_or_missing_bench_lines_fail(tmp_path, text, message):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(bias.BiasError, match=message):
        bias.against_liberty(path, LIBERTY)


def test_missing_log_or_liberty_fails(tmp_path):
    with pytest.raises(bias.BiasError, match="is missing"):
        bias.against_liberty(tmp_path / "post.log", LIBERTY)
    path = post_log(tmp_path, 119.3, 108.1)
    with pytest.raises(bias.BiasError, match="no such Liberty file"):
        bias.against_liberty(path, tmp_path / "nokit.lib")


def test_bias_option_reads_the_corners_of_its_own_root(extractable, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    report = bias.cell_bias(extractable, "INV_X1", tmp_path / "bias", workers=2)
    assert report.count("bias        INV_X1 at ") == len(corners(ROOT))
