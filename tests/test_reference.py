import itertools
import json
import subprocess
import sys
from pathlib import Path

import pytest

from ombra import network, reference
from ombra.sizes import Sizes

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "cases" / "enumeration.json"
MEASURED = Sizes.measured()


def units(row):
    return {unit.gate: unit for unit in row}


def test_nand2_rows():
    netlist = network.netlist_of("!(a&b)")
    p, n = units(netlist.pmos), units(netlist.nmos)
    bare = netlist.bare()

    p_row = [(p["a"], False), (p["b"], True)]
    assert [unit.nodes(flipped) for unit, flipped in p_row] == [["y", "VDD"], ["VDD", "y"]]
    assert reference.relaxed_row(p_row, bare, MEASURED) == (
        1020, (("y", 0), ("VDD", 510), ("y", 1020)))

    n_row = [(n["a"], False), (n["b"], False)]
    assert [unit.nodes(flipped) for unit, flipped in n_row] == [["y", "n1"], ["n1", "VSS"]]
    assert reference.relaxed_row(n_row, bare, MEASURED) == (820, (("y", 0), ("VSS", 820)))


def test_aoi221_pull_up_without_a_break():
    netlist = network.netlist_of("!(a&b | c&d | e)")
    p = units(netlist.pmos)
    row = [(p["e"], True), (p["c"], True), (p["a"], True), (p["b"], False), (p["d"], False)]
    assert [node for unit, flipped in row for node in unit.nodes(flipped)] == [
        "VDD", "p2", "p2", "p1", "p1", "y", "y", "p1", "p1", "p2"]

    width, contacts = reference.relaxed_row(row, netlist.bare(), MEASURED)
    assert width == 5 * 510
    assert [x for _, x in contacts] == [0, 510, 1020, 1530, 2040, 2550]


def test_two_tracks_in_order_c_a_b():
    netlist = network.netlist_of("!(a&b | c)")
    p, n = units(netlist.pmos), units(netlist.nmos)
    p_row = [(p["c"], True), (p["a"], True), (p["b"], False)]
    n_row = [(n["c"], True), (n["a"], False), (n["b"], False)]

    width, p_contacts, n_contacts = reference.layout(netlist, p_row, n_row, MEASURED)
    assert p_contacts == (("VDD", 0), ("p1", 510), ("y", 1020), ("p1", 1530))
    assert n_contacts == (("VSS", 0), ("y", 510), ("VSS", 510 + 820))
    assert reference.segments(p_contacts + n_contacts) == {"y": (510, 1020), "p1": (510, 1530)}
    assert reference.crossing([(510, 1020), (510, 1530)], 340) == 2
    assert reference.geometry(netlist, p_row, n_row, MEASURED) == (1530, 2)


def test_gap_of_exactly_reach_crosses():
    assert reference.crossing([(0, 510), (850, 1020)], 340) == 2
    assert reference.crossing([(0, 510), (855, 1020)], 340) == 1

    netlist = network.netlist_of(["x = !(a)", "!(x)"])
    p, n = units(netlist.pmos), units(netlist.nmos)
    p_row = [(p["a"], False), (p["x"], True)]
    n_row = [(n["a"], True), (n["x"], False)]

    at_reach = Sizes.of(0.51, 0.82, 0.34)
    _, p_contacts, n_contacts = reference.layout(netlist, p_row, n_row, at_reach)
    assert reference.segments(p_contacts + n_contacts) == {"x": (0, 510), "y": (850, 1020)}
    assert reference.geometry(netlist, p_row, n_row, at_reach) == (1360, 2)

    beyond = Sizes.of(0.51, 0.82, 0.345)
    _, p_contacts, n_contacts = reference.layout(netlist, p_row, n_row, beyond)
    assert reference.segments(p_contacts + n_contacts) == {"x": (0, 510), "y": (855, 1020)}
    assert reference.geometry(netlist, p_row, n_row, beyond) == (1365, 1)


def test_inverter_needs_no_track():
    netlist = network.netlist_of("!(a)")
    assert reference.optima(netlist, MEASURED) == {
        "W": [510], "WH": [510, 0], "A": [0, 510, 0], "layouts": 4}


