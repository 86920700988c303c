import ast
import itertools
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ombra.place import network, placer, proof
from ombra.place.sizes import Sizes

SIZES = Sizes.measured()


def _unit(netlist, kind, gate, left, right):
    """Index and orientation of the unit of 'gate' that runs from left to right."""
    for index, unit in enumerate(netlist.row(kind)):
        if unit.gate == gate and unit.nodes() == [left, right]:
            return index, False
        if unit.gate == gate and unit.nodes(True) == [left, right]:
            return index, True
    raise AssertionError(f"no {kind} unit {gate} from {left} to {right}")


def _evaluate(netlist, p_row, n_row, sizes=SIZES):
    p = [_unit(netlist, "p", *step) for step in p_row]
    n = [_unit(netlist, "n", *step) for step in n_row]
    return placer.Placer(netlist, sizes).evaluate(p, n)


def test_nand2_p_row_is_two_contacted_gates():
    netlist = network.netlist_of("!(a&b)")
    found = _evaluate(netlist, [("a", "y", "VDD"), ("b", "VDD", "y")],
                      [("a", "y", "n1"), ("b", "n1", "VSS")])
    assert found.row_widths == {"p": 2 * SIZES.lt1, "n": SIZES.lt2}
    assert placer.place(netlist, SIZES, "W").row_widths["p"] == 2 * SIZES.lt1


def test_aoi221_contacted_p_row_is_five_gates():
    netlist = network.netlist_of("!(a&b | c&d | e)")
    found = _evaluate(
        netlist,
        [("e", "VDD", "p2"), ("c", "p2", "p1"), ("a", "p1", "y"), ("b", "y", "p1"),
         ("d", "p1", "p2")],
        [("e", "VSS", "y"), ("c", "y", "n2"), ("a", "y", "n1"), ("b", "n1", "VSS"),
         ("d", "n2", "VSS")])
    assert found.breaks["p"] == 0
    assert found.row_widths["p"] == 5 * SIZES.lt1


def test_or_of_and_in_order_c_a_b_needs_two_tracks():
    # y runs from the N row's 0.51 to the P row's 1.02 and p1 from 0.51 to 1.53
    netlist = network.netlist_of("!(a&b | c)")
    found = _evaluate(netlist, [("c", "VDD", "p1"), ("a", "p1", "y"), ("b", "y", "p1")],
                      [("c", "VSS", "y"), ("a", "y", "n1"), ("b", "n1", "VSS")])
    assert found.m == 2
    least = None
    search = placer.Placer(netlist, SIZES)
    gates = {kind: [i for g in "cab" for i, u in enumerate(netlist.row(kind)) if u.gate == g]
             for kind in "pn"}
    for flips in itertools.product((False, True), repeat=6):
        p = list(zip(gates["p"], flips[:3]))
        n = list(zip(gates["n"], flips[3:]))
        m = search.evaluate(p, n).m
        least = m if least is None else min(least, m)
    assert least == 2


@pytest.mark.parametrize("lt1, tracks", [(0.34, 2), (0.345, 1)])
def test_segments_apart_by_the_reach_cross_one_column(lt1, tracks):
    # x runs [0, L_T(1)] and y starts at 2 L_T(1): the gap is L_T(1) against a reach of 0.34
    sizes = Sizes.of(lt1, 0.6, 0.51, 0.42, 0.34)
    netlist = network.netlist_of(["x = !(a)", "!(x)"])
    found = _evaluate(netlist, [("a", "x", "VDD"), ("x", "VDD", "y")],
                      [("a", "VSS", "x"), ("x", "VSS", "y")], sizes)
    assert found.breaks == {"p": 0, "n": 1}
    assert found.m == tracks


def test_inverter_reaches_no_track_and_no_area():
    found = placer.place(network.netlist_of("!(a)"), SIZES, "A")
    assert found.m == 0 and found.key == (0, SIZES.lt1, 0)


def test_strict_alignment_breaks_both_rows():
    netlist = network.netlist_of("!(a&b | c)")
    relaxed = placer.place(netlist, SIZES, "W")
    aligned = placer.place(netlist, SIZES, "W", "tgm")
    assert aligned.row_widths["p"] == aligned.row_widths["n"]
    assert aligned.width >= 3 * SIZES.lt1 and relaxed.width <= aligned.width


