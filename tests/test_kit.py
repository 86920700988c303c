import os
import subprocess
import sys
from pathlib import Path

import pytest

from ombra.block import pinaccess
from ombra.cell import build, devices, layers
from ombra.char import characteriser, datasheet, kit_schematic
from ombra.char.grid import TYPICAL
from ombra.kit import KitRootError, kit_folder
from conftest import ROOT, project_copy

READERS = {
    "layer properties": layers.kit_properties,
    "magic startup file": devices.magic_rc,
    "cell LEF": build.kit_lef,
    "schematic netlist": kit_schematic.netlist_file,
    "typical Liberty": lambda: datasheet.kit_library(TYPICAL),
    "ngspice models": characteriser.kit_models,
}


def _right_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("the tests read the kit from PDK_ROOT, which is not set")
    return Path(root)


@pytest.mark.parametrize("reader", READERS.values(), ids=READERS.keys())
def test_unset_root_fails(monkeypatch, reader):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitRootError, match=r"PDK_ROOT is not set; the kit is read from "
                       r"\$PDK_ROOT/ihp-sg13g2"):
        reader()


@pytest.mark.parametrize("reader", READERS.values(), ids=READERS.keys())
def test_empty_root_fails(monkeypatch, reader):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitRootError, match=r"PDK_ROOT is empty; the kit is read from "
                       r"\$PDK_ROOT/ihp-sg13g2"):
        reader()


@pytest.mark.parametrize("reader", READERS.values(), ids=READERS.keys())
def test_root_without_the_kit_fails(monkeypatch, tmp_path, reader):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitRootError) as error:
        reader()
    assert str(error.value) == (f"PDK_ROOT={tmp_path} holds no kit ihp-sg13g2: "
                                f"{tmp_path / 'ihp-sg13g2'} is not a folder")


def test_unknown_kit_name_fails():
    root = _right_root()
    with pytest.raises(KitRootError) as error:
        kit_folder("nokit")
    assert str(error.value) == (f"PDK_ROOT={root} holds no kit nokit: {root / 'nokit'} is not "
                                "a folder")


def test_right_root_reaches_every_kit_file():
    root = _right_root()
    assert kit_folder() == root / "ihp-sg13g2"
    for what, reader in READERS.items():
        path = reader()
        assert path.is_relative_to(root / "ihp-sg13g2"), what
        assert path.exists(), f"the kit's {what} {path} does not exist"


def test_command_line_names_the_unset_root(tmp_path):
    project_copy(tmp_path, ["NAND2_X1"])
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    run = subprocess.run([sys.executable, "-m", "ombra", "cell", "NAND2_X1", "--root",
                          str(tmp_path)], capture_output=True, text=True, cwd=ROOT,
                         env=environment)
    assert run.returncode == 1
    assert run.stderr == "ombra cell: PDK_ROOT is not set; the kit is read from " \
        "$PDK_ROOT/ihp-sg13g2\n"
    assert not (tmp_path / "build").exists()


def test_kit_subset_names_the_unset_root(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert pinaccess.main(["subset", str(tmp_path / "kit_cells.lib")]) == 1
    assert capsys.readouterr().err == "ombra.block.pinaccess: PDK_ROOT is not set; the kit is " \
        "read from $PDK_ROOT/ihp-sg13g2\n"
    assert not (tmp_path / "kit_cells.lib").exists()
