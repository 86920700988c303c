import contextlib
import io
import json
import shutil

import pytest

from conftest import ROOT
from ombra.cell import source
from ombra.char import characteriser as char
from ombra.char import wiring
from ombra.char.grid import LOADS, SLEWS, TYPICAL, corners
from ombra.char.kit_schematic import KitSchematicError

CASES = ROOT / "tests" / "cases"
ENERGY_POINT, FAST_POINT = wiring.ENERGY_POINTS
TYPICAL_CORNER = char.Corner(TYPICAL, "tt", 1.2, 25)


# synthetic results

def _edges(energy, capacitance=4.0, delay=0.1):
    return {edge: {"energy": energy / 2, "capacitance": capacitance, "delay": delay,
                   "transition": delay / 2} for edge in wiring.EDGES}


def _found(cell, runs):
    """Results of every point from {(pin, state): (ours, kit)}, each an _edges() mapping."""
    found = {}
    for (pin, state), (ours, kit) in runs.items():
        for point in wiring.POINTS:
            found[wiring.Bench(cell.name, pin, state, *point, bool(cell.kit))] = {
                "ours": ours, "kit": kit}
    return found


def _cell(arrangement="split", kit="kit_x1", inputs=("A", "B")):
    return wiring.Cell("TEST_X1", list(inputs), {}, arrangement, None, None, kit)


@pytest.mark.parametrize("arrangement, limit", [("compact", 1.15), ("split", 1.30),
                                                ("short", 1.30)])
@pytest.mark.parametrize("offset, expected", [(1e-4, "miss"), (-1e-4, "meets")],
                         ids=["past", "within"])
def test_energy_target_at_its_limit(arrangement, limit, offset, expected):
    cell = _cell(arrangement, inputs=("A",))
    found = _found(cell, {("A", ()): (_edges(limit + offset), _edges(1.0))})
    data = wiring.summary(cell, found)
    for point in wiring.ENERGY_POINTS:
        entry = data["energy"][wiring.label(point)]
        assert entry["limit"] == limit
        assert entry["verdict"] == expected, entry


@pytest.mark.parametrize("offset, expected", [(1e-4, "miss"), (-1e-4, "meets")],
                         ids=["past", "within"])
def test_capacitance_target_at_its_limit(offset, expected):
    cell = _cell(inputs=("A",))
    ours = _edges(1.0, capacitance=4.0 * (1.05 + offset))
    found = _found(cell, {("A", ()): (ours, _edges(1.0, capacitance=4.0))})
    data = wiring.summary(cell, found)
    assert data["capacitance"]["limit"] == 1.05
    assert data["capacitance"]["verdict"] == expected
    assert data["capacitance"]["pins"]["A"]["verdict"] == expected


@pytest.mark.parametrize("order", [0, 1])
def test_largest_picks_in_either_order(order):
    # B with A=1 has the larger ratio but the smaller energy; B with A=0 the larger capacitance
    # and the slower arc
    runs = [(("A", (("B", 1),)), (_edges(5.0, 4.1, 0.20), _edges(4.0, 4.0))),
            (("B", (("A", 0),)), (_edges(6.0, 4.4, 0.30), _edges(5.0, 4.0))),
            (("B", (("A", 1),)), (_edges(5.5, 4.2, 0.25), _edges(4.0, 4.0)))]
    if order:
        runs.reverse()
    data = wiring.summary(_cell(), _found(_cell(), dict(runs)))
    energy = data["energy"][wiring.label(ENERGY_POINT)]
    assert (energy["pin"], energy["state"], energy["ratio"]) == ("B", "A=1", 5.5 / 4.0)
    assert energy["pins"]["A"]["ratio"] == 5.0 / 4.0
    assert data["capacitance"]["pins"]["B"]["ours"] == 4.4
    assert data["capacitance"]["pin"] == "B"
    slowest = data["timing"][wiring.label(wiring.TIMING_POINTS[0])]["rise"]
    assert (slowest["pin"], slowest["state"], slowest["delay"]) == ("B", "A=0", 0.30)


def test_cell_without_a_kit_cell_has_no_ratio():
    cell = wiring.Cell("TEST_X1", ["A"], {}, "split", None, None, "", "the kit has no TEST")
    data = wiring.summary(cell, _found(cell, {("A", ()): (_edges(5.0), None)}))
    entry = data["energy"][wiring.label(ENERGY_POINT)]
    assert entry["verdict"] is None and "ratio" not in entry and "kit" not in entry
    assert "no kit figure: the kit has no TEST" in wiring.table([{
        **data, "output_ground_ff": 1.0, "output_coupling_ff": {"A": 0.3}}])


