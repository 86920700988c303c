import shutil
from types import SimpleNamespace

import pytest

from ombra.char import characteriser as char
from ombra.char import step

TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
POINT = ("INV_X1", "A", "rise", (6, 1))
FINE = {"delay": 0.2, "transition": 0.1, "energy": 0.005}

# a coarse share of the step rule, at which INV_X1's tables move past their limits at half the step
COARSE_SHARE = 4


def _rows(breach):
    coarse = dict(FINE, delay=0.21) if breach else FINE
    return step.compare({POINT: coarse}, {POINT: FINE})


# the sum over the corners

@pytest.mark.parametrize("first, second, code", [
    (True, False, 1), (False, True, 1), (False, False, 0),
], ids=["first", "second", "neither"])
def test_breach_at_any_one_corner_fails(monkeypatch, first, second, code):
    found = {(TYPICAL, "the built tables against half the step", False): _rows(first),
             (SLOW, "the built tables against half the step", False): _rows(second)}
    worker = SimpleNamespace(points={"INV_X1": 28}, transients={"INV_X1": 28},
                             seconds={"INV_X1": 1.0}, repeated={"INV_X1": 0})
    monkeypatch.setattr(step, "check", lambda *args, **kwargs: (found, worker))
    assert step.main(["--corner", TYPICAL, "--corner", SLOW]) == code


# the half-step rerun through ngspice

def test_tables_at_a_coarse_share_fail_the_half_step_check(extractable, tmp_path, monkeypatch):
    # a root of its own, so that the tables of other tests are not overwritten at the coarse share
    root = tmp_path / "root"
    shutil.copytree(extractable, root)
    monkeypatch.setattr(char, "STEPS_AN_EDGE", COARSE_SHARE)
    char.characterise(root, ["INV_X1"], corner_names=[TYPICAL])

    found, _ = step.check(root, [TYPICAL])
    rows, = found.values()
    assert len(rows) == 2 * 3 * len(step.LIGHT_LOADS)
    assert step.breaches(rows)
