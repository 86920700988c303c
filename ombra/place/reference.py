import argparse
import itertools
import json
import math
import re
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import yaml

from .network import ExpressionError, Literal, Series, parse

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "placement.yaml"
MEASURED = Path(__file__).resolve().with_name("measured.yaml")
DIMENSIONS = {"L_T(1)": "lt1", "L_T(2)": "lt2", "L_DS": "lds", "pitch": "pitch", "reach": "reach"}
MODES = ("W", "WH", "A")
STYLES = ("relaxed", "tgm")
CASE_KEYS = {"name", "stages", "fingers"}
RAILS = frozenset({"VDD", "VSS"})
OUTPUT = "Y"
LARGEST_ROW = 5
ENUMERATED_ROW = 4


class CaseError(ValueError):
    pass


class DimensionError(ValueError):
    pass


# dimensions, read apart from ombra/place/sizes.py

@dataclass(frozen=True)
class Dimensions:
    """Row dimensions in whole nanometres: L_T(1), L_T(2), L_DS, track pitch and reach."""
    lt1: int
    lt2: int
    lds: int
    pitch: int
    reach: int


def read_dimensions(path=MEASURED):
    path = Path(path)
    if not path.is_file():
        raise DimensionError(f"{path} is missing; write it with 'ombra measure --write'")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise DimensionError(f"{path}: not valid YAML ({error})") from None
    if not isinstance(data, dict):
        raise DimensionError(f"{path}: needs a mapping of dimensions")
    missing = [key for key in DIMENSIONS if key not in data]
    if missing:
        raise DimensionError(f"{path}: {', '.join(missing)} missing")

    lengths = {}
    for key, name in DIMENSIONS.items():
        value = data[key]
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value) or value <= 0):
            raise DimensionError(f"{path}: {key} must be a length above 0 in um, not {value!r}")
        nanometres = round(value * 1000)
        if abs(value * 1000 - nanometres) > 1e-6:
            raise DimensionError(f"{path}: {key} = {value} um is not a whole number of nm")
        lengths[name] = nanometres
    if lengths["lt2"] <= lengths["lt1"]:
        raise DimensionError(f"{path}: L_T(2) must exceed L_T(1)")
    return Dimensions(**lengths)


# netlists, written apart from ombra/place/network.py; only the parser is shared

def tree_of(node):
    """Own form of a parse tree: an input name, or (operator, children) with '&' or '|'."""
    if isinstance(node, Literal):
        return node.name
    operator = "&" if isinstance(node, Series) else "|"
    return (operator, tuple(tree_of(child) for child in node.children))


def text_of(tree, top=True):
    if isinstance(tree, str):
        return f"!({tree})" if top else tree
    operator, children = tree
    inner = operator.join(text_of(child, False) for child in children)
    return f"!({inner})" if top else f"({inner})"


def inputs_of(tree):
    if isinstance(tree, str):
        return [tree]
    return [name for child in tree[1] for name in inputs_of(child)]


@dataclass(frozen=True)
class Device:
    """One literal's transistor in a row, its fingers side by side."""
    kind: str
    gate: str
    source: str
    drain: str
    fingers: int = 1

    def nodes(self, flipped=False):
        ends = (self.drain, self.source) if flipped else (self.source, self.drain)
        return [ends[number % 2] for number in range(self.fingers + 1)]


@dataclass(frozen=True)
class Circuit:
    pmos: tuple
    nmos: tuple
    outputs: frozenset
    gated: frozenset

    def bare(self):
        """Nets that may abut without a contact: exactly two diffusion terminals, both at
        transistor ends in one row, and no supply, output, gate or finger node on them."""
        ends = {}
        between = set()
        for device in self.pmos + self.nmos:
            nodes = device.nodes()
            between.update(nodes[1:-1])
            for net in (nodes[0], nodes[-1]):
                ends.setdefault(net, []).append(device.kind)
        held = RAILS | self.outputs | self.gated | between
        return frozenset(net for net, kinds in ends.items()
                         if net not in held and len(kinds) == 2 and kinds[0] == kinds[1])

    def contacted(self):
        nets = {net for device in self.pmos + self.nmos for net in device.nodes()}
        return frozenset(nets - self.bare())