def test_figures_by_hand():
    # the wiring bench books energy less the settled currents before and after the input's
    # crossing, over its whole fixed window
    row = [0.5e-9, 0.6e-9, 0.55e-9, 0.65e-9, -35e-15, -1e-15, -5e-15, -1e-6, -0.5e-6,
           -2e-6, -0.4e-6, 0.03, 1.17, 3e-9]
    leaked = (1.5e-6 * 0.5e-9 + 2.4e-6 * 2.5e-9) * 1e15
    for edge, charged in (("rise", 23.4 * 1.14), ("fall", 0.0)):
        ours = wiring.figures(row, edge, ENERGY_POINT[1], 1.2, "test")
        assert ours["energy"] == pytest.approx(1.2 * (36.0 - leaked - charged), rel=1e-12)
        assert ours["capacitance"] == pytest.approx(5.0 / 1.2, rel=1e-12)
        assert ours["delay"] == pytest.approx(0.1, rel=1e-12)
        assert ours["transition"] == pytest.approx(0.1, rel=1e-12)


# missing and garbled inputs

LINE = " ".join(["1e-10"] * 13)


@pytest.mark.parametrize("text, words", [
    ("", "no result for run 0"),
    (f"ombra 0 {LINE} 3e-9\n", "no result for run 1"),
    (f"ombra 0 {LINE} 3e-9\nombra 1 {LINE} nan\n", "missing measurement"),
    (f"ombra 0 {LINE} 3e-9\nombra 1 {LINE}\n", "missing measurement"),
    (f"ombra 0 {LINE} 3e-9\nombra one {LINE} 3e-9\n", "unreadable line"),
], ids=["empty", "missing", "nan", "short", "garbled"])
def test_missing_or_garbled_ngspice_line_fails(text, words):
    bench = wiring.Bench("INV_X1", "A", (), *ENERGY_POINT, False)
    with pytest.raises(wiring.WiringError, match=words):
        wiring.read(text, bench, 1.2, "ngspice.log")


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="'nongspice'.* not on PATH"):
        wiring.simulate("* empty\n.end\n", tmp_path, "nongspice")


def _root(tmp_path, case):
    (tmp_path / "cells").mkdir(parents=True)
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    shutil.copy(CASES / case, tmp_path / "cells" / "INV_X1.yaml")
    return tmp_path


def test_missing_kit_subcircuit_fails(tmp_path, capsys):
    root = _root(tmp_path, "INV_X1_nokit.yaml")
    assert wiring.main(["INV_X1", "--root", str(root)]) == 1
    assert "holds no subcircuit nokit" in capsys.readouterr().err
    with pytest.raises(KitSchematicError, match="holds no subcircuit nokit"):
        wiring.prepare(root, ["INV_X1"], tmp_path / "build")


def test_arrangement_from_the_source(tmp_path):
    assert wiring.source_keys(ROOT, "INV_X1")[0] == "compact"
    assert wiring.source_keys(ROOT, "AOI21_X1")[0] == "split"
    assert wiring.source_keys(_root(tmp_path / "compact", "INV_X1_compact.yaml"),
                              "INV_X1") == ("compact", "sg13g2_inv_1", "")
    with pytest.raises(source.SourceError, match="arrangement must be split, short, compact"):
        wiring.source_keys(_root(tmp_path / "folded", "INV_X1_folded.yaml"), "INV_X1")


def test_unknown_kit_view_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="unknown kit view 'folded'"):
        wiring.prepare(ROOT, ["INV_X1"], tmp_path, "folded")


def test_kit_layout_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(wiring.WiringError, match="signoff is not on PATH"):
        wiring.kit_layouts(ROOT, ["sg13g2_inv_1"], tmp_path)


def test_kit_layout_of_a_cell_the_kit_lacks_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="signoff extract of the kit's cells failed"):
        wiring.kit_layouts(ROOT, ["nokit_inv_1"], tmp_path)


def test_kit_layout_is_extracted_with_its_own_ports(tmp_path):
    found = wiring.kit_layouts(ROOT, ["sg13g2_inv_1"], tmp_path)
    text = found["sg13g2_inv_1"].read_text()
    assert sorted(char._netlist_ports(found["sg13g2_inv_1"], "sg13g2_inv_1")) == \
        ["A", "VDD", "VSS", "Y"]
    assert "pre_layout=0" in text


