import argparse
import itertools
import json
import sys
import time
from collections import Counter
from pathlib import Path

import yaml

from . import network
from .network import SUPPLIES, ExpressionError
from .sizes import SizeError, Sizes

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "placement.yaml"
MODES = ("W", "WH", "A")
STYLES = ("relaxed", "tgm")
CASE_KEYS = {"name", "stages", "fingers"}


class CaseError(ValueError):
    pass


def gate_span(sizes, gates):
    """Contact to contact across 'gates' gates with no contact between them."""
    return sizes.lt1 + (gates - 1) * (sizes.lt2 - sizes.lt1)


def abutments(arrangement):
    """Whether each unit shares its left node with the right node of the unit before it."""
    nodes = [unit.nodes(flipped) for unit, flipped in arrangement]
    return [position > 0 and nodes[position - 1][-1] == nodes[position][0]
            for position in range(len(nodes))]


def relaxed_row(arrangement, bare, sizes):
    """Width and contacted (net, x) nodes of one row drawn on its own."""
    abuts = abutments(arrangement) + [False]
    x = 0
    gates = 0
    contacts = []
    for position, (unit, flipped) in enumerate(arrangement):
        nodes = unit.nodes(flipped)
        if not abuts[position]:
            if position:
                x += sizes.lds
            contacts.append((nodes[0], x))
        for index in range(1, len(nodes)):
            gates += 1
            shared = index == len(nodes) - 1 and abuts[position + 1]
            if shared and nodes[index] in bare:
                continue
            x += gate_span(sizes, gates)
            gates = 0
            contacts.append((nodes[index], x))
    return x, tuple(contacts)


def aligned_rows(p_row, n_row, bare, sizes):
    """Width and contacted (net, x) nodes of both rows on one column grid (tgm)."""
    rows = [(row, abutments(row) + [False]) for row in (p_row, n_row)]
    x = 0
    contacts = ([], [])
    for position in range(len(p_row)):
        counts = {row[position][0].fingers for row, _ in rows}
        if len(counts) != 1:
            raise ValueError(f"position {position} holds units of different finger counts")
        fingers = counts.pop()

        if position and not all(abuts[position] for _, abuts in rows):
            x += sizes.lds

        # an abutting row keeps its shared node at the previous column
        for (row, abuts), found in zip(rows, contacts):
            unit, flipped = row[position]
            nodes = unit.nodes(flipped)
            if not abuts[position]:
                found.append((nodes[0], x))
            for index in range(1, len(nodes)):
                shared = index == len(nodes) - 1 and abuts[position + 1]
                if not (shared and nodes[index] in bare):
                    found.append((nodes[index], x + index * sizes.lt1))
        x += fingers * sizes.lt1
    return x, tuple(contacts[0]), tuple(contacts[1])


def segments(contacts):
    """Metal1 segment (lo, hi) of each signal net whose contacts lie at more than one x."""
    low = {}
    high = {}
    for net, x in contacts:
        if net in SUPPLIES:
            continue
        if net not in low:
            low[net] = high[net] = x
        elif x < low[net]:
            low[net] = x
        elif x > high[net]:
            high[net] = x
    return {net: (low[net], high[net]) for net in low if high[net] > low[net]}


def crossing(intervals, reach):
    """Largest number of segments that pairwise cross one column.

    Each segment is stretched by reach to the right, so that two segments closer than a
    wire and a space overlap; at one coordinate a start is counted before an end."""
    events = []
    for low, high in intervals:
        events.append((low, 0))
        events.append((high + reach, 1))
    events.sort()
    count = 0
    most = 0
    for _, end in events:
        if end:
            count -= 1
        else:
            count += 1
            if count > most:
                most = count
    return most


def check_rows(netlist, p_row, n_row):
    for kind, row, units in (("P", p_row, netlist.pmos), ("N", n_row, netlist.nmos)):
        if Counter(unit for unit, _ in row) != Counter(units):
            raise ValueError(f"the {kind} row must hold every unit of its network once")
    if [unit.gate for unit, _ in p_row] != [unit.gate for unit, _ in n_row]:
        raise ValueError("the P and N rows carry different gate sequences")


