from pathlib import Path

import klayout.db as db

from . import template as t

# layers above Metal3, numbered as in the kit's LVS deck
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# conductors bottom to top, each joined to the next as the kit's LVS deck connects them
STACK = (("Activ", t.ACTIV), ("Cont", t.CONT), ("Metal1", t.METAL1), ("Via1", t.VIA1),
         ("Metal2", t.METAL2), ("Via2", t.VIA2), ("Metal3", t.METAL3), ("Via3", VIA3),
         ("Metal4", METAL4), ("Via4", VIA4), ("Metal5", METAL5), ("TopVia1", TOPVIA1),
         ("TopMetal1", TOPMETAL1), ("TopVia2", TOPVIA2), ("TopMetal2", TOPMETAL2))
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
PIN = 2
TEXT = 25

# layers that carry no net
PLAIN = {t.PSD: "pSD", t.NWELL: "NWell", t.NBULAY: "nBuLay", t.BOUNDARY: "boundary"}

# the tap's wells carry no text: a label names a well whether or not a tie reaches it, and
# signoff's extraction then leaves the port on the well and the bench blind to an open tie
WELL_LABELS = {t.NWELL_PIN, (t.NWELL[0], TEXT), t.SUBSTRATE_TEXT}

WANTED = {"P+": ["VPW"], "N+": ["VNW"]}


class TieError(RuntimeError):
    pass


def _um(value, dbu):
    return round(value * dbu, 3)


def _at(point, dbu):
    return f"({_um(point.x, dbu)}, {_um(point.y, dbu)})"


def _on(region, point):
    return any(polygon.inside(point) for polygon in region.each())


class _Layers:
    """The shapes of a flat cell, sorted by the part each layer plays in the trace."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.problems = []
        self.polygons = {}
        self.texts = {}
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            if shapes.is_empty():
                continue
            info = layout.get_info(index)
            key = (info.layer, info.datatype)
            polygons, texts = db.Region(), []
            for shape in shapes.each():
                if shape.is_text():
                    texts.append(shape.text)
                elif shape.polygon is not None:
                    polygons.insert(shape.polygon)
                else:
                    self.problems.append(f"{key[0]}/{key[1]} holds a {shape.to_s().split()[0]}, "
                                         f"which the trace cannot place")
            self.polygons[key] = polygons.merged()
            self.texts[key] = texts

        conductors = dict(STACK)
        metals = {conductors[name][0]: name for name in METALS}
        self.labels = {name: [] for name in METALS}
        for key in self.polygons:
            layer, datatype = key
            where = f"{layer}/{datatype}"
            polygons, texts = self.polygons[key], self.texts[key]
            if key in conductors.values():
                if texts and layer not in metals:
                    self.problems.append(f"text {texts[0].string} on {where}, which names no net")
                if layer in metals:
                    self.labels[metals[layer]] += texts
            elif layer in metals and datatype in (PIN, TEXT):
                name = metals[layer]
                self._pins(key, name, self.region((layer, 0)))
                self.labels[name] += texts
            elif key in PLAIN:
                if texts:
                    self.problems.append(f"text {texts[0].string} on {where} ({PLAIN[key]}), "
                                         f"which names no net")
            elif key in WELL_LABELS:
                for text in texts:
                    self.problems.append(f"well label {text.string} at "
                                         f"{_at(text.position(), self.dbu)} on {where}: the "
                                         f"tap's wells take their names through the ties alone")
                if not self.polygons[key].is_empty():
                    self.problems.append(f"{where} holds shapes; the tap draws no well pin")
            else:
                self.problems.append(f"{where} is not a layer the trace reads")

        for name, texts in self.labels.items():
            drawn = self.region(conductors[name])
            for text in texts:
                if not _on(drawn, text.position()):
                    self.problems.append(f"label {text.string} at {_at(text.position(), self.dbu)} "
                                         f"is on no {name}")

    def _pins(self, key, name, under):
        """Shapes on a pin layer must lie on what they name; text layers hold no shapes."""
        polygons = self.polygons[key]
        if key[1] == TEXT and not polygons.is_empty():
            self.problems.append(f"{key[0]}/{key[1]} is a text layer but holds shapes")
        elif not (polygons - under).is_empty():
            where = _at((polygons - under).bbox().center(), self.dbu)
            self.problems.append(f"{name} pin at {where} has no {name} under it")

    def region(self, key):
        return self.polygons.get(key, db.Region())


def _read(path, name):
    path = Path(path)
    if not path.is_file():
        raise TieError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TieError(f"{path}: not a readable layout ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise TieError(f"{path} has no cell {name}")
    cell.flatten(True)
    return layout, cell


def _nets(layout, cell, layers):
    """Each net of the cell with its Activ, the names of the labels on its metal and
    whether it holds a Metal3 pin.

    Labels only name nets: no two pieces are joined because they carry the same text.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    stack = {name: l2n.make_layer(layout.layer(*key), name) for name, key in STACK}
    order = list(stack.values())
    # a layer joins its own touching shapes only when it is connected to itself
    for layer in order:
        l2n.connect(layer)
    for lower, upper in zip(order, order[1:]):
        l2n.connect(lower, upper)

    labels = []
    for name in METALS:
        for datatype in (0, PIN, TEXT):
            key = (dict(STACK)[name][0], datatype)
            if layers.texts.get(key):
                text = l2n.make_text_layer(layout.layer(*key), f"{name}.{datatype}")
                l2n.connect(stack[name], text)
                labels.append(text)
    l2n.extract_netlist()

    pins = layers.region((t.METAL3[0], PIN))
    nets, attached = [], 0
    for circuit in l2n.netlist().each_circuit():
        for net in circuit.each_net():
            texts = db.Shapes()
            for layer in labels:
                l2n.shapes_of_net(net, layer, True, texts)
            attached += texts.size()
            names = sorted({shape.text.string for shape in texts.each()})
            metal3 = l2n.shapes_of_net(net, stack["Metal3"], True)
            nets.append((l2n.shapes_of_net(net, stack["Activ"], True).merged(), names,
                         not pins.interacting(metal3).is_empty()))
    placed = sum(len(texts) for texts in layers.labels.values())
    if attached != placed:
        raise TieError(f"the extraction attached {attached} of {placed} labels to nets")
    return nets