def test_capacitors_read_and_garbled():
    path = CASES / "wiring_capacitors.spice"
    ground, coupling = wiring.output_capacitance(path, "SCALED_X1", ["A"])
    assert ground == pytest.approx(1.5e-15) and coupling == {"A": pytest.approx(0.25e-15)}
    with pytest.raises(wiring.WiringError, match="unreadable value '0.2x'"):
        wiring.output_capacitance(path, "GARBLED_X1", ["A"])
    with pytest.raises(wiring.WiringError, match="no capacitor on Y in BARE_X1"):
        wiring.output_capacitance(path, "BARE_X1", ["A"])


# one run on the extracted INV_X1

@pytest.fixture(scope="module")
def inverter(extractable):
    root = extractable
    path = root / "build" / "wiring.json"
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = wiring.main(["INV_X1", "--root", str(root), "--jobs", "1", "--json", str(path)])
    print(printed.getvalue())
    assert status == 0
    return root, json.loads(path.read_text())[0]


def test_inverter_run(inverter):
    _, data = inverter
    assert data["kit"] == "sg13g2_inv_1" and data["arrangement"] == "compact"
    for point in wiring.ENERGY_POINTS:
        entry = data["energy"][wiring.label(point)]
        assert entry["ours"] > 0 and entry["kit"] > 0
        assert entry["ratio"] == pytest.approx(entry["ours"] / entry["kit"])
        assert entry["verdict"] == ("meets" if entry["ratio"] <= 1.15 else "miss")
    assert data["capacitance"]["pins"]["A"]["ours"] > 0
    light, heavy = (data["timing"][wiring.label(point)] for point in wiring.TIMING_POINTS)
    for edge in wiring.EDGES:
        assert 0 < light[edge]["delay"] < heavy[edge]["delay"]
        assert 0 < light[edge]["transition"] < heavy[edge]["transition"]


def test_output_capacitance_against_the_hand_calculation(inverter, tmp_path):
    root, data = inverter
    netlist = root / "build" / "wiring" / "extracted" / "INV_X1.spice"
    found = wiring.capacitors(netlist, "INV_X1")
    on_y = [(name, {first, second}, value) for name, first, second, value in found
            if "Y" in {first, second}]
    grounded = sum(value for _, ends, value in on_y if "A" not in ends)
    coupled = sum(value for _, ends, value in on_y if "A" in ends)
    removed = {name for name, _, _ in on_y}
    copy = tmp_path / "INV_X1.spice"
    copy.write_text("".join(line for line in netlist.read_text().splitlines(keepends=True)
                            if not line.split() or line.split()[0] not in removed))

    cell = wiring.Cell("INV_X1", ["A"], {arc.pin: arc for arc in char.load_cells(
        root, ["INV_X1"], area=False)[0].arcs}, "split", copy, char._netlist_ports(copy, "INV_X1"))
    corner = next(corner for corner in corners(root) if corner.name == TYPICAL)
    bench = wiring.Bench("INV_X1", "A", (), *ENERGY_POINT, False)
    bare = wiring.cycle(wiring.measure([cell], corner, tmp_path / "runs", [bench])[bench]["ours"])
    full = data["energy"][wiring.label(ENERGY_POINT)]["ours"]

    # every capacitor from Y to a fixed node costs VDD^2 * C_Y a cycle, since VDD charges it through
    # a full swing on one edge, the rising one if it goes to ground and the falling one if it goes
    # to VDD or VNW. The A-Y capacitor swings by 2 * VDD an edge and costs 2 * C_AY * VDD^2 when the
    # input is much faster than the output, but C_AY * VDD^2 when it is much slower, because half
    # of each swing then passes through the transistor that still holds Y, to that transistor's
    # rail; at 0.0966 ns into 23.4 fF the input ramp and the output edge are of a length, so the
    # middle of that range is taken, with its half-width as the tolerance.
    vdd = corner.vdd
    expected = vdd ** 2 * (grounded + 1.5 * coupled) * 1e15
    tolerance = vdd ** 2 * 0.5 * coupled * 1e15
    print(f"\nINV_X1 C_Y {grounded * 1e15:.4f} fF (bench {data['output_ground_ff']:.4f} fF), "
          f"C_AY {coupled * 1e15:.4f} fF; energy a cycle at {wiring.label(ENERGY_POINT)}: "
          f"full {full:.4f} fJ, without Y's capacitors {bare:.4f} fJ, difference "
          f"{full - bare:.4f} fJ, hand {expected:.4f} +- {tolerance:.4f} fJ")
    assert data["output_ground_ff"] == pytest.approx(grounded * 1e15)
    assert data["output_coupling_ff"]["A"] == pytest.approx(coupled * 1e15)
    assert abs(full - bare - expected) <= tolerance, (
        f"removing Y's capacitors took {full - bare:.4f} fJ a cycle; the hand calculation gives "
        f"{expected:.4f} +- {tolerance:.4f} fJ")
