import klayout.db as db
import pytest

from conftest import project_copy
from ombra.block import wells
from ombra.cell import build, template as t

# the lowest isolated Activ, the P+ tie of BIASTAP and the NMOS, starts 0.28 um above the row
ACTIV_BOTTOM = t.NMOS_BOTTOM


def _tile(root, path, names=("BIASTAP", "INV_X1", "NAND2_X1", "AOI21_X1", "BIASTAP"), gap=0.39,
          width=0.62, nbulay_reach=None, opening=0.0, nbulay=True, frame_only=False,
          pin="tap"):
    layout = db.Layout()
    layout.dbu = t.DBU
    top = layout.create_cell("TILE")
    x = 0.0
    for name in names:
        source = db.Layout()
        source.read(str(root / "build" / "gds" / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0)))
        x += cell.dbbox_per_layer(layout.layer(*t.BOUNDARY)).width()

    # Metal3 straps over the taps' VPW bars, joined past the row end and labelled as the
    # block's pin; or a pin on a strap joined to nothing
    metal3 = layout.layer(*t.METAL3)
    if pin == "tap":
        for track in (2, 16):
            y = t.track_y(track)
            top.shapes(metal3).insert(db.DBox(0, y - 0.1, x + 1.2, y + 0.1).to_itype(t.DBU))
        top.shapes(metal3).insert(db.DBox(x + 1.0, t.track_y(2) - 0.1, x + 1.2,
                                          t.track_y(16) + 0.1).to_itype(t.DBU))
        top.shapes(layout.layer(*t.METAL3_TEXT)).insert(db.DText("VPW", x + 1.1, t.HALF))
    elif pin == "loose":
        strap = db.DBox(x + 3, 0.74, x + 5, 0.94)
        top.shapes(metal3).insert(strap.to_itype(t.DBU))
        top.shapes(layout.layer(*t.METAL3_TEXT)).insert(db.DText("VPW", x + 4, 0.84))

    # the ring meets the NWell bands at their 0.72 um overhang
    inner = db.DBox(-t.NWELL_OVERHANG, ACTIV_BOTTOM - gap, x + t.NWELL_OVERHANG,
                    t.HEIGHT - ACTIV_BOTTOM + gap)
    outer = inner.enlarged(width, width)
    ring = db.Region(outer.to_itype(t.DBU)) - db.Region(inner.to_itype(t.DBU))
    if opening:
        ring -= db.Region(db.DBox(x / 2, outer.bottom, x / 2 + opening, inner.bottom).to_itype(t.DBU))
    top.shapes(layout.layer(*t.NWELL)).insert(ring)

    buried = layout.layer(*t.NBULAY)
    frame = db.Region(outer.enlarged(1.0, 1.0).to_itype(t.DBU))
    if frame_only:
        frame -= db.Region(inner.enlarged(-0.3, -0.3).to_itype(t.DBU))
    grown = db.Region(top.begin_shapes_rec(buried)) + frame
    if nbulay_reach is not None:
        grown -= db.Region(db.DBox(-10, -10, x + 10, ACTIV_BOTTOM - nbulay_reach).to_itype(t.DBU))

    # the cells keep their other layers; their nBuLay moves to the top cell as edited
    for cell in layout.each_cell():
        cell.shapes(buried).clear()
    if nbulay:
        top.shapes(buried).insert(grown.merged())
    layout.write(str(path))
    return path


# compact INV_X1 and NAND2_X1 hold one and two NMOS in the lower band only, split AOI21_X1 three
# in each band, so the tile has bodies in both bands
BODIES = 1 + 2 + 6


@pytest.fixture
def root(central):
    root = central[0]
    if not (root / "build" / "gds" / "AOI21_X1.gds").exists():
        project_copy(root, ["AOI21_X1"])
        build.build_cell("AOI21_X1", root)
    return root


def _problems(root, tmp_path, **options):
    problems, bodies = wells.check(_tile(root, tmp_path / "tile.gds", **options), "TILE")
    return problems, bodies


def test_correct_tile_passes(root, tmp_path):
    assert _problems(root, tmp_path) == ([], BODIES)


@pytest.mark.parametrize("reach, rule", [(1.24, None), (1.235, "nmosi.b")])
def test_buried_layer_just_past_nmosi_b(root, tmp_path, reach, rule):
    problems, _ = _problems(root, tmp_path, nbulay_reach=reach)
    assert [p.split(":")[0] for p in problems] == ([rule] if rule else [])


@pytest.mark.parametrize("gap, rule", [(0.39, None), (0.385, "nmosi.c")])
def test_ring_space_just_past_nmosi_c(root, tmp_path, gap, rule):
    problems, _ = _problems(root, tmp_path, gap=gap)
    assert [p.split(":")[0] for p in problems] == ([rule] if rule else [])


@pytest.mark.parametrize("width, rule", [(0.62, None), (0.615, "nmosi.d")])
def test_ring_width_just_past_nmosi_d(root, tmp_path, width, rule):
    problems, _ = _problems(root, tmp_path, width=width)
    assert [p.split(":")[0] for p in problems] == ([rule] if rule else [])


def test_open_ring_fails(root, tmp_path):
    problems, _ = _problems(root, tmp_path, opening=1.0)
    assert any("no closed NWell-over-nBuLay ring" in p for p in problems)


def test_ring_around_bare_substrate_fails(root, tmp_path):
    assert _problems(root, tmp_path, frame_only=True) == ([], BODIES)
    problems, _ = _problems(root, tmp_path, gap=3.0, frame_only=True)
    assert problems and "substrate without nBuLay" in problems[0]


def test_missing_buried_layer_fails(root, tmp_path):
    problems, _ = _problems(root, tmp_path, nbulay=False)
    assert any("outside nBuLay" in p for p in problems)


def test_untied_well_island_fails(root, tmp_path):
    problems, bodies = _problems(root, tmp_path, names=("INV_X1", "NAND2_X1", "AOI21_X1"),
                                 pin="loose")
    assert bodies == BODIES
    assert problems == [f"{BODIES} NMOS bodies have no drawn path to the top-level VPW pin: on "
                        + problems[0].split(": on ")[1]]


def test_pin_on_an_unjoined_strap_fails(root, tmp_path):
    problems, _ = _problems(root, tmp_path, pin="loose")
    assert len(problems) == 1 and "no drawn path to the top-level VPW pin" in problems[0]


def test_missing_top_level_pin_fails(root, tmp_path):
    problems, _ = _problems(root, tmp_path, pin=None)
    assert "no VPW label on metal" in problems[0]


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(wells.WellError, match="does not exist"):
        wells.check(tmp_path / "none.gds")
    (tmp_path / "bad.gds").write_bytes(b"not a layout")
    with pytest.raises(wells.WellError, match="not a readable GDS"):
        wells.check(tmp_path / "bad.gds")
