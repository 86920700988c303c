from pathlib import Path

import klayout.db as db

from . import template as t

STACK = [t.CONT, t.METAL1, t.VIA1, t.METAL2, t.VIA2, t.METAL3]


class TieError(RuntimeError):
    pass


def _region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def _bars(layout, cell, metal3):
    """Metal3 pieces named by the text that stands on them."""
    named = {}
    for shape in cell.shapes(layout.layer(*t.METAL3_TEXT)).each():
        if not shape.is_text():
            continue
        spot = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1,
                                shape.text.y + 1))
        piece = metal3.interacting(spot)
        if piece.is_empty():
            raise TieError(f"label {shape.text.string} is on no Metal3")
        named.setdefault(shape.text.string, db.Region())
        named[shape.text.string] += piece
    return named


def trace(gds, name):
    """For each tie of a tap, the Metal3 labels it reaches through drawn layers alone.

    Labels only name the bars at the end; no two pieces are joined because they carry
    the same text.
    """
    path = Path(gds)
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
    regions = {layer: _region(layout, cell, layer) for layer in STACK}
    activ = _region(layout, cell, t.ACTIV)
    psd = _region(layout, cell, t.PSD)
    nwell = _region(layout, cell, t.NWELL)
    bars = _bars(layout, cell, regions[t.METAL3])
    if activ.is_empty():
        raise TieError(f"{name} has no Activ")
    ties = []
    for piece in activ.each():
        tie = db.Region(piece)
        if not (tie & psd).is_empty():
            kind = "P+"
        elif not (tie & nwell).is_empty():
            kind = "N+"
        else:
            raise TieError(f"{name}: Activ at {piece.bbox()} is neither in pSD nor in NWell")
        reached = tie
        for layer in STACK:
            reached = regions[layer].interacting(reached)
        labels = sorted(label for label, bar in bars.items() if not bar.interacting(reached).is_empty())
        centre = piece.bbox().center()
        ties.append((kind, round(centre.x * layout.dbu, 3), round(centre.y * layout.dbu, 3), labels))
    return sorted(ties, key=lambda tie: (tie[2], tie[1]))


def check(gds, name, wanted=None):
    """Fail unless every P+ tie reaches VPW alone and every N+ tie VNW alone."""
    wanted = wanted or {"P+": ["VPW"], "N+": ["VNW"]}
    problems = []
    ties = trace(gds, name)
    for kind, x, y, labels in ties:
        if labels != wanted[kind]:
            reached = ", ".join(labels) or "no Metal3 pin"
            problems.append(f"{kind} tie at ({x}, {y}) reaches {reached}")
    for kind in wanted:
        if not any(tie[0] == kind for tie in ties):
            problems.append(f"no {kind} tie")
    if problems:
        raise TieError(f"{name}: " + "; ".join(problems))
    return ties
