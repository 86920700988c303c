import itertools
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ombra.place import network, reference

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "cases" / "enumeration.json"
MEASURED = reference.read_dimensions()


def units(row):
    return {unit.gate: unit for unit in row}


def test_nand2_rows():
    netlist = reference.circuit_of(["!(a&b)"])
    p, n = units(netlist.pmos), units(netlist.nmos)
    bare = netlist.bare()

    p_row = [(p["a"], False), (p["b"], True)]
    assert [unit.nodes(flipped) for unit, flipped in p_row] == [["Y", "VDD"], ["VDD", "Y"]]
    assert reference.relaxed_row(p_row, bare, MEASURED) == (
        1020, (("Y", 0), ("VDD", 510), ("Y", 1020)))

    n_row = [(n["a"], False), (n["b"], False)]
    assert [unit.nodes(flipped) for unit, flipped in n_row] == [["Y", "N1"], ["N1", "VSS"]]
    assert reference.relaxed_row(n_row, bare, MEASURED) == (820, (("Y", 0), ("VSS", 820)))


def test_aoi221_pull_up_without_a_break():
    netlist = reference.circuit_of(["!(a&b | c&d | e)"])
    p = units(netlist.pmos)
    row = [(p["e"], True), (p["c"], True), (p["a"], True), (p["b"], False), (p["d"], False)]
    assert [node for unit, flipped in row for node in unit.nodes(flipped)] == [
        "VDD", "P2", "P2", "P1", "P1", "Y", "Y", "P1", "P1", "P2"]

    width, contacts = reference.relaxed_row(row, netlist.bare(), MEASURED)
    assert width == 5 * 510
    assert [x for _, x in contacts] == [0, 510, 1020, 1530, 2040, 2550]


def test_two_tracks_in_order_c_a_b():
    netlist = reference.circuit_of(["!(a&b | c)"])
    p, n = units(netlist.pmos), units(netlist.nmos)
    p_row = [(p["c"], True), (p["a"], True), (p["b"], False)]
    n_row = [(n["c"], True), (n["a"], False), (n["b"], False)]

    width, p_contacts, n_contacts = reference.layout(netlist, p_row, n_row, MEASURED)
    assert p_contacts == (("VDD", 0), ("P1", 510), ("Y", 1020), ("P1", 1530))
    assert n_contacts == (("VSS", 0), ("Y", 510), ("VSS", 510 + 820))
    assert reference.segments(p_contacts + n_contacts) == {"Y": (510, 1020), "P1": (510, 1530)}
    assert reference.crossing([(510, 1020), (510, 1530)], 340) == 2
    assert reference.geometry(netlist, p_row, n_row, MEASURED) == (1530, 2)


def test_gap_of_exactly_reach_crosses():
    assert reference.crossing([(0, 510), (850, 1020)], 340) == 2
    assert reference.crossing([(0, 510), (855, 1020)], 340) == 1

    netlist = reference.circuit_of(["x = !(a)", "!(x)"])
    p, n = units(netlist.pmos), units(netlist.nmos)
    p_row = [(p["a"], False), (p["x"], True)]
    n_row = [(n["a"], True), (n["x"], False)]

    at_reach = reference.Dimensions(510, 820, 340, 420, 340)
    _, p_contacts, n_contacts = reference.layout(netlist, p_row, n_row, at_reach)
    assert reference.segments(p_contacts + n_contacts) == {"x": (0, 510), "Y": (850, 1020)}
    assert reference.geometry(netlist, p_row, n_row, at_reach) == (1360, 2)

    beyond = reference.Dimensions(510, 820, 345, 420, 340)
    _, p_contacts, n_contacts = reference.layout(netlist, p_row, n_row, beyond)
    assert reference.segments(p_contacts + n_contacts) == {"x": (0, 510), "Y": (855, 1020)}
    assert reference.geometry(netlist, p_row, n_row, beyond) == (1365, 1)


def test_inverter_needs_no_track():
    netlist = reference.circuit_of(["!(a)"])
    assert reference.optima(netlist, MEASURED) == {
        "W": [510], "WH": [510, 0], "A": [0, 510, 0], "layouts": 4}


