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