def layout(netlist, p_row, n_row, sizes, style="relaxed"):
    """Cell width and the contacted nodes of the P and N rows."""
    check_rows(netlist, p_row, n_row)
    bare = netlist.bare()
    if style == "relaxed":
        p_width, p_contacts = relaxed_row(p_row, bare, sizes)
        n_width, n_contacts = relaxed_row(n_row, bare, sizes)
        return max(p_width, n_width), p_contacts, n_contacts
    if style == "tgm":
        return aligned_rows(p_row, n_row, bare, sizes)
    raise ValueError(f"unknown style '{style}', not one of {', '.join(STYLES)}")


def geometry(netlist, p_row, n_row, sizes, style="relaxed"):
    """Width and Metal1 track count m of one layout."""
    width, p_contacts, n_contacts = layout(netlist, p_row, n_row, sizes, style)
    return width, crossing(segments(p_contacts + n_contacts).values(), sizes.reach)


def gate_sequences(netlist):
    gates = sorted(unit.gate for unit in netlist.pmos)
    if gates != sorted(unit.gate for unit in netlist.nmos):
        raise ValueError("the P and N rows hold different gates")
    return sorted(set(itertools.permutations(gates)))


def arrangements(units, sequence):
    """Every assignment of a row's units to the positions of a gate sequence, in every
    orientation; units of one gate are permuted even when they are alike."""
    groups = {}
    for unit in units:
        groups.setdefault(unit.gate, []).append(unit)
    slots = {gate: [i for i, name in enumerate(sequence) if name == gate] for gate in groups}
    for choice in itertools.product(*(itertools.permutations(group) for group in groups.values())):
        placed = [None] * len(sequence)
        for gate, picked in zip(groups, choice):
            for slot, unit in zip(slots[gate], picked):
                placed[slot] = unit
        for flips in itertools.product((False, True), repeat=len(placed)):
            yield list(zip(placed, flips))


def keys(width, m, pitch):
    return {"W": (width,), "WH": (width, m), "A": (width * m * pitch, width, m)}


class Optimum:
    """Least key of each mode over the layouts offered, and how many were offered."""

    def __init__(self, pitch):
        self.pitch = pitch
        self.best = {}
        self.layouts = 0

    def offer(self, width, m, count=1):
        self.layouts += count
        for mode, key in keys(width, m, self.pitch).items():
            if mode not in self.best or key < self.best[mode]:
                self.best[mode] = key

    def result(self):
        if not self.layouts:
            raise ValueError("no layout was offered")
        found = {mode: list(self.best[mode]) for mode in MODES}
        found["layouts"] = self.layouts
        return found


def optima(netlist, sizes, style="relaxed"):
    """Least W, WH and A keys over every layout of a netlist, and the layout count."""
    if style not in STYLES:
        raise ValueError(f"unknown style '{style}', not one of {', '.join(STYLES)}")
    bare = netlist.bare()
    tally = Counter()
    for sequence in gate_sequences(netlist):
        p_rows = arrangements(netlist.pmos, sequence)
        n_rows = arrangements(netlist.nmos, sequence)

        # relaxed rows are drawn apart, so alike rows are measured once and counted
        if style == "relaxed":
            p_shapes = Counter(relaxed_row(row, bare, sizes) for row in p_rows)
            n_shapes = Counter(relaxed_row(row, bare, sizes) for row in n_rows)
            for (p_width, p_contacts), p_count in p_shapes.items():
                for (n_width, n_contacts), n_count in n_shapes.items():
                    m = crossing(segments(p_contacts + n_contacts).values(), sizes.reach)
                    tally[max(p_width, n_width), m] += p_count * n_count
            continue

        n_rows = list(n_rows)
        for p_row in p_rows:
            for n_row in n_rows:
                width, p_contacts, n_contacts = aligned_rows(p_row, n_row, bare, sizes)
                tally[width, crossing(segments(p_contacts + n_contacts).values(),
                                      sizes.reach)] += 1

    best = Optimum(sizes.pitch)
    for (width, m), count in tally.items():
        best.offer(width, m, count)
    return best.result()