def test_tgm_break_in_one_row_widens_both():
    netlist = reference.circuit_of(["!(a&b)"])
    p, n = units(netlist.pmos), units(netlist.nmos)
    n_row = [(n["a"], False), (n["b"], False)]

    unbroken = [(p["a"], False), (p["b"], True)]
    assert reference.layout(netlist, unbroken, n_row, MEASURED, "tgm") == (
        1020, (("Y", 0), ("VDD", 510), ("Y", 1020)), (("Y", 0), ("VSS", 1020)))

    broken = [(p["a"], False), (p["b"], False)]
    assert reference.layout(netlist, broken, n_row, MEASURED, "tgm") == (
        1530, (("Y", 0), ("VDD", 510), ("Y", 1020), ("VDD", 1530)), (("Y", 0), ("VSS", 1530)))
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
    netlist = reference.circuit_of(["!(a&b)"])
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
    netlist = reference.circuit_of(stages, fingers)
    for style in reference.STYLES:
        assert reference.optima(netlist, MEASURED, style)["layouts"] == layouts


@pytest.mark.parametrize("style", reference.STYLES)
def test_grouped_optima_match_every_layout(style):
    netlist = reference.circuit_of(["!(a&b&a | c)"])
    best = reference.Optimum(MEASURED.pitch)
    for sequence in reference.gate_sequences(netlist):
        for p_row, n_row in itertools.product(reference.arrangements(netlist.pmos, sequence),
                                              list(reference.arrangements(netlist.nmos, sequence))):
            best.offer(*reference.geometry(netlist, p_row, n_row, MEASURED, style))
    assert reference.optima(netlist, MEASURED, style) == best.result()


def test_fixture_holds_current_small_entries():
    data = json.loads(FIXTURE.read_text())
    assert data["sizes"] == {"lt1": 510, "lt2": 820, "lds": 510, "pitch": 420, "reach": 340}
    small = [e for e in data["netlists"] if len(reference.circuit_of(e["stages"]).pmos) <= 3]
    assert len(small) == 2 * (1 + 2 + 4) + 4
    for found in small:
        netlist = reference.circuit_of(found["stages"], found["fingers"])
        expected = reference.optima(netlist, MEASURED, found["style"])
        assert {mode: found[mode] for mode in expected} == expected


def _tree(text):
    return reference.tree_of(network.parse(text))


def test_read_once_function_counts():
    assert [len(reference.functions(n)) for n in range(1, 6)] == [1, 2, 4, 10, 24]
    assert reference.functions(2) == ["!(a&b)", "!(a|b)"]


@pytest.mark.parametrize("text, orders, classes", [
    ("!(a&b&c)", 6, 1),
    ("!(a&b | c)", 4, 2),
    ("!((a|b) & c)", 4, 2),
    ("!(a&b&c | d)", 12, 2),
])
def test_series_orders_of_small_functions(text, orders, classes):
    found, kept = reference.netlist_classes(_tree(text))
    assert (len(found), len(kept)) == (orders, classes)


def test_series_orders_permute_the_dual_too():
    # the '|' node is series in the pull-up, so both of its orders are kept
    found = [reference.text_of(tree) for tree in reference.series_orders(_tree("!(a|b)"))]
    assert found == ["!(a|b)", "!(b|a)"]
    p_rows = [[(d.gate, d.source, d.drain) for d in reference.circuit_of([text]).pmos]
              for text in found]
    assert p_rows == [[("a", "Y", "P1"), ("b", "P1", "VDD")],
                      [("b", "Y", "P1"), ("a", "P1", "VDD")]]


def test_repeated_input_merges_only_identical_subtrees():
    found, kept = reference.netlist_classes(_tree("!(a&b&a)"))
    assert sorted(reference.text_of(tree) for tree in found) == [
        "!(a&a&b)", "!(a&b&a)", "!(b&a&a)"]
    assert len(kept) == 3

    found, kept = reference.netlist_classes(_tree("!(a&b | a&c)"))
    assert (len(found), len(kept)) == (8, 4)
    merged = [reference.class_text(_tree(text)) for text in ("!(a&b | a&c)", "!(a&c | a&b)")]
    apart = [reference.class_text(_tree(text)) for text in ("!(a&b | c&a)", "!(b&a | a&c)")]
    assert merged[0] == merged[1] and apart[0] != apart[1]


