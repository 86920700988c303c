import pytest

from ombra.block import wells
from ombra.cell import layers, template as t, ties


def test_table_matches_the_kit():
    assert layers.against_kit() == []


def test_changed_number_fails():
    table = dict(layers.KIT)
    table["Metal3.pin"] = (30, 3)
    assert layers.against_kit(table) == ["Metal3.pin is 30/3 here but 30/2 in the kit"]


def test_changed_layer_fails():
    table = dict(layers.KIT)
    table["prBoundary.boundary"] = (190, 4)
    assert layers.against_kit(table) == ["prBoundary.boundary is 190/4 here but 189/4 in the kit"]


def test_name_the_kit_lacks_fails():
    table = dict(layers.KIT)
    table["Metal9.drawing"] = (99, 0)
    assert layers.against_kit(table) == ["Metal9.drawing is not in the kit's layer properties"]


def test_missing_properties_file_fails(tmp_path):
    with pytest.raises(layers.LayerError, match="does not exist"):
        layers.against_kit(path=tmp_path / "nokit.lyp")


def test_garbled_properties_file_fails(tmp_path):
    path = tmp_path / "nokit.lyp"
    path.write_text("<layer-properties><properties><name>Metal1.drawing</name>")
    with pytest.raises(layers.LayerError, match="not readable"):
        layers.against_kit(path=path)


def test_unparsed_source_fails(tmp_path):
    path = tmp_path / "nokit.lyp"
    path.write_text("<layer-properties><properties><name>Metal1.drawing</name>"
                    "<source>eight</source></properties></layer-properties>")
    with pytest.raises(layers.LayerError, match="Metal1.drawing has the source 'eight'"):
        layers.against_kit(path=path)


def test_template_reads_the_table():
    for name, key in (("Activ.drawing", t.ACTIV), ("Metal3.pin", t.METAL3_PIN),
                      ("Substrate.text", t.SUBSTRATE_TEXT), ("prBoundary.boundary", t.BOUNDARY)):
        assert key is layers.KIT[name]


def test_trace_and_well_check_read_the_table():
    for name, key in ties.STACK:
        assert key is layers.KIT[f"{name}.drawing"]
    assert wells.WELL_TEXTS[0] is layers.KIT["Substrate.text"]
    assert wells.WELL_TEXTS[1] is layers.KIT["NWell.pin"]


def test_text_purpose_on_another_datatype_fails(tmp_path):
    path = tmp_path / "nokit.lyp"
    entries = [f"<properties><name>{name}</name><source>{key[0]}/{key[1]}</source></properties>"
               for name, key in layers.KIT.items() if name != "TopMetal2.text"]
    entries.append("<properties><name>TopMetal2.text</name><source>134/26</source></properties>")
    path.write_text("<layer-properties>" + "".join(entries) + "</layer-properties>")
    table = {name: key for name, key in layers.KIT.items() if name != "TopMetal2.text"}
    assert layers.against_kit(table, path) == [
        "the kit's TopMetal2.text is on datatype 26, not on the text datatype 25"]
