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
