import re

import pytest
import klayout.db as db

from ombra import cli
from ombra.cell import tap, template as t, ties


def _built(central):
    root, _ = central
    return root / "build" / "gds" / "BIASTAP.gds"


def _copy(central, tmp_path, change):
    layout = db.Layout()
    layout.read(str(_built(central)))
    change(layout, layout.cell("BIASTAP"))
    path = tmp_path / "BIASTAP.gds"
    layout.write(str(path))
    return path


def _region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def _ties(layout, cell, kind):
    """Activ pieces of one kind of tie, lowest first."""
    psd = _region(layout, cell, t.PSD)
    pieces = [db.Region(piece) for piece in _region(layout, cell, t.ACTIV).each()]
    found = [piece for piece in pieces if (piece & psd).is_empty() == (kind == "N+")]
    return sorted(found, key=lambda piece: piece.bbox().bottom)


def _metal1_of(layout, cell, tie):
    contacts = _region(layout, cell, t.CONT).interacting(tie)
    return _region(layout, cell, t.METAL1).interacting(contacts)


def _strap_of(layout, cell, tie):
    vias = _region(layout, cell, t.VIA1).interacting(_metal1_of(layout, cell, tie))
    return _region(layout, cell, t.METAL2).interacting(vias)


def _labelled(layout, cell, metal, text_layer, name, near):
    """The piece of a metal under the text of that name nearest to height near."""
    texts = [s.text for s in cell.shapes(layout.layer(*text_layer)).each()
             if s.is_text() and s.text.string == name]
    text = min(texts, key=lambda text: abs(text.y - near))
    spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
    return _region(layout, cell, metal).interacting(spot)


def _bridge(layout, cell, layer, one, other, gap=0):
    """A strip 160 database units wide from one piece to the other, at the left of their
    common span. With no gap it ends on the upper piece's edge and only touches it."""
    low, high = sorted((one.bbox(), other.bbox()), key=lambda box: box.bottom)
    left = max(low.left, high.left)
    cell.shapes(layout.layer(*layer)).insert(
        db.Box(left, low.center().y, left + 160, high.bottom - gap))


def _where(central, kind, index):
    found = [tie for tie in ties.trace(_built(central), "BIASTAP") if tie[0] == kind]
    _, x, y, _ = found[index]
    return f"({x}, {y})"


def test_every_tie_reaches_its_own_bar(central):
    found = ties.check(_built(central), "BIASTAP")
    assert [kind for kind, *_ in found] == ["P+", "N+", "N+", "P+"]
    assert [labels for *_, labels in found] == [["VPW"], ["VNW"], ["VNW"], ["VPW"]]


def _metal1_to_rail(kind, rail, gap=0):
    def change(layout, cell):
        tie = _ties(layout, cell, kind)[0]
        metal = _metal1_of(layout, cell, tie)
        bar = _labelled(layout, cell, t.METAL1, t.METAL1_TEXT, rail, tie.bbox().center().y)
        _bridge(layout, cell, t.METAL1, metal, bar, gap=gap)
    return change


def test_p_tie_shorted_to_vss_fails(central, tmp_path):
    path = _copy(central, tmp_path, _metal1_to_rail("P+", "VSS"))
    where = _where(central, "P+", 0)
    with pytest.raises(ties.TieError, match=re.escape(f"P+ tie at {where} reaches VPW, VSS")):
        ties.check(path, "BIASTAP")


def test_n_tie_shorted_to_vdd_fails(central, tmp_path):
    path = _copy(central, tmp_path, _metal1_to_rail("N+", "VDD"))
    where = _where(central, "N+", 0)
    with pytest.raises(ties.TieError, match=re.escape(f"N+ tie at {where} reaches VDD, VNW")):
        ties.check(path, "BIASTAP")


def test_metal1_one_unit_short_of_the_rail_passes(central, tmp_path):
    path = _copy(central, tmp_path, _metal1_to_rail("N+", "VDD", gap=1))
    found = ties.check(path, "BIASTAP")
    assert [labels for *_, labels in found] == [["VPW"], ["VNW"], ["VNW"], ["VPW"]]


def _join_p_strap_to_vnw_bar(layout, cell):
    p_tie = _ties(layout, cell, "P+")[0]
    n_tie = _ties(layout, cell, "N+")[0]
    # the N+ tie's strap stands on the VNW bar through its Via2
    _bridge(layout, cell, t.METAL2, _strap_of(layout, cell, p_tie), _strap_of(layout, cell, n_tie))