def test_contact_rule_on_nand2():
    netlist = reference.circuit_of(["!(a&b)"])
    p_nets = {net for d in netlist.pmos for net in d.nodes()}
    n_nets = {net for d in netlist.nmos for net in d.nodes()}
    assert p_nets == {"Y", "VDD"} and p_nets <= netlist.contacted()
    assert n_nets - netlist.contacted() == {"N1"} and netlist.bare() == {"N1"}


@pytest.mark.parametrize("stages, fingers, bare", [
    (["!(a&b&c)"], None, {"N1", "N2"}),
    (["!(a&b | a&c)"], None, {"N1", "N2"}),
    (["!(a&b)"], {"a": 2}, set()),
    (["x = !(a&b)", "!(x)"], None, {"N1"}),
    (["!((a|b) & (c|d))"], None, {"P1", "P2"}),
])
def test_contact_rule_cases(stages, fingers, bare):
    # a finger node, terminals in both rows and more than two terminals are contacted
    assert reference.circuit_of(stages, fingers).bare() == bare


@pytest.mark.parametrize("gated, bare", [(set(), {"m"}), ({"m"}, set())])
def test_gate_on_an_inner_net_contacts_it(gated, bare):
    devices = (reference.Device("n", "a", "Y", "m"), reference.Device("n", "b", "m", "VSS"))
    netlist = reference.Circuit((), devices, frozenset({"Y"}), frozenset(gated))
    assert netlist.bare() == bare


@pytest.mark.parametrize("fingers, plain, flipped", [
    (1, ["s", "d"], ["d", "s"]),
    (2, ["s", "d", "s"], ["d", "s", "d"]),
    (3, ["s", "d", "s", "d"], ["d", "s", "d", "s"]),
])
def test_finger_nodes(fingers, plain, flipped):
    device = reference.Device("n", "a", "s", "d", fingers)
    assert device.nodes() == plain and device.nodes(True) == flipped


def test_cases_reach_five_transistors_a_row():
    cases = reference.read_cases(reference.CASES)
    assert max(len(reference.circuit_of(c["stages"], c["fingers"]).pmos) for c in cases) == 5


def test_fixture_holds_every_series_order():
    data = json.loads(FIXTURE.read_text())
    entries = data["reordered"]
    assert sum(e["orders"] for e in entries if "name" not in e) == 1 + 4 + 20 + 128 + 840
    assert sum(e["count"] for e in entries if "name" not in e) == 1 + 2 + 6 + 22 + 90
    named = {e["name"]: (e["orders"], e["count"], "R" in e) for e in entries if "name" in e}
    assert named == {"shared_a": (8, 4, True), "shared_a_or_d": (24, 12, False),
                     "shared_a_dual": (8, 4, True), "shared_a_series": (3, 3, True),
                     "shared_a_and_b": (24, 24, False)}


def test_r_optimum_is_the_least_over_every_series_order():
    found = reference.reordered("!(a&b | c)", MEASURED)
    orders = ["!((a&b)|c)", "!((b&a)|c)", "!(c|(a&b))", "!(c|(b&a))"]
    results = [reference.optima(reference.circuit_of([text]), MEASURED) for text in orders]
    assert results[0]["A"] != results[2]["A"]
    assert found["R"] == {"W": [1530], "WH": [1530, 2], "A": min(r["A"] for r in results),
                          "layouts": 4 * 384}
    assert found["count"] == 2 and found["orders"] == 4


