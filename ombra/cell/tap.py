from dataclasses import dataclass

from . import template as t
from .cellgen import RAILS, Shapes, draw_frame

SITES = 3
CONTACTS = 3
CONTACT_PITCH = t.CONT_SIZE + 0.18  # Cnt.b
TIE_PSD_INSET = 0.16
STRAP_X = t.pin_x(1)
VPW_TRACKS = (2, 16)
# VNW keeps off track 9, which lies over the VDD rail, so that a block's VDD vias can rise
# through the Metal3 straps that string the bars
VNW_TRACKS = (7, 11)
STRAP_WIDTH = 0.20
ACTIV_HALF_HEIGHT = {"P+": 0.185, "N+": 0.28}
P_TIE = t.NMOS_BOTTOM + ACTIV_HALF_HEIGHT["P+"]
N_TIE = t.PMOS_TOP - ACTIV_HALF_HEIGHT["N+"]


@dataclass(frozen=True)
class Tie:
    """One tie as the tap draws it; boxes are (left, bottom, right, top) in um."""
    kind: str
    x: float
    y: float
    activ: tuple
    contacts: tuple
    via1: tuple
    via2: tuple
    pin: str
    bar: tuple


@dataclass(frozen=True)
class Rail:
    name: str
    y: float
    box: tuple


def width(source=None):
    return round(SITES * t.SITE_WIDTH, 3)


def _square(x, y, size):
    return (x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def _contact_xs():
    span = (CONTACTS - 1) * CONTACT_PITCH
    first = width() / 2 - span / 2
    return [first + index * CONTACT_PITCH for index in range(CONTACTS)]


def _activ(y, kind):
    xs = _contact_xs()
    edge = t.CONT_SIZE / 2 + t.CONT_ACTIV_ENCLOSURE
    half_height = ACTIV_HALF_HEIGHT[kind]
    return (xs[0] - edge, y - half_height, xs[-1] + edge, y + half_height)


def _bar(y):
    return (0, y - STRAP_WIDTH / 2, width(), y + STRAP_WIDTH / 2)


def ties(source=None):
    """Every tie of the tap, in the order it is drawn, with the bar it must reach."""
    placed = [("P+", P_TIE, "VPW", t.track_y(VPW_TRACKS[0])),
              ("P+", t.mirror_y(P_TIE), "VPW", t.track_y(VPW_TRACKS[1])),
              ("N+", N_TIE, "VNW", t.track_y(VNW_TRACKS[0])),
              ("N+", t.mirror_y(N_TIE), "VNW", t.track_y(VNW_TRACKS[1]))]
    return [Tie(kind, width() / 2, y, _activ(y, kind),
                tuple(_square(x, y, t.CONT_SIZE) for x in _contact_xs()),
                _square(STRAP_X, y, t.VIA_SIZE), _square(STRAP_X, bar, t.VIA_SIZE),
                pin, _bar(bar))
            for kind, y, pin, bar in placed]


def rails(source=None):
    half = t.RAIL_WIDTH / 2
    return [Rail(name, y, (0, y - half, width(), y + half)) for y, name in RAILS]


def _tie(shapes, y, p_type):
    """A row of CONTACTS contacts in Activ at height y, with Metal1 that takes a Via1."""
    w = width()
    kind = "P+" if p_type else "N+"
    span = (CONTACTS - 1) * CONTACT_PITCH
    first = w / 2 - span / 2
    half = t.CONT_SIZE / 2
    activ_half_height = ACTIV_HALF_HEIGHT[kind]
    shapes.box(t.ACTIV, *_activ(y, kind))
    for x in _contact_xs():
        shapes.box(t.CONT, *_square(x, y, t.CONT_SIZE))
    metal_half = t.VIA_SIZE / 2 + t.VIA1_ENCLOSURE
    shapes.box(t.METAL1, first - half - 0.05, y - metal_half, first + span + half + 0.05,
               y + metal_half)
    shapes.centred(t.VIA1, STRAP_X, y, t.VIA_SIZE, t.VIA_SIZE)
    if p_type:
        shapes.box(t.PSD, TIE_PSD_INSET, y - activ_half_height - 0.03, w - TIE_PSD_INSET,
                   y + activ_half_height + 0.03)


def _strap(shapes, name, y, from_y):
    """Metal2 from a tie up or down to a Metal3 bar across the whole tap."""
    w = width()
    reach = t.VIA_SIZE / 2 + t.METAL2_ENDCAP
    low, high = sorted((from_y, y))
    shapes.box(t.METAL2, STRAP_X - t.METAL2_WIDTH / 2, low - reach,
               STRAP_X + t.METAL2_WIDTH / 2, max(high + reach, low - reach + 0.75))
    shapes.centred(t.VIA2, STRAP_X, y, t.VIA_SIZE, t.VIA_SIZE)
    for layer in (t.METAL3, t.METAL3_PIN):
        shapes.box(layer, 0, y - STRAP_WIDTH / 2, w, y + STRAP_WIDTH / 2)
    shapes.text(t.METAL3_TEXT, name, w / 2, y)


def draw(source):
    shapes = Shapes()
    # the wells take their names through the ties alone: a label on a well names it whether or
    # not a tie reaches it, and signoff's extraction of a cell without devices then leaves the
    # port on a well joined to nothing
    draw_frame(shapes, width(), well_labels=False)

    # ties() states what is drawn here, and ombra ties judges the GDS against it
    p_tie = P_TIE
    n_tie = N_TIE
    for y in (p_tie, t.mirror_y(p_tie)):
        _tie(shapes, y, True)
    for y in (n_tie, t.mirror_y(n_tie)):
        _tie(shapes, y, False)
    _strap(shapes, "VPW", t.track_y(VPW_TRACKS[0]), p_tie)
    _strap(shapes, "VPW", t.track_y(VPW_TRACKS[1]), t.mirror_y(p_tie))
    _strap(shapes, "VNW", t.track_y(VNW_TRACKS[0]), n_tie)
    _strap(shapes, "VNW", t.track_y(VNW_TRACKS[1]), t.mirror_y(n_tie))
    return shapes
