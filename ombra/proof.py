import argparse
import json
import statistics
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import network, place
from .sizes import SizeError, Sizes

FIXTURE = Path(__file__).resolve().parent.parent / "tests" / "cases" / "enumeration.json"


class FixtureError(ValueError):
    pass


@dataclass
class Proof:
    compared: int = 0
    misses: list = field(default_factory=list)
    shares: dict = field(default_factory=lambda: {mode: [] for mode in place.MODES})
    seconds: float = 0.0


def load(path=FIXTURE):
    path = Path(path)
    if not path.is_file():
        raise FixtureError(f"{path} is missing; write it with 'python3 -m ombra.reference'")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FixtureError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict) or not {"sizes", "netlists", "classes"} <= set(data):
        raise FixtureError(f"{path}: needs sizes, netlists and classes")
    if not data["netlists"] or not data["classes"]:
        raise FixtureError(f"{path}: holds no netlists or no classes")
    return data


def _label(entry):
    name = entry.get("name")
    text = "; ".join(entry["stages"])
    fingers = f", fingers {entry['fingers']}" if entry.get("fingers") else ""
    return f"{name + ' ' if name else ''}{text} ({entry['style']}{fingers})"


def _expect(proof, label, mode, found, wanted):
    proof.compared += 1
    if list(found) != list(wanted):
        proof.misses.append(f"{label} {mode}: the placer's {list(found)} differs from "
                            f"the enumeration's {list(wanted)}")


def check(data, sizes, named=False):
    """Compare the placer with the reference enumeration's optima, mode by mode;
    named keeps to the cases of tests/cases/placement.yaml."""
    start = time.process_time()
    stored = data["sizes"]
    held = {"lt1": sizes.lt1, "lt2": sizes.lt2, "lds": sizes.lds, "pitch": sizes.pitch,
            "reach": sizes.reach}
    if stored != held:
        raise FixtureError(f"the fixture was written for {stored}, the placer measures {held}")
    proof = Proof()

    # fixed netlists
    for entry in data["netlists"]:
        if named and not entry.get("name"):
            continue
        netlist = network.netlist_of(entry["stages"], entry.get("fingers"))
        for mode in place.MODES:
            found = place.place(netlist, sizes, mode, entry["style"])
            _expect(proof, _label(entry), mode, found.key, entry[mode])
            if entry["style"] == "relaxed" and len(netlist.pmos) == 5 and not entry.get("name"):
                proof.shares[mode].append(found.leaves / entry["layouts"])
    if named:
        proof.seconds = time.process_time() - start
        return proof

    # every class up to four inputs
    for entry in data["classes"]:
        stages = [(None, network.parse(entry["expression"]))]
        for mode in place.MODES:
            found = place.place_reordered(stages, sizes, mode)
            _expect(proof, f"{entry['expression']} R", mode, found.key, entry["R"][mode])
        if found.classes != entry["count"]:
            proof.misses.append(f"{entry['expression']}: {found.classes} classes placed, "
                                f"the enumeration has {entry['count']}")

    # five inputs: R against the least over the classes
    for text in network.read_once(5):
        tree = network.parse(text)
        classes = network.reorderings(tree)
        for mode in place.MODES:
            found = place.place_reordered([(None, tree)], sizes, mode)
            least = min(place.place(network.netlist([(None, other)]), sizes, mode).key
                        for other in classes)
            _expect(proof, f"{text} R", mode, found.key, least)
    proof.seconds = time.process_time() - start
    return proof


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ombra.proof",
                                     description="compare the placer with the reference enumeration")
    parser.add_argument("--fixture", default=str(FIXTURE))
    parser.add_argument("--named", action="store_true",
                        help="only the cases of tests/cases/placement.yaml, by mode")
    args = parser.parse_args(argv)
    try:
        proof = check(load(args.fixture), Sizes.measured(), args.named)
    except (FixtureError, SizeError) as error:
        print(f"ombra.proof: {error}", file=sys.stderr)
        return 1
    for line in proof.misses:
        print(line)
    if args.named:
        for mode in place.MODES:
            count = sum(1 for line in proof.misses if f") {mode}: " in line)
            print(f"{mode}: {count} named cases differ")
        return 1 if proof.misses else 0
    print(f"{proof.compared} placer costs compared with the enumeration, "
          f"{len(proof.misses)} differ ({proof.seconds:.1f} s of one core)")
    print("benchmark: median share of complete layouts visited against the enumeration, "
          "five transistors a row")
    for mode, shares in proof.shares.items():
        if shares:
            print(f"  {mode:<3} {100 * statistics.median(shares):.3f}% "
                  f"(largest {100 * max(shares):.3f}%, {len(shares)} netlists)")
        else:
            print(f"  {mode:<3} no five-transistor netlist in the fixture")
            proof.misses.append(f"{mode}: no five-transistor netlist")
    return 1 if proof.misses else 0


if __name__ == "__main__":
    sys.exit(main())
