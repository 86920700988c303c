from . import template as t
from .cellgen import Shapes, draw_frame


def width(source):
    return round(source.sites * t.SITE_WIDTH, 3)


def draw(source):
    """Rails, NWell and nBuLay only, so that a gap between cells keeps both wells whole."""
    shapes = Shapes()
    draw_frame(shapes, width(source))
    return shapes
