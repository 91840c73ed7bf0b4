"""Shared drawing helpers of the PCells."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from yolk import layers
from yolk.template import snap


class PCellError(ValueError):
    pass


def _um(value):
    return round(value, 4)


@dataclass(frozen=True)
class Box:
    left: float
    bottom: float
    right: float
    top: float

    @property
    def width(self):
        return round(self.right - self.left, 6)

    @property
    def height(self):
        return round(self.top - self.bottom, 6)

    @property
    def center_x(self):
        return (self.left + self.right) / 2

    @property
    def center_y(self):
        return (self.bottom + self.top) / 2

    def moved(self, dx, dy):
        return Box(_um(self.left + dx), _um(self.bottom + dy), _um(self.right + dx), _um(self.top + dy))

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(_um(self.left - dx), _um(self.bottom - dy), _um(self.right + dx), _um(self.top + dy))

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def dbox(self):
        return db.DBox(self.left, self.bottom, self.right, self.top)


@dataclass
class Drawing:
    shapes: list = field(default_factory=list)

    def add(self, layer, box):
        self.shapes.append((layer, box))

    def on(self, layer):
        return [box for shape_layer, box in self.shapes if shape_layer == layer]

    def cuts(self):
        cut_layers = {layers.LICON, layers.MCON, layers.VIA}
        return sum(1 for layer, _ in self.shapes if layer in cut_layers)

    def draw(self, layout, cell, dx=0.0, dy=0.0):
        for (layer, datatype), box in self.shapes:
            index = layout.layer(layer, datatype)
            cell.shapes(index).insert(box.moved(dx, dy).dbox())


def cuts_that_fit(length, cut, space, enclosure):
    """How many cuts fit in a row of this length, each end enclosed as given."""
    return math.floor((length - 2 * enclosure + space) / (cut + space) + 1e-9)


def cut_edges(start, length, count, cut, space, enclosure):
    """Lower edges of a row of cuts centred in a span, on the 5 nm grid."""
    span = count * cut + (count - 1) * space
    slack = length - 2 * enclosure - span
    if slack < -1e-9:
        raise PCellError(f"{count} cuts of {cut} need {span + 2 * enclosure:.3f} um, the span is {length:.3f}")
    first = snap(start + enclosure + math.floor(slack / 2 / 0.005 + 1e-9) * 0.005)
    return [snap(first + i * (cut + space)) for i in range(count)]


def whole(value, name, smallest=1):
    if isinstance(value, bool) or int(value) != value or value < smallest:
        raise PCellError(f"{name} must be a whole number of at least {smallest}, not {value!r}")
    return int(value)


def on_grid(value, name):
    if abs(snap(value) - value) > 1e-9:
        raise PCellError(f"{name} = {value} is off the 0.005 um grid")
    return snap(value)
