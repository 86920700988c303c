import bisect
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


def integral(samples, key, start, stop):
    """Trapezoid rule from start to stop (s), with the values at both ends interpolated."""
    times, values = samples["time"], samples[key]
    first = max(bisect.bisect_right(times, start) - 1, 0)
    last = min(bisect.bisect_left(times, stop), len(times) - 1)
    total = 0.0
    for k in range(first, last):
        low, high = max(times[k], start), min(times[k + 1], stop)
        if high <= low:
            continue
        slope = (values[k + 1] - values[k]) / (times[k + 1] - times[k])
        total += (values[k] + slope * ((low + high) / 2 - times[k])) * (high - low)
    return total
