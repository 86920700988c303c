import itertools
import re
from dataclasses import dataclass, field


class ExpressionError(ValueError):
    def __init__(self, message, position):
        super().__init__(f"{message} at position {position}")
        self.position = position


@dataclass(frozen=True)
class Literal:
    name: str


@dataclass(frozen=True)
class Series:
    children: tuple


@dataclass(frozen=True)
class Parallel:
    children: tuple


@dataclass(frozen=True)
class Transistor:
    kind: str
    gate: str
    left: str
    right: str


@dataclass
class Network:
    output: str
    inputs: list
    pull_down: object
    pull_up: object
    nmos: list = field(default_factory=list)
    pmos: list = field(default_factory=list)

    def inner_nets(self, kind):
        devices = self.nmos if kind == "n" else self.pmos
        supplies = {"VSS", "VDD", self.output}
        nets = []
        for device in devices:
            for net in (device.left, device.right):
                if net not in supplies and net not in nets:
                    nets.append(net)
        return nets


_TOKEN = re.compile(r"\s*(?:([a-z][a-z0-9]*)|(.))")


def _tokens(text):
    position = 0
    tokens = []
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match.group(0).strip() == "" and match.end() == len(text):
            break
        start = match.start(1) if match.group(1) else match.start(2)
        if match.group(1):
            tokens.append(("name", match.group(1), start))
        elif match.group(2) in "!&|()":
            tokens.append((match.group(2), match.group(2), start))
        elif match.group(2).isalpha():
            raise ExpressionError(f"input names are lower-case letters and digits, "
                                  f"not '{match.group(2)}'", start)
        else:
            raise ExpressionError(f"unknown operator '{match.group(2)}'", start)
        position = match.end()
    tokens.append(("end", "", len(text)))
    return tokens


class _Parser:
    def __init__(self, text):
        self.tokens = _tokens(text)
        self.index = 0

    def peek(self):
        return self.tokens[self.index]

    def take(self, kind):
        token = self.peek()
        if token[0] != kind:
            wanted = {"name": "an input name", "end": "the end"}.get(kind, f"'{kind}'")
            found = "the end" if token[0] == "end" else f"'{token[1]}'"
            raise ExpressionError(f"expected {wanted}, found {found}", token[2])
        self.index += 1
        return token

    def inverted(self):
        token = self.peek()
        if token[0] != "!":
            raise ExpressionError("missing inversion '!(' at the start", token[2])
        self.take("!")
        self.take("(")
        tree = self.sum()
        self.take(")")
        self.take("end")
        return tree

    def sum(self):
        terms = [self.product()]
        while self.peek()[0] == "|":
            self.take("|")
            terms.append(self.product())
        return terms[0] if len(terms) == 1 else Parallel(tuple(terms))

    def product(self):
        factors = [self.factor()]
        while self.peek()[0] == "&":
            self.take("&")
            factors.append(self.factor())
        return factors[0] if len(factors) == 1 else Series(tuple(factors))

    def factor(self):
        token = self.peek()
        if token[0] == "(":
            self.take("(")
            tree = self.sum()
            self.take(")")
            return tree
        return Literal(self.take("name")[1])


def _flatten(tree):
    if isinstance(tree, Literal):
        return tree
    kind = type(tree)
    children = []
    for child in tree.children:
        child = _flatten(child)
        if type(child) is kind:
            children.extend(child.children)
        else:
            children.append(child)
    return kind(tuple(children))


def parse(text):
    """Pull-down tree of an expression '!(...)'."""
    if not text or not text.strip():
        raise ExpressionError("empty expression", 0)
    return _flatten(_Parser(text).inverted())


def dual(tree):
    if isinstance(tree, Literal):
        return tree
    children = tuple(dual(child) for child in tree.children)
    return Parallel(children) if isinstance(tree, Series) else Series(children)


def literals(tree):
    if isinstance(tree, Literal):
        return [tree.name]
    return [name for child in tree.children for name in literals(child)]


def _devices(tree, kind, top, bottom, names):
    if isinstance(tree, Literal):
        return [Transistor(kind, tree.name, top, bottom)]
    if isinstance(tree, Parallel):
        return [d for child in tree.children for d in _devices(child, kind, top, bottom, names)]
    devices = []
    upper = top
    for position, child in enumerate(tree.children):
        if position == len(tree.children) - 1:
            lower = bottom
        else:
            lower = f"{kind}{next(names)}"
        devices += _devices(child, kind, upper, lower, names)
        upper = lower
    return devices


def _counter():
    number = 1
    while True:
        yield number
        number += 1


