import shutil
import subprocess
import sys
from dataclasses import replace

import klayout.db as db
import pytest

from ombra.cell import build, cellgen, source, template as t, views
from conftest import ROOT, project_copy

# INV_X1 as drawn, compact, read off the GDS (y in um): Metal1 of the NMOS contacts up to
# 0.95, the gate contact pad from 1.52 to 1.84, the PMOS contacts from 2.29, the VDD rail to
# 3.92 and the upper VSS rail from 7.42. A wire on track k spans 0.42k +- 0.08 and needs 0.18
# to every shape: k = 3 (1.18 to 1.34) clears the contacts and the pad, 2 lies over the NMOS
# contacts, 4 holds the pad, 5 (to 2.18) and 6 come within 0.18 of the PMOS contacts. The
# upper half holds no Metal1, so 10 (from 4.12) to 17 (to 7.22) are free.
INV_FREE_BY_HAND = [3, 10, 11, 12, 13, 14, 15, 16, 17]


def test_inv_free_tracks_hand_count(central):
    _, results = central
    assert results["INV_X1"].free_tracks == INV_FREE_BY_HAND


def _layout_with_metal1(y0, y1, width=1.44):
    layout = db.Layout()
    layout.dbu = t.DBU
    cell = layout.create_cell("TRACKS")
    cell.shapes(layout.layer(*t.BOUNDARY)).insert(db.DBox(0, 0, width, t.HEIGHT))
    cell.shapes(layout.layer(*t.METAL1)).insert(db.DBox(0.2, y0, 0.5, y1))
    return layout, cell


@pytest.mark.parametrize("top, free", [(0.58, True), (0.585, False)])
def test_free_track_just_past_the_space(top, free):
    layout, cell = _layout_with_metal1(0.40, top)
    assert (2 in build.free_tracks(layout, cell)) is free


def _devices(cdl):
    return [line.split() for line in cdl.splitlines() if line.startswith("M")]


def test_split_nand2_cdl_has_two_stacks():
    split = replace(source.load("NAND2_X1", ROOT), arrangement="split")
    devices = _devices(views.cdl(split))
    nmos = [d for d in devices if d[5] == "sg13_lv_nmos"]
    assert len(nmos) == 4
    inner = {}
    for d in nmos:
        for net in (d[1], d[3]):
            if net not in ("Y", "VSS"):
                inner.setdefault(net, []).append(d[0])
    assert sorted(inner) == ["n1_1", "n1_2"]
    for net, names in inner.items():
        half = net[-1]
        assert len(names) == 2 and all(name.endswith("_" + half) for name in names)
    assert all(d[4] == "VPW" and "w=0.370u" in d for d in nmos)


def test_compact_inv_is_drawn_at_the_kit_widths(central):
    root, results = central
    devices = _devices((root / "build" / "cdl" / "INV_X1.cdl").read_text())
    widths = sorted((d[5], d[6]) for d in devices)
    assert widths == [("sg13_lv_nmos", "w=0.740u"), ("sg13_lv_pmos", "w=1.120u")]
    assert results["INV_X1"].arrangement == "compact"
    assert "arrangement compact" in results["INV_X1"].report()


def _outputs(root, name):
    return [root / "build" / "gds" / f"{name}.gds", root / "build" / "cdl" / f"{name}.cdl",
            root / "build" / "verilog" / f"{name}.v", root / "build" / "lef" / f"{name}.lef",
            root / "build" / "cells" / name, root / "cells" / f"{name}.cdl",
            root / "lef" / f"{name}.lef"]


def _ombra(root, *args):
    return subprocess.run([sys.executable, "-m", "ombra", "cell", *args, "--root", str(root)],
                          capture_output=True, text=True, cwd=ROOT)


def _refused(root, name, words, *extra):
    run = _ombra(root, name, *extra)
    assert run.returncode != 0
    assert words in run.stderr
    assert not any(path.exists() for path in _outputs(root, name))
    assert not (root / "build").exists()


def test_channel_overflow_is_refused(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "tests" / "cases" / "OVERFLOW_X1.yaml", tmp_path / "cells")
    _refused(tmp_path, "OVERFLOW_X1", "3 NMOS-side nets need channel tracks")


def test_repeated_input_is_placed_but_refused_by_the_generator(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "tests" / "cases" / "REPEATED_X1.yaml", tmp_path / "cells")
    _refused(tmp_path, "REPEATED_X1", "draws each input once")


def test_unknown_mode_is_refused(tmp_path):
    project_copy(tmp_path, ["INV_X1"])
    run = _ombra(tmp_path, "INV_X1", "--mode", "H")
    assert run.returncode == 2 and "invalid choice: 'H'" in run.stderr


def test_unknown_cell_is_refused(tmp_path):
    _refused(tmp_path, "nokit_X1", "unknown cell 'nokit_X1'")


