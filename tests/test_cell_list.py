import shutil

import pytest

from ombra.cell import source
from conftest import ROOT


def _copy(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells", ignore=shutil.ignore_patterns("*.cdl", "*.v"))
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "ombra.toml", tmp_path / "signoff")
    return tmp_path


def test_sources_and_signoff_list_the_same_cells():
    assert source.unlisted(ROOT) == []


def test_source_missing_from_signoff_fails(tmp_path):
    root = _copy(tmp_path)
    shutil.copy(root / "cells" / "INV_X1.yaml", root / "cells" / "INV_X2.yaml")
    assert source.unlisted(root) == ["INV_X2 has a source in cells/ but is not in signoff/ombra.toml"]


def test_signoff_cell_without_source_fails(tmp_path):
    root = _copy(tmp_path)
    (root / "cells" / "NAND2_X1.yaml").unlink()
    assert source.unlisted(root) == ["NAND2_X1 is in signoff/ombra.toml but has no source in cells/"]


def test_unreadable_configuration_fails(tmp_path):
    root = _copy(tmp_path)
    (root / "signoff" / "ombra.toml").write_text("[library\n")
    with pytest.raises(source.SourceError, match="no readable"):
        source.unlisted(root)