def test_tie_reaching_two_bars_fails(central, tmp_path):
    path = _copy(central, tmp_path, _join_p_strap_to_vnw_bar)
    p_where = _where(central, "P+", 0)
    n_where = _where(central, "N+", 0)
    with pytest.raises(ties.TieError) as caught:
        ties.check(path, "BIASTAP")
    assert f"P+ tie at {p_where} reaches VNW, VPW" in str(caught.value)
    assert f"N+ tie at {n_where} reaches VNW, VPW" in str(caught.value)


def test_short_drawn_in_a_subcell_fails(central, tmp_path):
    def change(layout, cell):
        tie = _ties(layout, cell, "P+")[0]
        rail = _labelled(layout, cell, t.METAL1, t.METAL1_TEXT, "VSS", tie.bbox().center().y)
        child = layout.create_cell("SHORT")
        _bridge(layout, child, t.METAL1, _metal1_of(layout, cell, tie), rail)
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))

    path = _copy(central, tmp_path, change)
    where = _where(central, "P+", 0)
    with pytest.raises(ties.TieError, match=re.escape(f"P+ tie at {where} reaches VPW, VSS")):
        ties.check(path, "BIASTAP")


def _vss_on_the_tie_pin_layer(layout, cell):
    metal = _metal1_of(layout, cell, _ties(layout, cell, "P+")[0])
    centre = metal.bbox().center()
    place = db.Trans(db.Vector(centre.x, centre.y))
    cell.shapes(layout.layer(*t.METAL1_PIN)).insert(db.Text("VSS", place))


def test_label_on_a_pin_layer_names_the_net(central, tmp_path):
    path = _copy(central, tmp_path, _vss_on_the_tie_pin_layer)
    where = _where(central, "P+", 0)
    with pytest.raises(ties.TieError, match=re.escape(f"P+ tie at {where} reaches VPW, VSS")):
        ties.check(path, "BIASTAP")


def _drop_lower_via2(layout, cell):
    shapes = cell.shapes(layout.layer(*t.VIA2))
    lowest = min(shapes.each(), key=lambda s: s.bbox().bottom)
    shapes.erase(lowest)


def test_open_via_to_the_vpw_bar_fails(central, tmp_path):
    path = _copy(central, tmp_path, _drop_lower_via2)
    where = _where(central, "P+", 0)
    with pytest.raises(ties.TieError, match=re.escape(f"P+ tie at {where} reaches no Metal3 pin")):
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


def _drop_n_ties(layout, cell):
    for tie in _ties(layout, cell, "N+"):
        shapes = cell.shapes(layout.layer(*t.ACTIV))
        for shape in list(shapes.each()):
            if shape.bbox() == tie.bbox():
                shapes.erase(shape)


def test_tap_without_n_ties_fails(central, tmp_path):
    path = _copy(central, tmp_path, _drop_n_ties)
    with pytest.raises(ties.TieError, match=r"no N\+ tie"):
        ties.check(path, "BIASTAP")


def _add_gate_poly(layout, cell):
    cell.shapes(layout.layer(*t.GATPOLY)).insert(db.Box(0, 1200, 130, 1500))


def test_layer_the_trace_cannot_place_fails(central, tmp_path):
    path = _copy(central, tmp_path, _add_gate_poly)
    with pytest.raises(ties.TieError, match=r"5/0"):
        ties.check(path, "BIASTAP")


def _stray_label(layout, cell):
    cell.shapes(layout.layer(*t.METAL1_TEXT)).insert(db.Text("VSS", db.Trans(db.Vector(720, 1500))))


def test_label_on_no_metal_fails(central, tmp_path):
    path = _copy(central, tmp_path, _stray_label)
    with pytest.raises(ties.TieError, match=r"label VSS at \(0.72, 1.5\) is on no Metal1"):
        ties.check(path, "BIASTAP")


def test_missing_cell_fails(central, tmp_path):
    with pytest.raises(ties.TieError, match="has no cell NOKIT_TAP"):
        ties.check(_built(central), "NOKIT_TAP")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ties.TieError, match="does not exist"):
        ties.check(tmp_path / "BIASTAP.gds", "BIASTAP")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "BIASTAP.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled" * 8)
    with pytest.raises(ties.TieError, match="not a readable layout"):
        ties.check(path, "BIASTAP")


