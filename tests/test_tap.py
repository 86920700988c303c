import pytest
import klayout.db as db

from ombra import template as t, ties


def _copy(central, tmp_path, change):
    root, _ = central
    layout = db.Layout()
    layout.read(str(root / "build" / "gds" / "BIASTAP.gds"))
    change(layout, layout.cell("BIASTAP"))
    path = tmp_path / "BIASTAP.gds"
    layout.write(str(path))
    return path


def test_every_tie_reaches_its_own_bar(central):
    root, _ = central
    found = ties.check(root / "build" / "gds" / "BIASTAP.gds", "BIASTAP")
    assert [kind for kind, *_ in found] == ["P+", "N+", "N+", "P+"]


def _drop_lower_via2(layout, cell):
    shapes = cell.shapes(layout.layer(*t.VIA2))
    lowest = min(shapes.each(), key=lambda s: s.bbox().bottom)
    shapes.erase(lowest)


def test_open_via_to_the_vpw_bar_fails(central, tmp_path):
    path = _copy(central, tmp_path, _drop_lower_via2)
    with pytest.raises(ties.TieError, match=r"P\+ tie at \(0.72, 0.465\) reaches no Metal3 pin"):
        ties.check(path, "BIASTAP")


def _swap_bar_labels(layout, cell):
    texts = cell.shapes(layout.layer(*t.METAL3_TEXT))
    for shape in list(texts.each()):
        text = shape.text
        text.string = {"VPW": "VNW", "VNW": "VPW"}[text.string]
        shape.text = text


def test_ties_on_the_wrong_bars_fail(central, tmp_path):
    path = _copy(central, tmp_path, _swap_bar_labels)
    with pytest.raises(ties.TieError, match="P\\+ tie .* reaches VNW"):
        ties.check(path, "BIASTAP")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ties.TieError, match="does not exist"):
        ties.check(tmp_path / "BIASTAP.gds", "BIASTAP")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "BIASTAP.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled" * 8)
    with pytest.raises(ties.TieError):
        ties.check(path, "BIASTAP")