def test_garbled_yaml_is_refused(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "BAD_X1.yaml").write_text("function: [\"!(a)\"\nports: {A\n")
    _refused(tmp_path, "BAD_X1", "not valid YAML")


def test_missing_magic_is_refused(tmp_path):
    project_copy(tmp_path, ["INV_X1"])
    _refused(tmp_path, "INV_X1", "is not on PATH", "--magic", str(tmp_path / "no-magic"))


def test_area_ratio_against_hand_calculation(central):
    _, results = central
    inv = results["INV_X1"]
    # 3 sites of 0.48 by 7.56 against sg13g2_inv_1, SIZE 1.44 BY 3.78
    assert inv.area == pytest.approx(1.44 * 7.56)
    assert inv.kit_area == pytest.approx(1.44 * 3.78)
    assert inv.kit_ratio == pytest.approx(2.0)


def test_kit_area_of_an_unknown_cell_fails():
    with pytest.raises(build.KitError, match="no cell nokit_inv_1"):
        build.kit_area("nokit_inv_1")


def test_kit_area_without_the_kit_fails(tmp_path):
    with pytest.raises(build.KitError, match="does not exist"):
        build.kit_area("sg13g2_inv_1", tmp_path / "missing.lef")


def test_kit_area_without_size_fails(tmp_path):
    path = tmp_path / "garbled.lef"
    path.write_text("MACRO sg13g2_inv_1\n  CLASS CORE ;\nEND sg13g2_inv_1\n")
    with pytest.raises(build.KitError, match="no SIZE"):
        build.kit_area("sg13g2_inv_1", path)


def test_two_nmos_side_nets_fill_the_channel(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "tests" / "cases" / "TWO_TRACKS_X1.yaml", tmp_path / "cells")
    result = build.build_cell("TWO_TRACKS_X1", tmp_path)
    assert 2 not in result.free_tracks and 3 not in result.free_tracks
    assert 16 not in result.free_tracks and 15 not in result.free_tracks


def test_free_tracks_without_an_outline_fail():
    layout = db.Layout()
    cell = layout.create_cell("NO_OUTLINE")
    cell.shapes(layout.layer(*t.METAL1)).insert(db.DBox(0.2, 0.4, 0.5, 0.58))
    with pytest.raises(ValueError, match="no outline"):
        build.free_tracks(layout, cell)


@pytest.mark.parametrize("dx, dy, apart", [
    (180, 0, True), (175, 0, False), (0, 180, True), (0, 175, False),
    (128, 128, True), (127, 127, False),
])
def test_poly_space_between_jogs(dx, dy, apart):
    first = [(0, 0, 130, 130)]
    second = [(130 + dx, 130 + dy, 260 + dx, 260 + dy)]
    assert cellgen._apart(first, second, 180) is apart
    assert cellgen._apart(second, first, 180) is apart


def test_oai211_fits_five_sites_with_two_jog_levels(tmp_path):
    project_copy(tmp_path, ["OAI211_X1"])
    result = build.build_cell("OAI211_X1", tmp_path)
    assert result.sites == 5


def test_cells_are_placed_in_wh_by_default(central):
    _, results = central
    placed = results["NAND2_X1"].placement
    assert placed.mode == "WH" and placed.m == 1
    assert placed.diffusion("p") == "y -a- VDD -b- y"
    assert "placement   WH, m = 1" in results["NAND2_X1"].report()


@pytest.mark.parametrize("sites, words", [(0, "whole number of sites"), ("2", "whole number"),
                                          (None, "whole number")])
def test_fill_needs_a_site_count(tmp_path, sites, words):
    (tmp_path / "cells").mkdir()
    text = "kind: fill\nports: [VDD, VSS, VNW, VPW]\n" + ("" if sites is None else f"sites: {sites!r}\n")
    (tmp_path / "cells" / "FILL_X9.yaml").write_text(text)
    _refused(tmp_path, "FILL_X9", words)


def test_fill_is_rails_wells_and_buried_layer_only(tmp_path):
    project_copy(tmp_path, ["FILL_X2"])
    result = build.build_cell("FILL_X2", tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "build" / "gds" / "FILL_X2.gds"))
    layers = {(info.layer, info.datatype) for info in layout.layer_infos()
              if not layout.top_cell().bbox_per_layer(layout.layer(info)).empty()}
    assert layers == {t.METAL1, t.METAL1_PIN, t.METAL1_TEXT, t.NWELL, t.NWELL_PIN, t.NBULAY,
                      t.SUBSTRATE_TEXT, t.BOUNDARY}
    assert result.sites == 2 and "CLASS CORE SPACER" in (tmp_path / "build" / "lef" / "FILL_X2.lef").read_text()
