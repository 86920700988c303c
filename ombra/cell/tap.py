from . import template as t
from .cellgen import Shapes, draw_frame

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


def width(source=None):
    return round(SITES * t.SITE_WIDTH, 3)


def _tie(shapes, y, p_type):
    """A row of CONTACTS contacts in Activ at height y, with Metal1 that takes a Via1."""
    w = width()
    span = (CONTACTS - 1) * CONTACT_PITCH
    first = w / 2 - span / 2
    half = t.CONT_SIZE / 2
    activ_half_height = 0.185 if p_type else 0.28
    edge = half + t.CONT_ACTIV_ENCLOSURE
    shapes.box(t.ACTIV, first - edge, y - activ_half_height, first + span + edge,
               y + activ_half_height)
    for index in range(CONTACTS):
        x = first + index * CONTACT_PITCH
        shapes.centred(t.CONT, x, y, t.CONT_SIZE, t.CONT_SIZE)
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

    p_tie = t.NMOS_BOTTOM + 0.185
    n_tie = t.PMOS_TOP - 0.28
    for y in (p_tie, t.mirror_y(p_tie)):
        _tie(shapes, y, True)
    for y in (n_tie, t.mirror_y(n_tie)):
        _tie(shapes, y, False)
    _strap(shapes, "VPW", t.track_y(VPW_TRACKS[0]), p_tie)
    _strap(shapes, "VPW", t.track_y(VPW_TRACKS[1]), t.mirror_y(p_tie))
    _strap(shapes, "VNW", t.track_y(VNW_TRACKS[0]), n_tie)
    _strap(shapes, "VNW", t.track_y(VNW_TRACKS[1]), t.mirror_y(n_tie))
    return shapes