def test_pinned_order_is_kept():
    netlist = network.netlist_of("!(a1&a2 | b)")
    found = placer.place(netlist, SIZES, "WH", order=["b", "a1", "a2"])
    assert found.gate_order("p") == found.gate_order("n") == ["b", "a1", "a2"]
    with pytest.raises(placer.PlaceError, match="name each gate"):
        placer.place(netlist, SIZES, "WH", order=["b", "a1"])


@pytest.mark.parametrize("first", [0, 1])
def test_reordering_keeps_the_least_class_in_either_order(monkeypatch, first):
    wide = network.parse("!(a&b | c)")
    narrow = network.parse("!(c | a&b)")
    classes = [wide, narrow] if first == 0 else [narrow, wide]
    monkeypatch.setattr(network, "reorderings", lambda tree: list(classes))
    found = placer.place_reordered([(None, wide)], SIZES, "A")
    keys = [placer.place(network.netlist([(None, t)]), SIZES, "A").key for t in classes]
    assert keys[0] != keys[1]
    assert found.key == min(keys) and found.classes == 2


def test_reordering_classes_merge_renamed_siblings_only():
    assert len(network.reorderings(network.parse("!(a&b&c)"))) == 1
    assert len(network.reorderings(network.parse("!(a&b | c)"))) == 2
    assert len(network.reorderings(network.parse("!(a&b | a&c)"))) == 4


def test_read_once_counts():
    assert [len(network.read_once(n)) for n in range(1, 6)] == [1, 2, 4, 10, 24]


def test_placer_equals_enumeration():
    checked = proof.check(proof.load(), SIZES)
    assert not checked.misses, "\n".join(checked.misses)
    fixture = proof.load()
    enumerated = sum(1 for entry in fixture["reordered"] if "R" in entry)
    assert checked.compared == {
        "enumeration": 3 * (len(fixture["netlists"]) + enumerated),
        "classes": 3 * (len(fixture["reordered"]) - enumerated),
        "counts": len(fixture["reordered"])}
    assert checked.compared["classes"] == 3 * (24 + 2)


def _one_function(expression):
    data = proof.load()
    entry = next(e for e in data["reordered"] if e["expression"] == expression)
    return {"sizes": data["sizes"], "netlists": [], "reordered": [dict(entry)]}


@pytest.mark.parametrize("reverse", [False, True])
def test_least_over_the_reference_classes_in_either_order(reverse):
    data = _one_function("!(a&(b|c|d|e))")
    entry = data["reordered"][0]
    keys = [placer.place(network.netlist_of(text), SIZES, "A").key for text in entry["classes"]]
    assert len(set(keys)) == 2
    if reverse:
        entry["classes"].reverse()
    checked = proof.check(data, SIZES)
    assert checked.compared == {"enumeration": 0, "classes": 3, "counts": 1}
    assert not checked.misses


def test_least_over_too_few_classes_differs():
    data = _one_function("!(a&(b|c|d|e))")
    entry = data["reordered"][0]
    entry["classes"] = entry["classes"][1:]
    checked = proof.check(data, SIZES)
    assert checked.differ == {"enumeration": 0, "classes": 1, "counts": 0}
    assert "R A: the placer's" in checked.misses[0]
    assert "differs from the least over the reference's classes" in checked.misses[0]


def test_class_count_of_the_reference_differs():
    data = _one_function("!(a|(b&c))")
    data["reordered"][0]["count"] = 3
    checked = proof.check(data, SIZES)
    assert checked.differ == {"enumeration": 0, "classes": 0, "counts": 1}
    assert checked.misses == ["!(a|(b&c)) R: 2 classes placed, the reference has 3"]


@pytest.mark.parametrize("enumerated", [True, False])
def test_fixture_without_both_kinds_of_function_fails(tmp_path, enumerated):
    data = json.loads(proof.FIXTURE.read_text())
    data["reordered"] = [e for e in data["reordered"] if ("R" in e) == enumerated]
    path = tmp_path / "enumeration.json"
    path.write_text(json.dumps(data))
    with pytest.raises(proof.FixtureError, match="with and without"):
        proof.load(path)


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(proof.FixtureError, match="missing"):
        proof.load(tmp_path / "enumeration.json")


def test_garbled_fixture_fails(tmp_path):
    path = tmp_path / "enumeration.json"
    path.write_text('{"sizes": {"lt1": 510}, "netlists": [')
    with pytest.raises(proof.FixtureError, match="not valid JSON"):
        proof.load(path)


