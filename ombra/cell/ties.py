from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..block.wells import NBULAY_ENCLOSURE
from . import tap
from . import template as t
from .layers import KIT

# conductors bottom to top, each joined to the next as the kit's LVS deck connects them
CONDUCTORS = ("Activ", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
              "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
STACK = tuple((name, KIT[f"{name}.drawing"]) for name in CONDUCTORS)
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
LABELLED = ("drawing", "pin", "text")

# layers that carry no net
PLAIN = {t.PSD: "pSD", t.NWELL: "NWell", t.NBULAY: "nBuLay", t.BOUNDARY: "boundary"}

# the tap's wells carry no text: a label names a well whether or not a tie reaches it, and
# signoff's extraction then leaves the port on the well and the bench blind to an open tie
WELL_LABELS = {KIT["NWell.pin"], KIT["NWell.text"], KIT["Substrate.text"]}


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
        metals = {KIT[f"{name}.drawing"]: name for name in METALS}
        pins = {KIT[f"{name}.{purpose}"]: name for name in METALS for purpose in ("pin", "text")}
        self.labels = {name: [] for name in METALS}
        for key in self.polygons:
            layer, datatype = key
            where = f"{layer}/{datatype}"
            polygons, texts = self.polygons[key], self.texts[key]
            if key in conductors.values():
                if texts and key not in metals:
                    self.problems.append(f"text {texts[0].string} on {where}, which names no net")
                if key in metals:
                    self.labels[metals[key]] += texts
            elif key in pins:
                name = pins[key]
                self._pins(key, name, self.region(KIT[f"{name}.drawing"]))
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
        if key == KIT[f"{name}.text"] and not polygons.is_empty():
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


@dataclass
class _Net:
    shapes: dict
    labels: dict

    @property
    def names(self):
        return sorted(self.labels)


def _nets(layout, cell, layers):
    """Each net of the cell with its shapes on every conductor and the metals on which each
    of its labels stands.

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

    labels = {}
    for name in METALS:
        for purpose in LABELLED:
            key = KIT[f"{name}.{purpose}"]
            if layers.texts.get(key):
                text = l2n.make_text_layer(layout.layer(*key), f"{name}.{purpose}")
                l2n.connect(stack[name], text)
                labels[name, purpose] = text
    l2n.extract_netlist()

    nets, attached = [], 0
    for circuit in l2n.netlist().each_circuit():
        for net in circuit.each_net():
            found = {}
            for (metal, _), layer in labels.items():
                texts = db.Shapes()
                l2n.shapes_of_net(net, layer, True, texts)
                attached += texts.size()
                for shape in texts.each():
                    found.setdefault(shape.text.string, set()).add(metal)
            shapes = {name: l2n.shapes_of_net(net, layer, True).merged()
                      for name, layer in stack.items()}
            nets.append(_Net(shapes, found))
    placed = sum(len(texts) for texts in layers.labels.values())
    if attached != placed:
        raise TieError(f"the extraction attached {attached} of {placed} labels to nets")
    return nets


@dataclass
class _Found:
    kind: str
    centre: object
    activ: object
    net: _Net

    def listed(self, dbu):
        return (self.kind, _um(self.centre.x, dbu), _um(self.centre.y, dbu), self.net.names)


def _extract(gds, name):
    layout, cell = _read(gds, name)
    layers = _Layers(layout, cell)
    if layers.problems:
        raise TieError(f"{name}: " + "; ".join(layers.problems))
    nets = _nets(layout, cell, layers)
    psd, nwell = layers.region(t.PSD), layers.region(t.NWELL)
    found, problems = [], []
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
        on = [net for net in nets if not net.shapes["Activ"].interacting(tie).is_empty()]
        if len(on) != 1:
            problems.append(f"Activ at {_at(centre, layout.dbu)} lies on {len(on)} nets")
            continue
        found.append(_Found(kind, centre, tie, on[0]))
    if problems:
        raise TieError(f"{name}: " + "; ".join(problems))
    found.sort(key=lambda tie: (tie.centre.y, tie.centre.x))
    return layout, layers, nets, found


def _box(box, dbu):
    left, bottom, right, top = (round(value / dbu) for value in box)
    return db.Region(db.Box(left, bottom, right, top))


def _covers(region, box):
    return (box - region).is_empty()


def _bars(layers, name):
    """The Metal3 pin shapes that carry the text name."""
    texts = layers.texts.get(t.METAL3_TEXT, []) + layers.texts.get(t.METAL3_PIN, [])
    spots = db.Region()
    for text in texts:
        if text.string == name:
            spots.insert(db.Box(text.position(), text.position()).enlarged(1))
    return layers.region(t.METAL3_PIN).interacting(spots)


def _judge_tie(tie, found, layers, dbu):
    """Problems of one tie that the source draws."""
    spot = f"({_um(round(tie.x / dbu), dbu)}, {_um(round(tie.y / dbu), dbu)})"
    where = f"{tie.kind} tie at {spot}"
    activ = _box(tie.activ, dbu)
    mine = [piece for piece in found if _covers(piece.activ, activ)]
    if not mine:
        if any(not piece.activ.interacting(activ).is_empty() for piece in found):
            drawn = activ.bbox()
            return [f"{where} has Activ short of its drawn box {_at(drawn.p1, dbu)} to "
                    f"{_at(drawn.p2, dbu)}"]
        return [f"no {tie.kind} tie at {spot}: the source draws one there"]
    piece = mine[0]
    if piece.kind != tie.kind:
        article = {"P+": "a", "N+": "an"}[piece.kind]
        return [f"{where} is drawn as {article} {piece.kind} tie"]
    net = piece.net
    problems = []

    # cuts
    cuts = [("contact", "Cont", box) for box in tie.contacts]
    cuts += [("Via1", "Via1", tie.via1), ("Via2", "Via2", tie.via2)]
    for word, layer, box in cuts:
        square = _box(box, dbu)
        at = _at(square.bbox().center(), dbu)
        if _covers(net.shapes[layer], square):
            continue
        if _covers(layers.region(dict(STACK)[layer]), square):
            problems.append(f"{where} has its {word} at {at} on another net")
        else:
            problems.append(f"{where} lacks its {word} at {at}")

    # the bar it must reach, named by its Metal3 pin text
    pins = layers.region(t.METAL3_PIN).interacting(net.shapes["Metal3"])
    bar = _box(tie.bar, dbu)
    own = [pin for pin in _bars(layers, tie.pin).interacting(net.shapes["Metal3"]).each()
           if _covers(db.Region(pin), bar)]
    names = net.names
    bar_y = _um(bar.bbox().center().y, dbu)
    if pins.is_empty() and _covers(net.shapes["Metal3"], bar):
        problems.append(f"{where} reaches the Metal3 of its {tie.pin} bar at y = {bar_y}, "
                        f"but the bar's Metal3 pin shape is missing")
    elif pins.is_empty():
        lower = [f"{name} on {', '.join(sorted(net.labels[name]))}" for name in names]
        said = f"{where} reaches no Metal3 pin"
        if lower:
            said += f" (its net is named only by text with no pin shape: {'; '.join(lower)})"
        problems.append(said)
    elif not own:
        problems.append(f"{where} does not reach its {tie.pin} bar at y = {bar_y}")
    if names and names != [tie.pin]:
        problems.append(f"{where} reaches {', '.join(names)}")
    return problems


def _bands(layers, dbu):
    """The p-well bands of the tap that hold the rows' NMOS: pieces of the tap outside NWell
    that run across its whole width at the edge where every cell's NMOS Activ starts."""
    width = tap.width()
    pwell = _box((0, 0, width, t.HEIGHT), dbu) - layers.region(t.NWELL)
    step = t.DBU
    rows = [_box((0, t.NMOS_BOTTOM, width, t.NMOS_BOTTOM + step), dbu),
            _box((0, t.mirror_y(t.NMOS_BOTTOM) - step, width, t.mirror_y(t.NMOS_BOTTOM)), dbu)]
    return [db.Region(piece) for piece in pwell.merged().each()
            if any(_covers(db.Region(piece), row) for row in rows)]


def _judge_p_well(piece, layers, bands, dbu):
    """A P+ tie ties the isolated p-well only over nBuLay and in the band of the rows' NMOS."""
    where = f"P+ tie at {_at(piece.centre, dbu)}"
    problems = []
    nbulay = layers.region(t.NBULAY)
    reach = round(NBULAY_ENCLOSURE / dbu)
    if not _covers(nbulay, piece.activ) or nbulay.enclosing_check(piece.activ, reach).count():
        problems.append(f"{where} is not over nBuLay reaching {NBULAY_ENCLOSURE} um beyond its "
                        f"Activ (nmosi.b), so it ties VPW to the substrate wherever no "
                        f"neighbour's nBuLay covers it")
    if not any(_covers(band, piece.activ) for band in bands):
        problems.append(f"{where} is not in a p-well band with the rows' NMOS: NWell parts it "
                        f"from the band at y = {t.NMOS_BOTTOM} or {t.mirror_y(t.NMOS_BOTTOM)}")
    return problems


def _judge_rail(rail, found, nets, dbu):
    where = f"{rail.name} rail at y = {_um(round(rail.y / dbu), dbu)}"
    box = _box(rail.box, dbu)
    on = [net for net in nets if _covers(net.shapes["Metal1"], box)]
    if not on:
        return [f"{where} is not drawn across the tap"]
    net = on[0]
    problems = []
    if rail.name not in net.names:
        problems.append(f"{where} carries no {rail.name} label")
    if net.names and net.names != [rail.name]:
        problems.append(f"{where} carries {', '.join(net.names)}")
    for piece in found:
        if piece.net is net:
            problems.append(f"{where} reaches the {piece.kind} tie at {_at(piece.centre, dbu)}")
    return problems


def trace(gds, name):
    """Each tie of a tap, lowest first, with the names of the labels on its net."""
    layout, _, _, found = _extract(gds, name)
    return [piece.listed(layout.dbu) for piece in found]


def check(gds, name, drawn_ties=None, drawn_rails=None):
    """Fail unless the GDS holds every tie the tap's source draws, each with its Activ, implant,
    contacts and cuts on its own net, reaching its own Metal3 bar and no other name, and no
    Activ beyond them; unless every P+ tie lies over nBuLay reaching NBULAY_ENCLOSURE beyond it
    and in one p-well band with the rows' NMOS; and unless each rail carries its own label and
    no tie."""
    drawn_ties = tap.ties() if drawn_ties is None else drawn_ties
    drawn_rails = tap.rails() if drawn_rails is None else drawn_rails
    if not drawn_ties:
        raise TieError(f"{name}: the source draws no tie to judge the layout against")
    layout, layers, nets, found = _extract(gds, name)
    dbu = layout.dbu
    problems = []
    for piece in found:
        if not any(_covers(piece.activ, _box(tie.activ, dbu)) for tie in drawn_ties):
            problems.append(f"Activ at {_at(piece.centre, dbu)} is no tie the source draws")
    for tie in drawn_ties:
        problems += _judge_tie(tie, found, layers, dbu)
    bands = _bands(layers, dbu)
    for piece in found:
        if piece.kind == "P+":
            problems += _judge_p_well(piece, layers, bands, dbu)
    for rail in drawn_rails:
        problems += _judge_rail(rail, found, nets, dbu)
    if problems:
        raise TieError(f"{name}: " + "; ".join(problems))
    return [piece.listed(dbu) for piece in found]
