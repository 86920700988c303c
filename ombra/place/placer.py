from dataclasses import dataclass, replace

from . import network
from .network import SUPPLIES

MODES = ("W", "WH", "A")
STYLES = ("relaxed", "tgm")
FAR = 10 ** 12


class PlaceError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    sequence: tuple = ()
    end: str = None
    x: int = 0
    pending: bool = False
    penalty: int = 0
    breaks: int = 0


@dataclass(frozen=True)
class Partial:
    rows: dict
    contacts: dict
    remaining: dict
    charged: frozenset = frozenset()
    swept: int = 0
    ahead: int = 0
    frontier: int = 0
    column: int = 0
    waiting: tuple = None


@dataclass
class Placement:
    mode: str
    style: str
    netlist: object
    sizes: object
    rows: dict
    width: int
    m: int
    row_widths: dict
    breaks: dict
    leaves: int = 0
    steps: int = 0
    classes: int = 1
    stages: tuple = ()

    @property
    def height(self):
        return self.m * self.sizes.pitch

    @property
    def area(self):
        return self.width * self.height

    @property
    def key(self):
        return key_of(self.mode, self.width, self.m, self.sizes.pitch)

    def gate_order(self, kind):
        return [unit.gate for unit, _ in self.rows[kind]]

    def diffusion(self, kind):
        """Row as text, nets and gates from left to right with '|' at each break."""
        words = []
        for unit, flipped in self.rows[kind]:
            nodes = unit.nodes(flipped)
            if not words:
                words.append(nodes[0])
            elif words[-1] != nodes[0]:
                words += ["|", nodes[0]]
            for net in nodes[1:]:
                words += [f"-{unit.gate}-", net]
        return " ".join(words)


def key_of(mode, width, m, pitch):
    if mode == "W":
        return (width,)
    if mode == "WH":
        return (width, m)
    if mode == "A":
        return (width * m * pitch, width, m)
    raise PlaceError(f"unknown mode '{mode}': use W, WH or A")