def test_tgm_break_in_one_row_widens_both():
    netlist = network.netlist_of("!(a&b)")
    p, n = units(netlist.pmos), units(netlist.nmos)
    n_row = [(n["a"], False), (n["b"], False)]

    unbroken = [(p["a"], False), (p["b"], True)]
    assert reference.layout(netlist, unbroken, n_row, MEASURED, "tgm") == (
        1020, (("y", 0), ("VDD", 510), ("y", 1020)), (("y", 0), ("VSS", 1020)))

    broken = [(p["a"], False), (p["b"], False)]
    assert reference.layout(netlist, broken, n_row, MEASURED, "tgm") == (
        1530, (("y", 0), ("VDD", 510), ("y", 1020), ("VDD", 1530)), (("y", 0), ("VSS", 1530)))
    assert reference.layout(netlist, broken, n_row, MEASURED)[0] == 1530
    assert reference.relaxed_row(n_row, netlist.bare(), MEASURED)[0] == 820


@pytest.mark.parametrize("offers", [
    [(1020, 3), (1530, 1)],
    [(1530, 1), (1020, 3)],
])
def test_least_key_in_either_order(offers):
    best = reference.Optimum(420)
    for width, m in offers:
        best.offer(width, m)
    assert best.result() == {
        "W": [1020], "WH": [1020, 3], "A": [1530 * 420, 1530, 1], "layouts": 2}


def test_empty_optimum_is_an_error():
    with pytest.raises(ValueError):
        reference.Optimum(420).result()


def test_invalid_rows():
    netlist = network.netlist_of("!(a&b)")
    p, n = units(netlist.pmos), units(netlist.nmos)
    n_row = [(n["a"], False), (n["b"], False)]
    with pytest.raises(ValueError, match="every unit"):
        reference.geometry(netlist, [(p["a"], False), (p["a"], True)], n_row, MEASURED)
    with pytest.raises(ValueError, match="gate sequences"):
        reference.geometry(netlist, [(p["b"], False), (p["a"], False)], n_row, MEASURED)


@pytest.mark.parametrize("stages, fingers, layouts", [
    (["!(a&b|c)"], None, 6 * 8 * 8),
    (["!(a&b&a)"], None, 6 * 2 * 8 * 8),
    (["!(a&b)"], {"a": 2}, 2 * 4 * 4),
])
def test_layout_count(stages, fingers, layouts):
    netlist = network.netlist_of(stages, fingers)
    for style in reference.STYLES:
        assert reference.optima(netlist, MEASURED, style)["layouts"] == layouts


@pytest.mark.parametrize("style", reference.STYLES)
def test_grouped_optima_match_every_layout(style):
    netlist = network.netlist_of("!(a&b&a | c)")
    best = reference.Optimum(MEASURED.pitch)
    for sequence in reference.gate_sequences(netlist):
        for p_row, n_row in itertools.product(reference.arrangements(netlist.pmos, sequence),
                                              list(reference.arrangements(netlist.nmos, sequence))):
            best.offer(*reference.geometry(netlist, p_row, n_row, MEASURED, style))
    assert reference.optima(netlist, MEASURED, style) == best.result()


def test_fixture_holds_current_small_entries():
    data = json.loads(FIXTURE.read_text())
    assert data["sizes"] == {"lt1": 510, "lt2": 820, "lds": 510, "pitch": 420, "reach": 340}
    small = [e for e in data["netlists"] if len(network.netlist_of(e["stages"]).pmos) <= 3]
    assert len(small) == 2 * (1 + 2 + 4) + 4
    for found in small:
        netlist = network.netlist_of(found["stages"], found["fingers"])
        expected = reference.optima(netlist, MEASURED, found["style"])
        assert {mode: found[mode] for mode in expected} == expected


@pytest.mark.parametrize("text", [
    None,
    "- name: [unclosed\n",
    "name: shared_a\nstages: ['!(a&b | a&c)']\n",
    "- name: broken\n  stages: ['!(a&)']\n",
    "- name: typo\n  stages: ['!(a&b)']\n  fingers: {q: 2}\n",
    "- name: no_fingers\n  stages: ['!(a&b)']\n  fingers: {a: 0}\n",
])
def test_writer_fails_on_bad_cases(tmp_path, text):
    cases = tmp_path / "placement.yaml"
    if text is not None:
        cases.write_text(text)
    out = tmp_path / "enumeration.json"
    run = subprocess.run([sys.executable, "-m", "ombra.reference", "--out", str(out),
                          "--cases", str(cases)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "placement.yaml" in run.stderr
    assert not out.exists()
