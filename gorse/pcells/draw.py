"""Small drawing helpers shared by the PCells and the cell generators. Coordinates are in micrometres."""

import math

import klayout.db as db

from gorse.layers import layer

GRID = 5  # nm, the kit's manufacturing grid


def nm(microns):
    return int(round(microns * 1000))


def snap_down(value_nm):
    return GRID * math.floor(value_nm / GRID)


def on_grid(microns):
    return nm(microns) % GRID == 0 and abs(nm(microns) - microns * 1000) < 1e-6


def box(left, bottom, right, top):
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


def add(cell, name, left, bottom, right, top):
    cell.shapes(layer(cell.layout(), name)).insert(box(left, bottom, right, top))


def add_nm(cell, name, shape):
    cell.shapes(layer(cell.layout(), name)).insert(shape)


def centred_row(span_low, span_high, size, pitch):
    """Low edges (nm) of as many cuts of `size` as fit at `pitch` inside the span, centred on it."""
    low, high, size, pitch = nm(span_low), nm(span_high), nm(size), nm(pitch)
    if high - low < size:
        return []
    count = (high - low - size) // pitch + 1
    extent = (count - 1) * pitch + size
    start = snap_down(low + (high - low - extent) // 2)
    return [start + k * pitch for k in range(count)]
