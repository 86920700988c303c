import klayout.db as db
import pytest

from ombra.cell import build, cellgen, source, template as t, views
from ombra.place import network
from conftest import ROOT, project_copy
from test_cell import _devices, _refused


def _source(function, arrangement="compact", name="TEST_X1"):
    net = network.build(function)
    data = {"function": function, "ports": net.inputs + [net.output, "VDD", "VSS", "VNW", "VPW"],
            "legs": {"n": 0.37, "p": 0.56}, "arrangement": arrangement}
    return source.parse(name, data)


# pads are 0.30 um of GatPoly, so pads in one row stand 0.30 + 0.18 (Gat.b) = 0.48 um apart.
# Gates across a contacted node are L_T(1) = 0.51 apart, across an uncontacted one 0.31.
# NAND2: the P gates are 0.51 apart, the N gates 0.31, so one row over the P gates; NOR2 the
# other way round. AOI21: the P gates are 0.51 apart, one row, but m = 2. OAI211: P gates at
# 0.255, 0.565, 1.075, 1.585 and N gates at 0.255, 0.765, 1.275, 1.585; B and C sit 0.31
# apart wherever A2 leaves B, so it takes two rows.
@pytest.mark.parametrize("function, m, rows, fits", [
    ("!(a)", 0, 1, True),
    ("!(a&b)", 1, 1, True),
    ("!(a|b)", 1, 1, True),
    ("!(a1&a2 | b)", 2, 1, False),
    ("!((a1|a2)&b&c)", 2, 2, False),
])
def test_compact_fit_by_hand(function, m, rows, fits):
    src = _source(function)
    fit = cellgen.compact_fit(src, build.place_cell(src))
    assert (fit["m"], fit["contact rows"], fit["tracks"]) == (m, rows, 2)
    assert (fit["needed"] <= fit["tracks"]) is fits


def test_fit_exactly_is_drawn_and_just_past_is_refused():
    exact = _source("!(a&b)")
    assert cellgen.check_compact(exact, build.place_cell(exact))["needed"] == 2
    past = _source("!(a1&a2 | b)")
    with pytest.raises(cellgen.ChannelError, match="need 3 channel tracks, and a compact cell has 2"):
        cellgen.check_compact(past, build.place_cell(past))


def test_compact_refusal_leaves_nothing_behind(tmp_path):
    project_copy(tmp_path, ["AOI21_X1"])
    _refused(tmp_path, "AOI21_X1", "AOI21_X1: not compact", "--arrangement", "compact")


def test_unknown_arrangement_is_refused():
    with pytest.raises(source.SourceError, match="arrangement must be split, short, compact"):
        _source("!(a)", "folded")


def test_cdl_follows_the_arrangement():
    compact = _devices(views.cdl(_source("!(a&b)")))
    assert len(compact) == 4
    assert sorted({d[1] for d in compact} | {d[3] for d in compact}) == ["VDD", "VSS", "Y", "n1"]
    assert {(d[5], d[6]) for d in compact} == {("sg13_lv_nmos", "w=0.740u"),
                                                ("sg13_lv_pmos", "w=1.120u")}
    split = _devices(views.cdl(_source("!(a&b)", "split")))
    assert len(split) == 8
    assert "n1" not in {d[1] for d in split} | {d[3] for d in split}
    assert {(d[5], d[6]) for d in split} == {("sg13_lv_nmos", "w=0.370u"),
                                              ("sg13_lv_pmos", "w=0.560u")}


def test_compact_channel_needs_the_two_dimensional_poly_check():
    compact = cellgen.Channel.of({"n": 0.74, "p": 1.12}, 130, t.PMOS_TOP + t.POLY_ENDCAP)
    assert compact.clear("n") and not compact.clear("p")
    split = cellgen.Channel.of({"n": 0.37, "p": 0.56}, 130)
    assert split.clear("n") and split.clear("p")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    root = project_copy(tmp_path_factory.mktemp("arrangements"), ["INV_X1", "NAND2_X1"])
    cells = {}
    for arrangement in ("short", "compact"):
        for name in ("INV_X1", "NAND2_X1"):
            build.build_cell(name, root, arrangement=arrangement)
            layout = db.Layout()
            layout.read(str(root / "build" / "gds" / f"{name}.gds"))
            cells[name, arrangement] = layout
    return cells


def _region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()


def _pins(layout):
    found = {}
    cell = layout.top_cell()
    pins = _region(layout, t.METAL2_PIN)
    for shape in cell.shapes(layout.layer(*t.METAL2_TEXT)).each():
        point = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1,
                                 shape.text.y + 1))
        found[shape.text.string] = pins.interacting(point).bbox()
    return found


@pytest.mark.parametrize("name", ["INV_X1", "NAND2_X1"])
@pytest.mark.parametrize("arrangement", ["short", "compact"])
def test_metal1_keeps_half_a_space_from_the_sides(drawn, name, arrangement):
    layout = drawn[name, arrangement]
    width = layout.top_cell().bbox_per_layer(layout.layer(*t.BOUNDARY)).width()
    rails = db.Region()
    for y, _ in cellgen.RAILS:
        rails.insert(db.DBox(0, y - t.RAIL_WIDTH / 2, width * t.DBU, y + t.RAIL_WIDTH / 2)
                     .to_itype(t.DBU))
    edge = int(round(t.METAL1_SPACE / 2 / t.DBU))
    for polygon in (_region(layout, t.METAL1) - rails).each():
        box = polygon.bbox()
        assert box.left >= edge and box.right <= width - edge, box


@pytest.mark.parametrize("name", ["INV_X1", "NAND2_X1"])
def test_short_input_pins_stand_apart_from_the_output(drawn, name):
    pins = _pins(drawn[name, "short"])
    output = pins.pop("Y")
    # the output joins the NMOS bars of both halves; inputs cover Metal3 tracks 3 to 5 and
    # stay off the output's neighbouring pin columns
    low = t.NMOS_BOTTOM + 0.37 / 2 - t.METAL2_WIDTH / 2
    assert output.height() == round((t.HEIGHT - 2 * low) / t.DBU)
    for pin in pins.values():
        assert abs(pin.center().x - output.center().x) >= 2 * t.SITE_WIDTH / t.DBU
        assert pin.height() == round((2 * t.PITCH + t.METAL2_WIDTH) / t.DBU)
        assert pin.width() * pin.height() * t.DBU ** 2 >= t.METAL2_AREA


def test_compact_upper_half_is_free(drawn):
    for name in ("INV_X1", "NAND2_X1"):
        layout = drawn[name, "compact"]
        upper = db.Region(db.DBox(-2, t.HALF + t.RAIL_WIDTH / 2, 10, t.HEIGHT - t.RAIL_WIDTH / 2)
                          .to_itype(t.DBU))
        for layer in (t.METAL1, t.METAL2, t.ACTIV, t.GATPOLY, t.CONT, t.VIA1):
            assert (_region(layout, layer) & upper).is_empty(), (name, layer)
