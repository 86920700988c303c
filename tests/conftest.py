import shutil
from pathlib import Path

import pytest

from ombra.cell import build

ROOT = Path(__file__).resolve().parent.parent


def project_copy(folder, names):
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    for name in names:
        shutil.copy(ROOT / "cells" / f"{name}.yaml", folder / "cells")
    return folder


@pytest.fixture(scope="session")
def central(tmp_path_factory):
    names = ["INV_X1", "NAND2_X1", "BIASTAP"]
    root = project_copy(tmp_path_factory.mktemp("central"), names)
    results = {name: build.build_cell(name, root) for name in names}
    return root, results


@pytest.fixture(scope="session")
def extractable(central):
    """The central copy with what signoff extract reads for INV_X1: the configuration and views."""
    root, _ = central
    if not (root / "signoff").exists():
        shutil.copytree(ROOT / "signoff", root / "signoff")
    (root / "lef").mkdir(exist_ok=True)
    shutil.copy(root / "build" / "cdl" / "INV_X1.cdl", root / "cells")
    shutil.copy(root / "build" / "lef" / "INV_X1.lef", root / "lef")
    return root