class Placer:
    """Depth-first branch and bound over both rows (the placement paper, Fig. 2)."""

    def __init__(self, netlist, sizes, style="relaxed", order=None):
        if style not in STYLES:
            raise PlaceError(f"unknown style '{style}': use relaxed or tgm")
        if sorted(u.gate for u in netlist.pmos) != sorted(u.gate for u in netlist.nmos):
            raise PlaceError("the two rows need the same gates")
        self.netlist = netlist
        self.sizes = sizes
        self.style = style
        self.units = {"p": netlist.pmos, "n": netlist.nmos}
        self.size = len(netlist.pmos)
        if order is not None and sorted(order) != sorted(u.gate for u in netlist.pmos):
            raise PlaceError(f"the order {order} must name each gate of the cell once")
        self.order = order
        self.bare = netlist.bare()

        # break penalties c_p (the placement paper, section 3.3)
        lt1, lt2, lds = sizes.lt1, sizes.lt2, sizes.lds
        self.contacted_break = lds
        self.inner_break = 2 * lt1 + lds - lt2
        self.inner_open = self.inner_break - lds

        # row cost c with no break
        self.base = {}
        for kind, units in self.units.items():
            gates = sum(unit.fingers for unit in units)
            inner = {net for unit in units for net in unit.nodes() if net in self.bare}
            saving = 0 if style == "tgm" else len(inner) * (2 * lt1 - lt2)
            self.base[kind] = gates * lt1 - saving

    def start(self):
        remaining = {}
        for kind, units in self.units.items():
            count = {}
            for unit in units:
                for net in set(unit.nodes()):
                    count[net] = count.get(net, 0) + 1
            remaining[kind] = count
        return Partial({"p": Row(), "n": Row()}, {}, remaining)

    def width(self, state):
        return max(self.base[kind] + row.penalty for kind, row in state.rows.items())

    def complete(self, state):
        return len(state.rows["n"].sequence) == self.size and state.waiting is None

    # appending one transistor

    def append(self, state, kind, index, flipped):
        nodes = self.units[kind][index].nodes(flipped)
        row = state.rows[kind]
        remaining = dict(state.remaining)
        left = dict(remaining[kind])
        for net in set(nodes):
            left[net] -= 1
        remaining[kind] = left
        first = not row.sequence
        abut = not first and row.end == nodes[0]
        row = replace(row, sequence=row.sequence + ((index, flipped),), end=nodes[-1])
        state = replace(state, rows={**state.rows, kind: row}, remaining=remaining)
        if self.style == "tgm":
            return self._append_aligned(state, kind, nodes, first, abut)
        return self._append_relaxed(state, kind, nodes, first, abut)

    def _append_relaxed(self, state, kind, nodes, first, abut):
        row = state.rows[kind]
        before = row.pending
        contacts = dict(state.contacts)
        charged = state.charged
        penalty, breaks = row.penalty, row.breaks

        x = row.x
        if first:
            self._contact(contacts, nodes[0], x)
        elif abut:
            if before:
                x += self.sizes.lt2 - 2 * self.sizes.lt1
        else:
            breaks += 1
            if before:
                penalty += self.inner_break
                charged = charged | {self._end_before(kind, row)}
                self._contact(contacts, self._end_before(kind, row), x)
            else:
                penalty += self.contacted_break
            x += self.sizes.lds
            self._contact(contacts, nodes[0], x)
        if not abut and nodes[0] in self.bare and nodes[0] not in charged:
            penalty += self.inner_open
            charged = charged | {nodes[0]}

        x_end, pending = self._place_nodes(contacts, nodes, x, state.remaining)
        row = replace(row, x=x_end, pending=pending, penalty=penalty, breaks=breaks)
        state = replace(state, rows={**state.rows, kind: row}, contacts=contacts, charged=charged)
        return self._sweep(state)

    def _append_aligned(self, state, kind, nodes, first, abut):
        """Strict alignment: a break in either row opens the column in both."""
        rows = dict(state.rows)
        split = not first and not abut and not (kind == "n" and not state.waiting[1])
        if split:
            for name in rows:
                rows[name] = replace(rows[name], penalty=rows[name].penalty + self.sizes.lds)
        if not first and not abut:
            rows[kind] = replace(rows[kind], breaks=rows[kind].breaks + 1)
        if kind == "p":
            return replace(state, rows=rows, waiting=(nodes, abut, first))

        p_nodes, p_abut, _ = state.waiting
        contacts = dict(state.contacts)
        column = state.column
        start = column + (self.sizes.lds if not first and not (p_abut and abut) else 0)
        for name, placed, joined in (("p", p_nodes, p_abut), ("n", nodes, abut)):
            row = rows[name]
            if not first and not joined and row.pending:
                self._contact(contacts, self._end_before(name, row), column)
            if first or not joined:
                self._contact(contacts, placed[0], start)
        for name, placed in (("p", p_nodes), ("n", nodes)):
            x_end, pending = self._place_nodes(contacts, placed, start, state.remaining)
            rows[name] = replace(rows[name], x=x_end, pending=pending)
        column = start + (len(nodes) - 1) * self.sizes.lt1
        state = replace(state, rows=rows, contacts=contacts, column=column, waiting=None)
        return self._sweep(state)

    def _end_before(self, kind, row):
        index, flipped = row.sequence[-2]
        return self.units[kind][index].nodes(flipped)[-1]

    def _place_nodes(self, contacts, nodes, start, remaining):
        """Contact the inner and right nodes of a unit whose left node is at start."""
        x = start
        for net in nodes[1:-1]:
            x += self.sizes.lt1
            self._contact(contacts, net, x)
        x += self.sizes.lt1
        right = nodes[-1]
        open_end = right in self.bare and any(remaining[k].get(right, 0) for k in remaining)
        if not open_end:
            self._contact(contacts, right, x)
        return x, open_end

    @staticmethod
    def _contact(contacts, net, x):
        if net in SUPPLIES:
            return
        low, high = contacts.get(net, (x, x))
        contacts[net] = (min(low, x), max(high, x))

    # the track sweep

    def _frontier(self, state):
        if self.style == "tgm":
            return FAR if self.complete(state) else state.column
        ends = [row.x for row in state.rows.values() if len(row.sequence) < self.size]
        return min(ends) if ends else FAR

    def _segments(self, state):
        """Metal1 segments so far; a net with transistors still unplaced runs on past
        the end of their row (the placement paper, section 3.4)."""
        ends = {kind: (state.column if self.style == "tgm" else row.x)
                for kind, row in state.rows.items()}
        segments = []
        for net, (low, high) in state.contacts.items():
            rows = [kind for kind in ends if state.remaining[kind].get(net, 0)]
            if rows:
                high = max(high, min(ends[kind] for kind in rows))
            if high > low:
                segments.append((low, high + self.sizes.reach))
        return segments

    def _sweep(self, state):
        segments = self._segments(state)
        frontier = self._frontier(state)
        swept, ahead = state.swept, 0
        for low, _ in segments:
            crossing = sum(1 for other_low, other_high in segments if other_low <= low <= other_high)
            if state.frontier <= low < frontier:
                swept = max(swept, crossing)
            elif low >= frontier:
                ahead = max(ahead, crossing)
        return replace(state, swept=swept, ahead=max(swept, ahead), frontier=frontier)

    # the search

    def place(self, mode):
        key_of(mode, 0, 0, 0)
        self.mode = mode
        self.best = None
        self.leaves = 0
        self.steps = 0
        self._search(self.start())
        if self.best is None:
            raise PlaceError("no complete placement was found")
        return self._placement(self.best[1])

    def _placement(self, state):
        rows = {kind: [(self.units[kind][i], f) for i, f in state.rows[kind].sequence]
                for kind in ("p", "n")}
        widths = {kind: self.base[kind] + row.penalty for kind, row in state.rows.items()}
        breaks = {kind: row.breaks for kind, row in state.rows.items()}
        return Placement(self.mode, self.style, self.netlist, self.sizes, rows, self.width(state),
                         state.swept, widths, breaks, self.leaves, self.steps)

    def _bound(self, state):
        return key_of(self.mode, self.width(state), state.ahead, self.sizes.pitch)

    def _candidates(self, state):
        rows = state.rows
        kind = "p" if len(rows["p"].sequence) == len(rows["n"].sequence) else "n"
        placed = {index for index, _ in rows[kind].sequence}
        gate = None
        if kind == "n":
            gate = self.units["p"][rows["p"].sequence[-1][0]].gate
        elif self.order is not None:
            gate = self.order[len(rows["p"].sequence)]
        seen = set()
        found = []
        for index, unit in enumerate(self.units[kind]):
            if index in placed or unit in seen or (gate is not None and unit.gate != gate):
                continue
            seen.add(unit)
            for flipped in (False, True):
                joins = unit.nodes(flipped)[0] == rows[kind].end
                found.append((not joins, index, flipped))
        found.sort(key=lambda item: item[0])
        return kind, [(index, flipped) for _, index, flipped in found]

    def _search(self, state):
        self.steps += 1
        if self.complete(state):
            self.leaves += 1
            cost = key_of(self.mode, self.width(state), state.swept, self.sizes.pitch)
            if self.best is None or cost < self.best[0]:
                self.best = (cost, state)
            return
        kind, candidates = self._candidates(state)
        for index, flipped in candidates:
            following = self.append(state, kind, index, flipped)
            if self.best is None or self._bound(following) < self.best[0]:
                self._search(following)

    def evaluate(self, p_row, n_row, mode="WH"):
        """The placement that the search accumulates along given rows of (index, flipped)."""
        if len(p_row) != self.size or len(n_row) != self.size:
            raise PlaceError("the rows do not place every transistor once")
        self.mode, self.leaves, self.steps = mode, 1, 0
        state = self.start()
        for (p_index, p_flipped), (n_index, n_flipped) in zip(p_row, n_row):
            if self.units["p"][p_index].gate != self.units["n"][n_index].gate:
                raise PlaceError("the two rows must take the gates in one order")
            state = self.append(state, "p", p_index, p_flipped)
            state = self.append(state, "n", n_index, n_flipped)
        placed = {kind: [i for i, _ in row.sequence] for kind, row in state.rows.items()}
        if any(sorted(indices) != list(range(self.size)) for indices in placed.values()):
            raise PlaceError("the rows do not place every transistor once")
        return self._placement(state)


def place(netlist, sizes, mode="WH", style="relaxed", order=None):
    return Placer(netlist, sizes, style, order).place(mode)


def place_reordered(stages, sizes, mode="WH", style="relaxed", fingers=None):
    """Best placement over the netlist classes of every stage; stages are (name, tree)."""
    choices = [[(name, tree) for tree in network.reorderings(tree)] for name, tree in stages]
    best = None
    count = 0
    for picked in _product(choices):
        count += 1
        netlist = network.netlist(picked, fingers)
        found = place(netlist, sizes, mode, style)
        found.stages = tuple(picked)
        if best is None or found.key < best.key:
            best = found
    best.classes = count
    return best


def _product(choices):
    if not choices:
        yield []
        return
    for head in choices[0]:
        for tail in _product(choices[1:]):
            yield [head] + tail