def _extract(gds, name):
    layout, cell = _read(gds, name)
    layers = _Layers(layout, cell)
    if layers.problems:
        raise TieError(f"{name}: " + "; ".join(layers.problems))
    nets = _nets(layout, cell, layers)
    psd, nwell = layers.region(t.PSD), layers.region(t.NWELL)
    ties, problems = [], []
    for piece in layers.region(t.ACTIV).each():
        tie = db.Region(piece)
        centre = piece.bbox().center()
        if (tie - psd).is_empty() and (tie & nwell).is_empty():
            kind = "P+"
        elif (tie & psd).is_empty() and (tie - nwell).is_empty():
            kind = "N+"
        else:
            problems.append(f"Activ at {_at(centre, layout.dbu)} is neither a P+ tie in pSD "
                            f"outside NWell nor an N+ tie in NWell outside pSD")
            continue
        found = [(names, pin) for activ, names, pin in nets
                 if not activ.interacting(tie).is_empty()]
        if len(found) != 1:
            problems.append(f"Activ at {_at(centre, layout.dbu)} lies on {len(found)} nets")
            continue
        names, pin = found[0]
        ties.append((kind, _um(centre.x, layout.dbu), _um(centre.y, layout.dbu), names, pin))
    if problems:
        raise TieError(f"{name}: " + "; ".join(problems))
    return sorted(ties, key=lambda tie: (tie[2], tie[1]))


def trace(gds, name):
    """Each tie of a tap, lowest first, with the names of the labels on its net."""
    ties = _extract(gds, name)
    return [(kind, x, y, names) for kind, x, y, names, _ in ties]


def check(gds, name, wanted=None):
    """Fail unless the net of every P+ tie carries VPW alone and that of every N+ tie VNW
    alone."""
    wanted = wanted or WANTED
    problems = []
    ties = _extract(gds, name)
    for kind, x, y, names, pin in ties:
        if not names:
            reached = "a Metal3 pin that carries no label" if pin else "no Metal3 pin and no label"
            problems.append(f"{kind} tie at ({x}, {y}) reaches {reached}")
        elif names != wanted[kind]:
            problems.append(f"{kind} tie at ({x}, {y}) reaches {', '.join(names)}")
    for kind in wanted:
        if not any(tie[0] == kind for tie in ties):
            problems.append(f"no {kind} tie")
    if problems:
        raise TieError(f"{name}: " + "; ".join(problems))
    return [(kind, x, y, names) for kind, x, y, names, _ in ties]