def _chain(tree, kind, top, bottom, fresh, fingers, devices):
    """Devices of a tree between two nets; '&' is series in the pull-down, '|' in the pull-up."""
    if isinstance(tree, str):
        devices.append(Device(kind, tree, top, bottom, fingers[tree]))
        return
    operator, children = tree
    if operator == ("&" if kind == "n" else "|"):
        nets = [top] + [fresh() for _ in children[1:]] + [bottom]
        for child, upper, lower in zip(children, nets, nets[1:]):
            _chain(child, kind, upper, lower, fresh, fingers, devices)
    else:
        for child in children:
            _chain(child, kind, top, bottom, fresh, fingers, devices)


_STAGE = re.compile(r"\s*([a-z][a-z0-9]*)\s*=(.*)$", re.S)


def stage_trees(texts):
    """[(name, tree)] of stage expressions 'x = !(...)' or a bare '!(...)'."""
    stages = []
    for text in texts:
        match = _STAGE.match(text)
        name, body = (match.group(1), match.group(2)) if match else (None, text)
        stages.append((name, tree_of(parse(body))))
    return stages


def finger_counts(fingers, gates):
    if fingers is None:
        fingers = 1
    if isinstance(fingers, dict):
        unknown = sorted(set(fingers) - set(gates))
        if unknown:
            raise CaseError(f"finger counts name no gate: {', '.join(unknown)}")
        counts = {gate: fingers.get(gate, 1) for gate in gates}
    else:
        counts = {gate: fingers for gate in gates}
    for gate, count in counts.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise CaseError(f"finger count of '{gate}' must be a whole number from 1")
    return counts


def circuit(stages, fingers=None):
    """Both rows of a list of (name, tree) stages; the last stage drives the output."""
    gates = [name for _, tree in stages for name in inputs_of(tree)]
    counts = finger_counts(fingers, gates)
    numbers = {"n": itertools.count(1), "p": itertools.count(1)}
    pmos, nmos = [], []
    outputs, gated, seen = set(), set(), set()
    for position, (name, tree) in enumerate(stages):
        last = position == len(stages) - 1
        if not last and (name is None or name in outputs or name in seen
                         or name in inputs_of(tree)):
            raise CaseError("every stage but the last needs a name of its own, "
                            "not one of an input or another stage")
        net = OUTPUT if last else name
        outputs.add(net)
        for gate in inputs_of(tree):
            (gated if gate in outputs else seen).add(gate)
        for kind, rail, row in (("n", "VSS", nmos), ("p", "VDD", pmos)):
            fresh = lambda kind=kind: f"{kind.upper()}{next(numbers[kind])}"
            _chain(tree, kind, net, rail, fresh, counts, row)
    return Circuit(tuple(pmos), tuple(nmos), frozenset(outputs), frozenset(gated))


def circuit_of(texts, fingers=None):
    return circuit(stage_trees(texts), fingers)


# read-once functions and series orders

def _shapes(leaves, operator):
    """Unordered trees of 'leaves' leaves under an operator, as sorted texts."""
    if leaves == 1:
        return ["x"]
    other = "|" if operator == "&" else "&"
    options = [(size, shape) for size in range(1, leaves) for shape in _shapes(size, other)]
    found = set()

    def pick(left, start, chosen):
        if left == 0:
            if len(chosen) > 1:
                found.add(operator + "(" + ",".join(chosen) + ")")
            return
        for index in range(start, len(options)):
            size, shape = options[index]
            if size <= left:
                pick(left - size, index, chosen + [shape])

    pick(leaves, 0, [])
    return sorted(found)


def _named(shape, names):
    if shape == "x":
        return next(names)
    operator, inner = shape[0], shape[2:-1]
    parts, depth, start = [], 0, 0
    for index, char in enumerate(inner):
        depth += {"(": 1, ")": -1}.get(char, 0)
        if char == "," and depth == 0:
            parts.append(inner[start:index])
            start = index + 1
    parts.append(inner[start:])
    return (operator, tuple(_named(part, names) for part in parts))


def functions(inputs):
    """One expression of each read-once series-parallel function of that many inputs, up
    to a renaming of the inputs."""
    names = "abcdefghij"[:inputs]
    if inputs == 1:
        return ["!(a)"]
    shapes = _shapes(inputs, "&") + _shapes(inputs, "|")
    return [text_of(_named(shape, iter(names))) for shape in shapes]


def series_orders(tree):
    """Every ordered tree reached by permuting the children of every node, each once.

    A node is a series connection in one network and a parallel one in the other, and
    the pull-up is built from the same ordered tree, so this is every series order of
    both networks."""
    if isinstance(tree, str):
        return [tree]
    operator, children = tree
    found = {}
    for order in itertools.permutations(children):
        for picked in itertools.product(*(series_orders(child) for child in order)):
            found.setdefault((operator, tuple(picked)), None)
    return list(found)