def read_cases(path):
    """Checked cases of placement.yaml as [{name, stages, fingers}]."""
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"{path} is missing")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise CaseError(f"{path}: not valid YAML ({error})") from None
    if not isinstance(data, list) or not data:
        raise CaseError(f"{path}: needs a list of cases")

    cases = []
    for number, case in enumerate(data, 1):
        # shape of one case
        if not isinstance(case, dict) or not {"name", "stages"} <= set(case) <= CASE_KEYS:
            raise CaseError(f"{path}: case {number} needs a name and stages, "
                            f"and may have fingers only")
        name, stages, fingers = case["name"], case["stages"], case.get("fingers")
        if not isinstance(name, str) or not name or name in (c["name"] for c in cases):
            raise CaseError(f"{path}: case {number} needs a name of its own")
        if (not isinstance(stages, list) or not stages
                or not all(isinstance(stage, str) for stage in stages)):
            raise CaseError(f"{path}: case '{name}' needs a list of stage expressions")

        # expressions, gates and finger counts
        try:
            netlist = network.netlist_of(stages, fingers)
            gate_sequences(netlist)
        except (ExpressionError, ValueError) as error:
            raise CaseError(f"{path}: case '{name}': {error}") from None
        cases.append({"name": name, "stages": stages, "fingers": fingers})
    return cases


def entry(stages, fingers, style, sizes):
    netlist = network.netlist_of(stages, fingers)
    return {"stages": list(stages), "fingers": fingers, "style": style,
            **optima(netlist, sizes, style)}


def classes(expression, sizes):
    trees = network.reorderings(network.parse(expression))
    texts = [network.text_of(tree) for tree in trees]
    found = [optima(network.netlist_of(text), sizes) for text in texts]
    least = {mode: min(result[mode] for result in found) for mode in MODES}
    return {"expression": expression, "count": len(texts), "classes": texts, "R": least}


def timed(label, work):
    start = time.process_time()
    result = work()
    print(f"{label}: {time.process_time() - start:.1f} s", file=sys.stderr)
    return result


def read_once_entries(style, inputs, sizes):
    return [entry([text], None, style, sizes) for text in network.read_once(inputs)]


def case_entries(cases, sizes):
    return [{"name": case["name"], **entry(case["stages"], case["fingers"], "relaxed", sizes)}
            for case in cases]


def class_entries(sizes):
    return [classes(text, sizes) for inputs in range(1, 5) for text in network.read_once(inputs)]


def fixture(cases, sizes, generator):
    # read-once functions
    entries = []
    for style, largest in (("relaxed", 5), ("tgm", 4)):
        for inputs in range(1, largest + 1):
            entries += timed(f"{style} style, n = {inputs}",
                             lambda: read_once_entries(style, inputs, sizes))

    # placement cases and classes
    entries += timed("placement cases", lambda: case_entries(cases, sizes))
    found = timed("netlist classes", lambda: class_entries(sizes))

    return {
        "generator": generator,
        "sizes": {"lt1": sizes.lt1, "lt2": sizes.lt2, "lds": sizes.lds,
                  "pitch": sizes.pitch, "reach": sizes.reach},
        "netlists": entries,
        "classes": found,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(
        prog="python3 -m ombra.reference",
        description="write the reference enumeration of transistor placements")
    parser.add_argument("--out", required=True, help="JSON file to write")
    parser.add_argument("--cases", default=str(CASES), help="placement cases (YAML)")
    args = parser.parse_args(argv)

    # inputs before the long run
    try:
        cases = read_cases(args.cases)
        sizes = Sizes.measured()
    except (CaseError, SizeError) as error:
        print(f"ombra.reference: {error}", file=sys.stderr)
        return 2

    generator = "python3 -m ombra.reference --out tests/cases/enumeration.json"
    data = fixture(cases, sizes, generator)
    Path(args.out).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