def test_truncated_layout_fails(central, tmp_path):
    whole = _built(central).read_bytes()
    path = tmp_path / "BIASTAP.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(ties.TieError, match="not a readable layout"):
        ties.check(path, "BIASTAP")


def _label_well(layer, name, y):
    def change(layout, cell):
        cell.shapes(layout.layer(*layer)).insert(db.Text(name, db.Trans(db.Vector(720, y))))
    return change


@pytest.mark.parametrize("layer, name, y", [
    (t.SUBSTRATE_TEXT, "VPW", 900),
    (t.SUBSTRATE_TEXT, "VSS", 900),
    (t.NWELL_PIN, "VNW", 3000),
    (t.NWELL_PIN, "VNW", 0),
])
def test_any_well_label_fails(central, tmp_path, layer, name, y):
    # a label names a well whether or not a tie reaches it, so the tap's wells carry none
    path = _copy(central, tmp_path, _label_well(layer, name, y))
    with pytest.raises(ties.TieError, match=rf"well label {name} at \(0.72, {y / 1000}\)"):
        ties.check(path, "BIASTAP")


def _pin_without_metal(layout, cell):
    cell.shapes(layout.layer(*t.METAL3_PIN)).insert(db.Box(0, 1200, 400, 1400))


def test_pin_without_its_metal_fails(central, tmp_path):
    path = _copy(central, tmp_path, _pin_without_metal)
    with pytest.raises(ties.TieError, match=r"Metal3 pin at \(0.2, 1.3\) has no Metal3 under it"):
        ties.check(path, "BIASTAP")


def _bare_activ(layout, cell):
    cell.shapes(layout.layer(*t.ACTIV)).insert(db.Box(230, 1200, 600, 1500))


def test_activ_of_neither_kind_fails(central, tmp_path):
    path = _copy(central, tmp_path, _bare_activ)
    with pytest.raises(ties.TieError, match=r"Activ at \(0.415, 1.35\) is neither"):
        ties.check(path, "BIASTAP")


def _erase(layout, cell, layer, region):
    """Shapes of a layer that touch a region."""
    shapes = cell.shapes(layout.layer(*layer))
    for shape in list(shapes.each()):
        if shape.is_text():
            continue
        if not db.Region(shape.polygon).interacting(region).is_empty():
            shapes.erase(shape)


def _remove_upper_p_tie(layout, cell):
    tie = _ties(layout, cell, "P+")[-1]
    metal = _metal1_of(layout, cell, tie)
    vias = _region(layout, cell, t.VIA1).interacting(metal)
    contacts = _region(layout, cell, t.CONT).interacting(tie)
    _erase(layout, cell, t.VIA1, vias)
    _erase(layout, cell, t.METAL1, metal)
    _erase(layout, cell, t.CONT, contacts)
    _erase(layout, cell, t.PSD, tie)
    _erase(layout, cell, t.ACTIV, tie)


def test_tap_without_its_upper_p_tie_fails(central, tmp_path):
    path = _copy(central, tmp_path, _remove_upper_p_tie)
    where = _where(central, "P+", 1)
    with pytest.raises(ties.TieError, match=re.escape(f"no P+ tie at {where}")):
        ties.check(path, "BIASTAP")


def _remove_upper_p_activ(layout, cell):
    _erase(layout, cell, t.ACTIV, _ties(layout, cell, "P+")[-1])


def test_contacts_left_without_their_activ_fail(central, tmp_path):
    path = _copy(central, tmp_path, _remove_upper_p_activ)
    where = _where(central, "P+", 1)
    with pytest.raises(ties.TieError, match=re.escape(f"no P+ tie at {where}")):
        ties.check(path, "BIASTAP")


def _text(layout, cell, layer, name, region):
    centre = region.bbox().center()
    cell.shapes(layout.layer(*layer)).insert(db.Text(name, db.Trans(db.Vector(centre.x, centre.y))))


def _label_for_upper_via1(layout, cell):
    metal = _metal1_of(layout, cell, _ties(layout, cell, "P+")[-1])
    _erase(layout, cell, t.VIA1, _region(layout, cell, t.VIA1).interacting(metal))
    _text(layout, cell, t.METAL1_TEXT, "VPW", metal)


def test_label_on_metal1_in_place_of_via1_fails(central, tmp_path):
    path = _copy(central, tmp_path, _label_for_upper_via1)
    where = _where(central, "P+", 1)
    with pytest.raises(ties.TieError) as caught:
        ties.check(path, "BIASTAP")
    assert f"P+ tie at {where} lacks its Via1" in str(caught.value)
    assert f"P+ tie at {where} reaches no Metal3 pin" in str(caught.value)


