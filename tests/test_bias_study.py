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

# saturation current at |VGS| = |VDS| = 1.2 V, uA/um, least and greatest (Process Specification,
# sections 2.1 and 2.2, IDSN013 and IDSP013)
SATURATION = {"nmos": (380, 600), "pmos": (170, 270)}


@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in corners(ROOT) if corner.name == TYPICAL)


@pytest.fixture(scope="module")
def inverter(extractable, typical, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_study")
    cells = bias.prepared(extractable, ["INV_X1"], folder / "extract")
    found, currents, _ = bias.measure(cells, [typical], folder / "runs", workers=2, devices=True)
    return cells[0], found[0], currents[TYPICAL], folder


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
    ours = {"!A" if bits == "0" else "A": figures[0]
            for bits, figures in measured.leakage["zero"].items()}
    assert set(ours) == set(tables)
    for when, power in tables.items():
        assert ours[when] == pytest.approx(power, rel=0.02), when


def test_port_currents_match_a_deck_of_their_own(inverter, typical):
    cell, measured, _, folder = inverter
    models = char.kit_models() / "models"
    nodes = {"A": "a", "Y": "y", "VDD": "supply", "VSS": "0", "VNW": "nwell", "VPW": "pwell"}
    deck = "\n".join([
        "* INV_X1 at forward bias with its input low, port currents",
        *[f".lib {models / name} {section}" for name, section in char.model_libraries(typical)],
        f".temp {typical.temp:g}",
        f".include \"{cell.netlist}\"",
        f"xcell {' '.join(nodes[port] for port in cell.ports)} INV_X1",
        f"vsupply supply 0 {typical.vdd:g}",
        f"vnwell nwell 0 {FORWARD.vnw(typical.vdd):g}",
        f"vpwell pwell 0 {FORWARD.vpw:g}",
        "va a 0 0",
        ".control", "op", "print i(vnwell) i(vpwell)", ".endc", ".end", ""])
    run = folder / "ports"
    run.mkdir()
    (run / ".spiceinit").write_text(char.spiceinit())
    (run / "ports.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "ports.sp"], cwd=run, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-400:]
    printed = dict(re.findall(r"^i\((\w+)\)\s*=\s*(\S+)", done.stdout, re.M))
    _, vnw, vpw = measured.leakage["forward"]["0"]
    assert vnw == pytest.approx(-float(printed["vnwell"]) * 1e12, rel=0.01)
    assert vpw == pytest.approx(-float(printed["vpwell"]) * 1e12, rel=0.01)


def test_lone_devices_lie_in_the_process_specification(inverter):
    _, _, currents, _ = inverter
    for device, (least, greatest) in SATURATION.items():
        assert least <= currents[device]["zero"] <= greatest, device


def test_saturation_range_tells_a_factor_of_two():
    for device, (least, greatest) in SATURATION.items():
        middle = (least + greatest) / 2
        assert not least <= middle * 2 <= greatest
        assert not least <= middle / 2 <= greatest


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
