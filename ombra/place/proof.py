import argparse
import json
import statistics
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import network, placer
from .sizes import SizeError, Sizes

FIXTURE = Path(__file__).resolve().parents[2] / "tests" / "cases" / "enumeration.json"
PARTS = ("enumeration", "classes", "counts")
AGAINST = {"enumeration": "the enumeration's",
           "classes": "the least over the reference's classes"}


class FixtureError(ValueError):
    pass


@dataclass
class Proof:
    compared: dict = field(default_factory=lambda: {part: 0 for part in PARTS})
    differ: dict = field(default_factory=lambda: {part: 0 for part in PARTS})
    misses: list = field(default_factory=list)
    shares: dict = field(default_factory=lambda: {mode: [] for mode in placer.MODES})
    seconds: float = 0.0


def load(path=FIXTURE):
    path = Path(path)
    if not path.is_file():
        raise FixtureError(f"{path} is missing; write it with 'python3 -m ombra.place.reference'")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FixtureError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict) or not {"sizes", "netlists", "reordered"} <= set(data):
        raise FixtureError(f"{path}: needs sizes, netlists and reordered")
    if not data["netlists"] or not data["reordered"]:
        raise FixtureError(f"{path}: holds no netlists or no series orders")
    enumerated = {"R" in entry for entry in data["reordered"]}
    if enumerated != {True, False}:
        raise FixtureError(f"{path}: needs functions with and without enumerated R optima")
    return data


def _label(entry):
    name = entry.get("name")
    text = "; ".join(entry["stages"])
    fingers = f", fingers {entry['fingers']}" if entry.get("fingers") else ""
    return f"{name + ' ' if name else ''}{text} ({entry['style']}{fingers})"


def _expect(proof, part, label, mode, found, wanted):
    proof.compared[part] += 1
    if list(found) != list(wanted):
        proof.differ[part] += 1
        proof.misses.append(f"{label} {mode}: the placer's {list(found)} differs from "
                            f"{AGAINST[part]} {list(wanted)}")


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
        for mode in placer.MODES:
            found = placer.place(netlist, sizes, mode, entry["style"])
            _expect(proof, "enumeration", _label(entry), mode, found.key, entry[mode])
            if entry["style"] == "relaxed" and len(netlist.pmos) == 5 and not entry.get("name"):
                proof.shares[mode].append(found.leaves / entry["layouts"])
    if named:
        proof.seconds = time.process_time() - start
        return proof

    # R against the enumeration up to four transistors a row, and beyond that against
    # the least of the placer's own results over the reference's classes
    for entry in data["reordered"]:
        name = f"{entry['name']} " if entry.get("name") else ""
        label = f"{name}{entry['expression']} R"
        stages = [(None, network.parse(entry["expression"]))]
        for mode in placer.MODES:
            found = placer.place_reordered(stages, sizes, mode)
            if "R" in entry:
                _expect(proof, "enumeration", label, mode, found.key, entry["R"][mode])
            else:
                least = min(placer.place(network.netlist_of(text), sizes, mode).key
                            for text in entry["classes"])
                _expect(proof, "classes", label, mode, found.key, least)
        proof.compared["counts"] += 1
        if found.classes != entry["count"]:
            proof.differ["counts"] += 1
            proof.misses.append(f"{label}: {found.classes} classes placed, "
                                f"the reference has {entry['count']}")
    proof.seconds = time.process_time() - start
    return proof


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ombra.place.proof",
                                     description="compare the placer with the reference enumeration")
    parser.add_argument("--fixture", default=str(FIXTURE))
    parser.add_argument("--named", action="store_true",
                        help="only the cases of tests/cases/placement.yaml, by mode")
    args = parser.parse_args(argv)
    try:
        proof = check(load(args.fixture), Sizes.measured(), args.named)
    except (FixtureError, SizeError) as error:
        print(f"ombra.place.proof: {error}", file=sys.stderr)
        return 1
    for line in proof.misses:
        print(line)
    if args.named:
        for mode in placer.MODES:
            count = sum(1 for line in proof.misses if f") {mode}: " in line)
            print(f"{mode}: {count} named cases differ")
        return 1 if proof.misses else 0
    print(f"{proof.compared['enumeration']} placer costs compared with the enumeration, "
          f"{proof.differ['enumeration']} differ")
    print(f"{proof.compared['classes']} reordered results compared with the least over the "
          f"reference's classes, {proof.differ['classes']} differ")
    print(f"{proof.compared['counts']} class counts compared with the reference's, "
          f"{proof.differ['counts']} differ")
    print(f"{proof.seconds:.1f} s of one core")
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