def _label_for_lower_via2(layout, cell):
    _drop_lower_via2(layout, cell)
    strap = _strap_of(layout, cell, _ties(layout, cell, "P+")[0])
    _text(layout, cell, t.METAL2_TEXT, "VPW", strap)


def test_label_on_metal2_in_place_of_via2_fails(central, tmp_path):
    path = _copy(central, tmp_path, _label_for_lower_via2)
    where = _where(central, "P+", 0)
    with pytest.raises(ties.TieError) as caught:
        ties.check(path, "BIASTAP")
    assert f"P+ tie at {where} lacks its Via2" in str(caught.value)
    assert f"P+ tie at {where} reaches no Metal3 pin" in str(caught.value)


def _erase_texts(layout, cell, layer, name):
    shapes = cell.shapes(layout.layer(*layer))
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text.string == name:
            shapes.erase(shape)


def _p_tie_on_unlabelled_vss(layout, cell):
    _metal1_to_rail("P+", "VSS")(layout, cell)
    _erase_texts(layout, cell, t.METAL1_TEXT, "VSS")


def test_p_tie_on_an_unlabelled_vss_rail_fails(central, tmp_path):
    path = _copy(central, tmp_path, _p_tie_on_unlabelled_vss)
    where = _where(central, "P+", 0)
    with pytest.raises(ties.TieError) as caught:
        ties.check(path, "BIASTAP")
    assert "VSS rail at y = 0.0 carries no VSS label" in str(caught.value)
    assert f"VSS rail at y = 0.0 reaches the P+ tie at {where}" in str(caught.value)


def test_unlabelled_vss_rails_fail(central, tmp_path):
    path = _copy(central, tmp_path,
                 lambda layout, cell: _erase_texts(layout, cell, t.METAL1_TEXT, "VSS"))
    with pytest.raises(ties.TieError) as caught:
        ties.check(path, "BIASTAP")
    assert "VSS rail at y = 0.0 carries no VSS label" in str(caught.value)
    assert "VSS rail at y = 7.56 carries no VSS label" in str(caught.value)


def _drop_one_contact(layout, cell):
    tie = _ties(layout, cell, "N+")[0]
    contacts = sorted(_region(layout, cell, t.CONT).interacting(tie).each(),
                      key=lambda contact: contact.bbox().left)
    _erase(layout, cell, t.CONT, db.Region(contacts[-1]))


def test_tie_short_of_a_contact_fails(central, tmp_path):
    path = _copy(central, tmp_path, _drop_one_contact)
    where = _where(central, "N+", 0)
    with pytest.raises(ties.TieError, match=re.escape(f"N+ tie at {where} lacks its contact at")):
        ties.check(path, "BIASTAP")


def _shift_lower_via2(step):
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*t.VIA2))
        lowest = min(shapes.each(), key=lambda s: s.bbox().bottom)
        shapes.transform(lowest, db.Trans(db.Vector(step, 0)))
    return change


def test_via2_one_unit_off_its_place_fails(central, tmp_path):
    path = _copy(central, tmp_path, _shift_lower_via2(1))
    where = _where(central, "P+", 0)
    with pytest.raises(ties.TieError, match=re.escape(f"P+ tie at {where} lacks its Via2 at")):
        ties.check(path, "BIASTAP")


def _lower_bar_through_another_via2(layout, cell):
    """The lower P+ strap loses its Via2 and reaches the VPW bar through a cut of its own
    at the tap's right, on a Metal2 jog."""
    _drop_lower_via2(layout, cell)
    strap = _strap_of(layout, cell, _ties(layout, cell, "P+")[0]).bbox()
    bar = _labelled(layout, cell, t.METAL3, t.METAL3_TEXT, "VPW", 0).bbox()
    y = bar.center().y
    cell.shapes(layout.layer(*t.METAL2)).insert(db.Box(strap.left, y - 100, 1340, y + 100))
    cell.shapes(layout.layer(*t.VIA2)).insert(db.Box(1140, y - 95, 1330, y + 95))


def test_bar_reached_through_a_cut_the_source_does_not_draw_fails(central, tmp_path):
    path = _copy(central, tmp_path, _lower_bar_through_another_via2)
    where = _where(central, "P+", 0)
    with pytest.raises(ties.TieError) as caught:
        ties.check(path, "BIASTAP")
    assert f"P+ tie at {where} lacks its Via2" in str(caught.value)
    assert "reaches no Metal3 pin" not in str(caught.value)