def class_text(tree):
    """Text of a tree with each input that occurs once renamed in order of appearance, in
    upper case so that no input name is taken; two series orders of one class give one text."""
    names = inputs_of(tree)
    once = iter(f"I{number}" for number in itertools.count(1))
    renamed = {name: next(once) for name in names if names.count(name) == 1}

    def rename(node):
        if isinstance(node, str):
            return renamed.get(node, node)
        return (node[0], tuple(rename(child) for child in node[1]))

    return text_of(rename(tree))


def netlist_classes(tree):
    """Series orders of a function and one order of each class."""
    orders = series_orders(tree)
    first = {}
    for order in orders:
        first.setdefault(class_text(order), order)
    return orders, list(first.values())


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
        if net in RAILS:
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

        # expressions, gates, finger counts and row length
        try:
            built = circuit_of(stages, fingers)
        except (ExpressionError, CaseError) as error:
            raise CaseError(f"{path}: case '{name}': {error}") from None
        if len(built.pmos) > LARGEST_ROW:
            raise CaseError(f"{path}: case '{name}' has more than {LARGEST_ROW} "
                            "transistors a row")
        cases.append({"name": name, "stages": stages, "fingers": fingers})
    return cases


def entry(stages, fingers, style, sizes):
    return {"stages": list(stages), "fingers": fingers, "style": style,
            **optima(circuit_of(stages, fingers), sizes, style)}


def reordered(expression, sizes, name=None):
    """Series orders and classes of one function; up to four transistors a row, also the
    least cost of each mode over the layouts of every series order."""
    tree = tree_of(parse(expression))
    orders, classes = netlist_classes(tree)
    found = {"expression": expression, "orders": len(orders), "count": len(classes),
             "classes": [text_of(order) for order in classes]}
    if name:
        found["name"] = name
    if len(inputs_of(tree)) <= ENUMERATED_ROW:
        results = [optima(circuit([(None, order)]), sizes) for order in orders]
        found["R"] = {mode: min(result[mode] for result in results) for mode in MODES}
        found["R"]["layouts"] = sum(result["layouts"] for result in results)
    return found


def repeated(case):
    """A case of one stage, without fingers, in which an input occurs more than once."""
    if len(case["stages"]) != 1 or case["fingers"] is not None:
        return False
    names = inputs_of(stage_trees(case["stages"])[0][1])
    return len(set(names)) < len(names)


def timed(label, work):
    start = time.process_time()
    result = work()
    print(f"{label}: {time.process_time() - start:.1f} s", file=sys.stderr)
    return result


def fixture(cases, sizes, generator):
    # read-once functions
    entries = []
    for style, largest in (("relaxed", LARGEST_ROW), ("tgm", ENUMERATED_ROW)):
        for inputs in range(1, largest + 1):
            entries += timed(f"{style} style, n = {inputs}",
                             lambda: [entry([text], None, style, sizes)
                                      for text in functions(inputs)])

    # placement cases
    entries += timed("placement cases", lambda: [
        {"name": case["name"], **entry(case["stages"], case["fingers"], "relaxed", sizes)}
        for case in cases])

    # series orders and classes
    found = []
    for inputs in range(1, LARGEST_ROW + 1):
        found += timed(f"series orders, n = {inputs}",
                       lambda: [reordered(text, sizes) for text in functions(inputs)])
    found += timed("series orders, repeated inputs", lambda: [
        reordered(case["stages"][0], sizes, case["name"]) for case in cases if repeated(case)])

    return {
        "generator": generator,
        "sizes": {"lt1": sizes.lt1, "lt2": sizes.lt2, "lds": sizes.lds,
                  "pitch": sizes.pitch, "reach": sizes.reach},
        "netlists": entries,
        "reordered": found,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(
        prog="python3 -m ombra.place.reference",
        description="write the reference enumeration of transistor placements")
    parser.add_argument("--out", required=True, help="JSON file to write")
    parser.add_argument("--cases", default=str(CASES), help="placement cases (YAML)")
    parser.add_argument("--measured", default=str(MEASURED), help="row dimensions (YAML)")
    args = parser.parse_args(argv)

    # inputs before the long run
    try:
        cases = read_cases(args.cases)
        sizes = read_dimensions(args.measured)
    except (CaseError, DimensionError) as error:
        print(f"ombra.place.reference: {error}", file=sys.stderr)
        return 2

    generator = "python3 -m ombra.place.reference --out tests/cases/enumeration.json"
    data = fixture(cases, sizes, generator)
    Path(args.out).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