def build(expression, pins=None, output="Y"):
    """Network of one complex gate; pins renames inputs (a1 -> A1)."""
    pull_down = parse(expression)
    pull_up = dual(pull_down)
    names = list(dict.fromkeys(literals(pull_down)))
    rename = {name: name.upper() for name in names}
    if pins:
        rename.update(pins)

    def renamed(devices):
        return [Transistor(d.kind, rename[d.gate], d.left, d.right) for d in devices]

    nmos = renamed(_devices(pull_down, "n", output, "VSS", _counter()))
    pmos = renamed(_devices(pull_up, "p", output, "VDD", _counter()))
    return Network(output, [rename[n] for n in names], pull_down, pull_up, nmos, pmos)


def evaluate(tree, values):
    if isinstance(tree, Literal):
        return values[tree.name]
    results = [evaluate(child, values) for child in tree.children]
    return all(results) if isinstance(tree, Series) else any(results)


@dataclass(frozen=True)
class Unit:
    """One literal's transistor in a row; its fingers share their contacts."""
    kind: str
    gate: str
    source: str
    drain: str
    fingers: int = 1

    def nodes(self, flipped=False):
        first, second = (self.drain, self.source) if flipped else (self.source, self.drain)
        return [first if i % 2 == 0 else second for i in range(self.fingers + 1)]


@dataclass(frozen=True)
class Netlist:
    """Transistors of both rows, as the placer and the reference enumeration see them."""
    pmos: tuple
    nmos: tuple
    inputs: tuple
    outputs: frozenset
    gated: frozenset
    output: str = "y"

    def row(self, kind):
        return self.pmos if kind == "p" else self.nmos

    def terminals(self):
        count = {}
        for unit in self.pmos + self.nmos:
            nodes = unit.nodes()
            for position, net in enumerate(nodes):
                inner = 0 < position < len(nodes) - 1
                count[net] = count.get(net, 0) + (2 if inner else 1)
        return count

    def contacted(self):
        """Nets that take a contact at every diffusion node (the contact rule)."""
        return contacted_nets([(unit.kind, unit.nodes()) for unit in self.pmos + self.nmos],
                              self.outputs, self.gated)

    def bare(self):
        """Inner nets of two terminals in one row, which may abut without a contact."""
        contacted = self.contacted()
        return frozenset(net for net in self.terminals() if net not in contacted)


SUPPLIES = frozenset({"VDD", "VSS"})


def contacted_nets(units, outputs, pinned=frozenset()):
    """The contact rule, which the placer and the cell generator both read: of the nets on
    the (kind, nodes) lists of units, those contacted at every diffusion node.

    A net is contacted when it is a supply or an output, has a gate or pin on it, has
    terminals in both rows, has more than two diffusion terminals, or lies between the
    fingers of one unit; only an inner net of two terminals in one row may abut bare."""
    count, rows, between = {}, {}, set()
    for kind, nodes in units:
        between.update(nodes[1:-1])
        for position, net in enumerate(nodes):
            inner = 0 < position < len(nodes) - 1
            count[net] = count.get(net, 0) + (2 if inner else 1)
            rows.setdefault(net, set()).add(kind)
    return frozenset(net for net in count
                     if net in SUPPLIES or net in outputs or net in pinned
                     or len(rows[net]) > 1 or count[net] > 2 or net in between)


_STAGE = re.compile(r"\s*([a-z][a-z0-9]*)\s*=")


def parse_stage(text):
    """Output name and pull-down tree of 'x = !(...)' or of a bare '!(...)'."""
    match = _STAGE.match(text or "")
    if not match:
        return None, parse(text)
    rest = text[match.end():]
    try:
        return match.group(1), parse(rest)
    except ExpressionError as error:
        raise ExpressionError(str(error).rsplit(" at position", 1)[0],
                              error.position + match.end()) from None


def _finger_counts(fingers, gates):
    """Finger count of every gate from one count for all or a map of gate to count."""
    if fingers is None:
        fingers = 1
    if isinstance(fingers, dict):
        unknown = sorted(set(fingers) - set(gates))
        if unknown:
            raise ExpressionError(f"finger counts name no gate: {', '.join(unknown)}", 0)
        counts = {gate: fingers.get(gate, 1) for gate in gates}
    else:
        counts = {gate: fingers for gate in gates}
    for gate, count in counts.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ExpressionError(f"finger count of '{gate}' must be a whole number from 1", 0)
    return counts


_INNER = re.compile(r"[np][0-9]+$")