def _extra_p_activ(layout, cell):
    cell.shapes(layout.layer(*t.ACTIV)).insert(db.Box(300, 1200, 600, 1500))
    cell.shapes(layout.layer(*t.PSD)).insert(db.Box(160, 1050, 740, 1650))


def test_activ_the_source_does_not_draw_fails(central, tmp_path):
    path = _copy(central, tmp_path, _extra_p_activ)
    stray = re.escape("Activ at (0.45, 1.35) is no tie the source draws")
    with pytest.raises(ties.TieError, match=stray):
        ties.check(path, "BIASTAP")


def _shrink_lower_n_activ(layout, cell):
    tie = _ties(layout, cell, "N+")[0]
    box = tie.bbox()
    _erase(layout, cell, t.ACTIV, tie)
    cell.shapes(layout.layer(*t.ACTIV)).insert(db.Box(box.left, box.bottom, box.right, box.top - 1))


def test_activ_one_unit_short_of_its_box_fails(central, tmp_path):
    path = _copy(central, tmp_path, _shrink_lower_n_activ)
    where = _where(central, "N+", 0)
    with pytest.raises(ties.TieError, match=re.escape(f"N+ tie at {where} has Activ short of")):
        ties.check(path, "BIASTAP")


def _lower_p_tie_in_nwell(layout, cell):
    tie = _ties(layout, cell, "P+")[0]
    _erase(layout, cell, t.PSD, tie)
    cell.shapes(layout.layer(*t.NWELL)).insert(tie.bbox().enlarged(310))


def test_p_tie_drawn_as_an_n_tie_fails(central, tmp_path):
    path = _copy(central, tmp_path, _lower_p_tie_in_nwell)
    where = _where(central, "P+", 0)
    with pytest.raises(ties.TieError, match=re.escape(f"P+ tie at {where} is drawn as an N+ tie")):
        ties.check(path, "BIASTAP")


def test_source_without_ties_fails(central):
    with pytest.raises(ties.TieError, match="draws no tie"):
        ties.check(_built(central), "BIASTAP", [], tap.rails())