def test_fixture_of_other_sizes_fails():
    data = json.loads(proof.FIXTURE.read_text())
    data["sizes"]["lt2"] = data["sizes"]["lt1"]
    with pytest.raises(proof.FixtureError, match="written for"):
        proof.check(data, SIZES)


def _place(*args):
    return subprocess.run([sys.executable, "-m", "ombra", "place", *args],
                          capture_output=True, text=True)


@pytest.mark.parametrize("expression, words", [
    ("", "empty expression"),
    ("a&b", "missing inversion"),
    ("!(a&(b|c)", "expected ')'"),
    ("!(a^b)", "unknown operator '^'"),
])
def test_bad_expression_exits_2(tmp_path, expression, words):
    done = subprocess.run([sys.executable, "-m", "ombra", "place", "--expr", expression,
                           "--mode", "WH"], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 2
    assert words in done.stderr and "position" in done.stderr
    assert list(tmp_path.iterdir()) == []


def test_unknown_mode_exits_2():
    done = _place("--expr", "!(a)", "--mode", "H")
    assert done.returncode == 2 and "invalid choice: 'H'" in done.stderr


def test_place_prints_every_mode():
    done = _place("--expr", "!(a1&a2 | b)", "--mode", "WH", "--json")
    assert done.returncode == 0
    data = json.loads(done.stdout)
    assert set(data["modes"]) == {"W", "WH", "A"}
    assert data["width_nm"] == data["modes"]["WH"]["width_nm"]
    assert data["height_nm"] == data["m"] * SIZES.pitch


def _patched_proof(tmp_path, name, *args, fixture=False):
    root = Path(__file__).resolve().parent.parent
    shutil.copytree(root / "ombra", tmp_path / "ombra", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(root / "tests" / "cases", tmp_path / "tests" / "cases")
    patch = root / "tests" / "faults" / f"{name}.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)

    # the fixture again from the patched copy, as 'make fixture' writes it
    if fixture:
        subprocess.run([sys.executable, "-m", "ombra.place.reference",
                        "--out", "tests/cases/enumeration.json"],
                       cwd=tmp_path, check=True, capture_output=True)
    return subprocess.run([sys.executable, "-m", "ombra.place.proof", *args], cwd=tmp_path,
                          capture_output=True, text=True)


def _patched_counts(tmp_path, name):
    done = _patched_proof(tmp_path, name, "--named")
    counts = dict(re.findall(r"^(W|WH|A): (\d+) named cases differ$", done.stdout, re.M))
    assert set(counts) == {"W", "WH", "A"}, done.stdout + done.stderr
    return {mode: int(count) for mode, count in counts.items()}


def test_case_list_shows_the_inner_net_patch_in_every_mode(tmp_path):
    counts = _patched_counts(tmp_path, "lt1_for_lt2")
    assert all(counts[mode] > 0 for mode in placer.MODES), counts


def test_case_list_shows_the_track_extension_patch_in_wh_and_a(tmp_path):
    # W orders by width alone, so no case can show a wrong track count there
    counts = _patched_counts(tmp_path, "track_extension")
    assert counts["WH"] > 0 and counts["A"] > 0 and counts["W"] == 0, counts


def test_proof_catches_reorderings_of_the_tree_only(tmp_path):
    done = _patched_proof(tmp_path, "reorderings_tree_only")
    differ = [int(count) for count in re.findall(r", (\d+) differ", done.stdout)]
    assert done.returncode == 1 and sum(differ) > 0, done.stdout + done.stderr
    reordered = re.search(r"^(\d+) reordered results compared with the least over the "
                          r"reference's classes, (\d+) differ$", done.stdout, re.M)
    assert reordered and int(reordered.group(2)) > 0, done.stdout


def test_sizes_fault_reaches_the_placer_alone(tmp_path):
    done = _patched_proof(tmp_path, "reach_for_lds", fixture=True)
    assert done.returncode == 1, done.stdout + done.stderr
    message = re.search(r"the fixture was written for (\{.*\}), the placer measures (\{.*\})$",
                        done.stderr, re.M)
    assert message, done.stdout + done.stderr
    stored, held = (ast.literal_eval(part) for part in message.groups())
    assert stored == {"lt1": 510, "lt2": 820, "lds": 510, "pitch": 420, "reach": 340}
    assert held == {**stored, "lds": 340}
    written = tmp_path / "tests" / "cases" / "enumeration.json"
    assert written.read_text() == proof.FIXTURE.read_text()