def netlist(stages, fingers=None, output="y"):
    """Netlist of a list of stages [(name, tree)]; the last stage drives the output."""
    pmos, nmos, inputs = [], [], []
    outputs, gated = set(), set()
    counters = {"n": _counter(), "p": _counter()}
    gates = [name for _, tree in stages for name in literals(tree)]
    counts = _finger_counts(fingers, gates)
    for position, (name, tree) in enumerate(stages):
        last = position == len(stages) - 1
        net = output if last else name
        if net is None:
            raise ExpressionError("every stage but the last needs a name 'x = !(...)'", 0)
        taken = {output} | outputs | set(inputs) | set(literals(tree))
        if not last and (name in taken or _INNER.match(name)):
            raise ExpressionError(f"stage name '{name}' is taken by an input, a stage, the "
                                  "output or an inner net", 0)
        outputs.add(net)
        for literal in literals(tree):
            if literal in outputs:
                gated.add(literal)
            elif literal not in inputs:
                inputs.append(literal)
        for kind, rows, top_tree, rail in (("n", nmos, tree, "VSS"), ("p", pmos, dual(tree), "VDD")):
            for device in _devices(top_tree, kind, net, rail, counters[kind]):
                rows.append(Unit(kind, device.gate, device.left, device.right,
                                 counts[device.gate]))
    return Netlist(tuple(pmos), tuple(nmos), tuple(inputs), frozenset(outputs),
                   frozenset(gated), output)


def netlist_of(texts, fingers=None):
    """Netlist of one expression or of a list of stage expressions."""
    if isinstance(texts, str):
        texts = [texts]
    if not texts:
        raise ExpressionError("empty expression", 0)
    return netlist([parse_stage(text) for text in texts], fingers)


def _shape_key(tree):
    if isinstance(tree, Literal):
        return "x"
    mark = "&" if isinstance(tree, Series) else "|"
    return mark + "(" + ",".join(_shape_key(child) for child in tree.children) + ")"


def _partitions(total, smallest, parts):
    """Non-increasing lists of at least 'parts' sizes summing to total."""
    if total == 0:
        if parts <= 0:
            yield []
        return
    for size in range(min(total, smallest), 0, -1):
        for rest in _partitions(total - size, size, parts - 1):
            yield [size] + rest


def _trees(leaves, kind):
    """Unordered series-parallel trees of 'leaves' leaves whose root is of 'kind'."""
    if leaves == 1:
        yield ("x",)
        return
    other = Parallel if kind is Series else Series
    for sizes in _partitions(leaves, leaves - 1, 2):
        groups = {}
        for size in sizes:
            groups[size] = groups.get(size, 0) + 1
        options = [(size, count, list(_trees(size, other))) for size, count in groups.items()]
        for choice in _choose(options):
            yield (kind, tuple(choice))


def _choose(options):
    if not options:
        yield []
        return
    (size, count, trees), rest = options[0], options[1:]
    for picked in itertools.combinations_with_replacement(range(len(trees)), count):
        for tail in _choose(rest):
            yield [trees[i] for i in picked] + tail


def _expression(shape, names):
    if shape == ("x",):
        return next(names)
    kind, children = shape
    joiner = "&" if kind is Series else "|"
    parts = []
    for child in children:
        text = _expression(child, names)
        parts.append(f"({text})" if child != ("x",) else text)
    return joiner.join(parts)


def read_once(inputs):
    """One expression for each read-once series-parallel function of that many inputs,
    counted up to a permutation of the inputs."""
    names = [chr(ord("a") + i) for i in range(inputs)]
    if inputs == 1:
        return ["!(a)"]
    found = []
    for kind in (Series, Parallel):
        for shape in _trees(inputs, kind):
            found.append("!(" + _expression(shape, iter(names)) + ")")
    return found


def _orderings(tree):
    if isinstance(tree, Literal):
        yield tree
        return
    options = [list(_orderings(child)) for child in tree.children]
    seen = set()
    for order in itertools.permutations(range(len(options))):
        for picked in itertools.product(*(options[i] for i in order)):
            made = type(tree)(tuple(picked))
            if made not in seen:
                seen.add(made)
                yield made


def _class_key(tree, once):
    if isinstance(tree, Literal):
        return "x" if tree.name in once else tree.name
    mark = "&" if isinstance(tree, Series) else "|"
    return mark + "(" + ",".join(_class_key(child, once) for child in tree.children) + ")"


def reorderings(tree):
    """One pull-down tree of each netlist class reached by permuting series children.

    Every node is a series connection in one of the two networks, so the children of
    every node are permuted.  Inputs that occur once may be renamed among themselves,
    which leaves every placement cost unchanged; repeated inputs keep their names, so
    only identical subtrees holding them merge."""
    names = literals(tree)
    once = {name for name in names if names.count(name) == 1}
    classes = {}
    for made in _orderings(tree):
        classes.setdefault(_class_key(made, once), made)
    return list(classes.values())


def text_of(tree):
    """Expression text of a pull-down tree."""
    def inner(node, top):
        if isinstance(node, Literal):
            return node.name
        joiner = "&" if isinstance(node, Series) else "|"
        text = joiner.join(inner(child, False) for child in node.children)
        return text if top else f"({text})"
    return "!(" + inner(tree, True) + ")"
