import math
import re
from pathlib import Path

from ..char import bias

DECK = Path("benches") / "tap.sp"
FIGURES = ("vpw_charge_fc", "vnw_charge_fc")
LINE = re.compile(r"^(\w+) = (.*)$", re.M)


class TapBenchError(RuntimeError):
    pass


def figures(text):
    """The tap deck's figures from what ngspice printed, each once and finite."""
    printed = {}
    for name, value in LINE.findall(text):
        printed.setdefault(name, []).append(value)
    found = {}
    for name in FIGURES:
        values = printed.get(name, [])
        if not values:
            raise TapBenchError(f"the deck printed no {name}")
        if len(values) > 1:
            raise TapBenchError(f"the deck printed {name} {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError:
            found[name] = math.nan
        if not math.isfinite(found[name]):
            raise TapBenchError(f"unreadable figure '{name} = {values[0]}'")
    return found


def deck(netlist, vdd, root="."):
    """benches/tap.sp as signoff feeds it: the supply as a parameter, the cell by include."""
    path = Path(root) / DECK
    if not path.is_file():
        raise TapBenchError(f"{path} does not exist")
    title, _, body = path.read_text().partition("\n")
    return f"{title}\n.param vdd={vdd:g}\n.include \"{Path(netlist).resolve()}\"\n{body}"


def run(netlist, folder, vdd=1.2, root=".", ngspice="ngspice"):
    """The charge figures of the tap deck on one netlist of BIASTAP, through the project's
    ngspice runner in its own folder on one thread."""
    if not Path(netlist).is_file():
        raise TapBenchError(f"{netlist} does not exist")
    try:
        output, _ = bias.run_deck(deck(netlist, vdd, root), Path(folder), ngspice)
    except bias.BiasError as error:
        raise TapBenchError(f"the tap deck: {error}") from None
    return figures(output)