@pytest.mark.parametrize("text", [
    None,
    "- name: [unclosed\n",
    "name: shared_a\nstages: ['!(a&b | a&c)']\n",
    "- name: broken\n  stages: ['!(a&)']\n",
    "- name: typo\n  stages: ['!(a&b)']\n  fingers: {q: 2}\n",
    "- name: no_fingers\n  stages: ['!(a&b)']\n  fingers: {a: 0}\n",
    "- name: six_in_series\n  stages: ['!(a&b&c&d&e&f)']\n",
    "- name: stage_named_as_input\n  stages: ['a = !(a&b)', '!(a)']\n",
    "- name: unnamed_stage\n  stages: ['!(a&b)', '!(c)']\n",
])
def test_writer_fails_on_bad_cases(tmp_path, text):
    cases = tmp_path / "placement.yaml"
    if text is not None:
        cases.write_text(text)
    out = tmp_path / "enumeration.json"
    run = subprocess.run([sys.executable, "-m", "ombra.place.reference", "--out", str(out),
                          "--cases", str(cases)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "placement.yaml" in run.stderr
    assert not out.exists()


# dimensions

MEASURED_TEXT = "L_T(1): 0.51\nL_T(2): 0.82\nL_T(3): 1.13\nL_DS: 0.51\npitch: 0.42\nreach: 0.34\n"


def _dimensions(tmp_path, text):
    path = tmp_path / "measured.yaml"
    path.write_text(text)
    return reference.read_dimensions(path)


def _with(key, value):
    return re.sub(rf"^{re.escape(key)}: .*$", f"{key}: {value}", MEASURED_TEXT, flags=re.M)


def test_reference_reads_no_placer_module():
    done = subprocess.run([sys.executable, "-c", "import sys, ombra.place.reference; "
                           "print(sorted(m for m in sys.modules if m.startswith('ombra')))"],
                          cwd=ROOT, capture_output=True, text=True, check=True)
    assert done.stdout.split() == ["['ombra',", "'ombra.place',", "'ombra.place.network',",
                                   "'ombra.place.reference']"]


def test_dimensions_in_nanometres(tmp_path):
    assert _dimensions(tmp_path, MEASURED_TEXT) == reference.Dimensions(510, 820, 510, 420, 340)


def test_missing_dimensions_file_fails(tmp_path):
    with pytest.raises(reference.DimensionError, match="measured.yaml is missing"):
        reference.read_dimensions(tmp_path / "measured.yaml")


@pytest.mark.parametrize("text, words", [
    ("L_T(1): [0.51\n", "not valid YAML"),
    ("", "needs a mapping"),
    ("- 0.51\n- 0.82\n", "needs a mapping"),
])
def test_garbled_dimensions_file_fails(tmp_path, text, words):
    with pytest.raises(reference.DimensionError, match=words):
        _dimensions(tmp_path, text)


@pytest.mark.parametrize("key", list(reference.DIMENSIONS))
def test_missing_dimension_fails(tmp_path, key):
    text = re.sub(rf"^{re.escape(key)}: .*\n", "", MEASURED_TEXT, flags=re.M)
    with pytest.raises(reference.DimensionError, match=re.escape(f"{key} missing")):
        _dimensions(tmp_path, text)


@pytest.mark.parametrize("value", ["'0.51'", "0.51 um", "[0.51]", "true", "null", ".nan", ".inf",
                                   "-0.51", "0"])
@pytest.mark.parametrize("key", list(reference.DIMENSIONS))
def test_garbled_dimension_fails(tmp_path, key, value):
    with pytest.raises(reference.DimensionError, match=re.escape(f"{key} must be a length")):
        _dimensions(tmp_path, _with(key, value))


@pytest.mark.parametrize("value, nanometres", [("0.001", 1), ("0.511", 511), ("0.5105", None)])
def test_dimension_in_whole_nanometres(tmp_path, value, nanometres):
    text = _with("reach", value)
    if nanometres is None:
        with pytest.raises(reference.DimensionError, match="not a whole number of nm"):
            _dimensions(tmp_path, text)
    else:
        assert _dimensions(tmp_path, text).reach == nanometres


@pytest.mark.parametrize("value, passes", [("0.51", False), ("0.511", True)])
def test_lt2_just_past_lt1(tmp_path, value, passes):
    text = _with("L_T(2)", value)
    if passes:
        assert _dimensions(tmp_path, text).lt2 == 511
    else:
        with pytest.raises(reference.DimensionError, match=re.escape("L_T(2) must exceed L_T(1)")):
            _dimensions(tmp_path, text)


@pytest.mark.parametrize("text", [None, "L_T(1): 0.51\nL_T(2): 0.82\n"])
def test_writer_fails_on_bad_dimensions(tmp_path, text):
    measured = tmp_path / "measured.yaml"
    if text is not None:
        measured.write_text(text)
    out = tmp_path / "enumeration.json"
    run = subprocess.run([sys.executable, "-m", "ombra.place.reference", "--out", str(out),
                          "--measured", str(measured)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    assert "measured.yaml" in run.stderr
    assert not out.exists()