def test_ties_command_passes_the_built_tap(central, capsys):
    root, _ = central
    assert cli.main(["ties", "BIASTAP", "--root", str(root)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "P+ tie at (0.720, 0.465) reaches VPW", "N+ tie at (0.720, 3.060) reaches VNW",
        "N+ tie at (0.720, 4.500) reaches VNW", "P+ tie at (0.720, 7.095) reaches VPW"]


def test_ties_command_on_a_gate_fails(central, capsys):
    root, _ = central
    assert cli.main(["ties", "INV_X1", "--root", str(root)]) == 2
    assert "INV_X1 is a gate cell, not a tap" in capsys.readouterr().err


def test_ties_command_without_a_source_fails(tmp_path, capsys):
    assert cli.main(["ties", "BIASTAP", "--root", str(tmp_path)]) == 2
    assert "unknown cell 'BIASTAP'" in capsys.readouterr().err


def _cut_lower_vpw_bar(gap):
    """The lower VPW bar, drawing and pin shape, less a box of the given x span in um."""
    def change(layout, cell):
        bar = _labelled(layout, cell, t.METAL3, t.METAL3_TEXT, "VPW", 0).bbox()
        left, right = (round(x / layout.dbu) for x in gap)
        cut = db.Region(db.Box(left, bar.bottom, right, bar.top))
        for layer in (t.METAL3, t.METAL3_PIN):
            kept = _region(layout, cell, layer).interacting(db.Region(bar)) - cut
            _erase(layout, cell, layer, db.Region(bar))
            cell.shapes(layout.layer(*layer)).insert(kept)
    return change


@pytest.mark.parametrize("gap", [(1.439, 1.44), (1.0, 1.1)], ids=["one unit short", "cut in two"])
def test_tie_on_a_bar_short_of_the_tap_fails(central, tmp_path, gap):
    # the tie still reaches VPW through all its cuts, but its piece of the bar no longer runs
    # across the tap as the source draws it
    path = _copy(central, tmp_path, _cut_lower_vpw_bar(gap))
    where = _where(central, "P+", 0)
    with pytest.raises(ties.TieError) as caught:
        ties.check(path, "BIASTAP")
    assert str(caught.value) == f"BIASTAP: P+ tie at {where} does not reach its VPW bar at y = 0.84"


def _drop_lower_vpw_pin(layout, cell):
    bar = _labelled(layout, cell, t.METAL3, t.METAL3_TEXT, "VPW", 0)
    _erase(layout, cell, t.METAL3_PIN, bar)


def test_bar_without_its_pin_shape_fails(central, tmp_path):
    path = _copy(central, tmp_path, _drop_lower_vpw_pin)
    where = _where(central, "P+", 0)
    with pytest.raises(ties.TieError) as caught:
        ties.check(path, "BIASTAP")
    assert str(caught.value) == (f"BIASTAP: P+ tie at {where} reaches the Metal3 of its VPW bar "
                                 f"at y = 0.84, but the bar's Metal3 pin shape is missing")


def _nbulay(box):
    """nBuLay replaced by one box in um, or removed."""
    def change(layout, cell):
        cell.shapes(layout.layer(*t.NBULAY)).clear()
        if box is not None:
            cell.shapes(layout.layer(*t.NBULAY)).insert(
                db.Box(*(round(value / layout.dbu) for value in box)))
    return change


NBULAY = (-1.24, -1.24, 2.68, 8.8)
OFF_NBULAY = "is not over nBuLay reaching 1.24 um beyond its Activ (nmosi.b)"


def test_tap_without_nbulay_fails(central, tmp_path):
    path = _copy(central, tmp_path, _nbulay(None))
    with pytest.raises(ties.TieError) as caught:
        ties.check(path, "BIASTAP")
    for index in (0, 1):
        assert f"P+ tie at {_where(central, 'P+', index)} {OFF_NBULAY}" in str(caught.value)


def test_nbulay_only_above_the_lower_band_fails(central, tmp_path):
    path = _copy(central, tmp_path, _nbulay((NBULAY[0], 1.0, NBULAY[2], NBULAY[3])))
    with pytest.raises(ties.TieError) as caught:
        ties.check(path, "BIASTAP")
    assert f"P+ tie at {_where(central, 'P+', 0)} {OFF_NBULAY}" in str(caught.value)
    assert f"P+ tie at {_where(central, 'P+', 1)} {OFF_NBULAY}" not in str(caught.value)


def _p_activ(central, index):
    layout = db.Layout()
    layout.read(str(_built(central)))
    box = _ties(layout, layout.cell("BIASTAP"), "P+")[index].bbox()
    return [value * layout.dbu for value in (box.left, box.bottom, box.right, box.top)]


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
@pytest.mark.parametrize("short", [0, 0.001], ids=["at the rule", "one grid step short"])
def test_nbulay_reach_at_the_rule(central, tmp_path, side, short):
    # each side in turn ends 1.24 um beyond the P+ ties' Activ, or a grid step less; both ties
    # share their left and right edges, and the lower is judged at the bottom, the upper at the top
    judged = {"left": (0, 1), "bottom": (0,), "right": (0, 1), "top": (1,)}[side]
    edge = ("left", "bottom", "right", "top").index(side)
    outward = -1 if side in ("left", "bottom") else 1
    box = list(NBULAY)
    box[edge] = round(_p_activ(central, judged[-1])[edge] + outward * (1.24 - short), 3)
    path = _copy(central, tmp_path, _nbulay(box))
    if not short:
        ties.check(path, "BIASTAP")
        return
    with pytest.raises(ties.TieError) as caught:
        ties.check(path, "BIASTAP")
    said = [f"P+ tie at {_where(central, 'P+', index)} {OFF_NBULAY}, so it ties VPW to the "
            f"substrate wherever no neighbour's nBuLay covers it" for index in judged]
    assert str(caught.value) == "BIASTAP: " + "; ".join(said)


def _nwell_around_lower_p_tie(layout, cell):
    tie = _ties(layout, cell, "P+")[0]
    ring = db.Region(tie.bbox().enlarged(300)) - db.Region(tie.bbox().enlarged(100))
    cell.shapes(layout.layer(*t.NWELL)).insert(ring)


def test_p_tie_in_a_pocket_apart_from_the_nmos_band_fails(central, tmp_path):
    path = _copy(central, tmp_path, _nwell_around_lower_p_tie)
    where = _where(central, "P+", 0)
    with pytest.raises(ties.TieError, match=re.escape(
            f"P+ tie at {where} is not in a p-well band with the rows' NMOS")):
        ties.check(path, "BIASTAP")
