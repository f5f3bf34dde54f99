# ==============================================================================
# geometry.py    Rectangles, labelled shapes and the GDS writer
# ==============================================================================

import datetime
from dataclasses import dataclass, field

import gdstk

from safebody.technology import LAYERS, snap

# A fixed time stamp keeps rebuilt GDS files equal byte for byte.
FIXED_TIME = datetime.datetime(2000, 1, 1)


# ------------------------------------------------------------------------------
# Rectangle
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        object.__setattr__(self, "x0", snap(self.x0))
        object.__setattr__(self, "y0", snap(self.y0))
        object.__setattr__(self, "x1", snap(self.x1))
        object.__setattr__(self, "y1", snap(self.y1))
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self):
        return snap(self.x1 - self.x0)

    @property
    def height(self):
        return snap(self.y1 - self.y0)

    @property
    def centre(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps(self, other):
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)

    def mirror_y(self, height):
        return Rect(self.x0, height - self.y1, self.x1, height - self.y0)


def box_around(x, y, half_width, half_height):
    """Rectangle centred on (x, y)."""
    return Rect(x - half_width, y - half_height, x + half_width, y + half_height)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Shape:
    layer: str
    rect:  Rect
    net:   str | None = None


@dataclass(frozen=True)
class Label:
    layer: str
    text:  str
    x:     float
    y:     float


@dataclass
class Drawing:
    name:     str
    width:    float
    height:   float
    shapes:   list = field(default_factory=list)
    labels:   list = field(default_factory=list)

    def add(self, layer, rect, net=None):
        if layer not in LAYERS:
            raise KeyError(f"no layer named {layer!r}")
        self.shapes.append(Shape(layer, rect, net))
        return rect

    def label(self, layer, text, x, y):
        if layer not in LAYERS:
            raise KeyError(f"no layer named {layer!r}")
        self.labels.append(Label(layer, text, snap(x), snap(y)))

    def merge_columns(self, layer):
        """Merge rectangles of one layer and net that share their x-extent.

        Magic splits a contact where an li1 edge crosses it and then finds
        the pieces too narrow, so stacked straps and contact pads become one
        rectangle.
        """
        groups = {}
        kept = []
        for shape in self.shapes:
            if shape.layer == layer and shape.net is not None:
                groups.setdefault((shape.net, shape.rect.x0, shape.rect.x1), []).append(shape.rect)
            else:
                kept.append(shape)
        for (net, x0, x1), rects in groups.items():
            rects.sort(key=lambda r: r.y0)
            low, high = rects[0].y0, rects[0].y1
            for r in rects[1:]:
                if r.y0 <= high + 1e-9:
                    high = max(high, r.y1)
                    continue
                kept.append(Shape(layer, Rect(x0, low, x1, high), net))
                low, high = r.y0, r.y1
            kept.append(Shape(layer, Rect(x0, low, x1, high), net))
        self.shapes = kept

    def on(self, layer, net=None):
        """Rectangles of one layer, optionally of one net."""
        return [s.rect for s in self.shapes
                if s.layer == layer and (net is None or s.net == net)]

    def nets(self, layer):
        return sorted({s.net for s in self.shapes if s.layer == layer and s.net})

    def to_gdstk(self):
        cell = gdstk.Cell(self.name)
        for shape in self.shapes:
            layer, datatype = LAYERS[shape.layer]
            r = shape.rect
            cell.add(gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1),
                                     layer=layer, datatype=datatype))
        for lab in self.labels:
            layer, texttype = LAYERS[lab.layer]
            cell.add(gdstk.Label(lab.text, (lab.x, lab.y), layer=layer, texttype=texttype))
        return cell

    def write_gds(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.to_gdstk())
        library.write_gds(str(path), timestamp=FIXED_TIME)
