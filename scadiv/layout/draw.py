import math

import gdstk

# sg13g2 layers as (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
PIN = {level: (layer, 2) for level, (layer, _) in METAL.items()}
TEXT = {level: (layer, 25) for level, (layer, _) in METAL.items()}

# rules used here, um
GRID = 0.005
VIA_SIZE = 0.19
VIA_PITCH = 0.48
VIA_ENCLOSURE = 0.05
CONT_SIZE = 0.16
CONT_PITCH = 0.38
CONT_IN_ACTIV = 0.07
PSD_OVER_ACTIV = 0.25


def snap(value):
    return round(value / GRID) * GRID


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((snap(x0), snap(x1)))
        self.y0, self.y1 = sorted((snap(y0), snap(y1)))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def __repr__(self):
        return f"Box({self.x0:g}, {self.y0:g}, {self.x1:g}, {self.y1:g})"


def box_around(x, y, width, height):
    return Box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def rect(cell, layer, box):
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=layer[0], datatype=layer[1]))
    return box


def label(cell, level, text, x, y):
    layer, datatype = TEXT[level]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=datatype))


def cuts(box, size, pitch, margin):
    """Centres of the largest array of cuts that fits box, margin (x, y) or one value kept clear at the edges."""
    margins = margin if isinstance(margin, tuple) else (margin, margin)
    spans = []
    for (low, high), margin in zip(((box.x0, box.x1), (box.y0, box.y1)), margins):
        room = high - low - 2 * margin
        count = max(0, int(math.floor((room - size) / pitch + 1e-9)) + 1) if room >= size - 1e-9 else 0
        # on the grid, so that every cut stays square after its corners are snapped
        start = snap((low + high) / 2 - (count - 1) * pitch / 2)
        spans.append([start + n * pitch for n in range(count)])
    return [(x, y) for x in spans[0] for y in spans[1]]


def via_array(cell, level, box, margin=VIA_ENCLOSURE):
    """Vias between metal level and level + 1 over box, which both metals must cover. A thin strip may take a smaller
    margin across it, because the rules want the wide enclosure on two opposite sides only."""
    centres = cuts(box, VIA_SIZE, VIA_PITCH, margin)
    if not centres:
        raise ValueError(f"no via{level} fits in {box}")
    for x, y in centres:
        rect(cell, VIA[level], box_around(x, y, VIA_SIZE, VIA_SIZE))
    return len(centres)


def contacts(cell, box):
    centres = cuts(box, CONT_SIZE, CONT_PITCH, CONT_IN_ACTIV)
    if not centres:
        raise ValueError(f"no contact fits in {box}")
    for x, y in centres:
        rect(cell, CONT, box_around(x, y, CONT_SIZE, CONT_SIZE))


def ring(cell, inner, width):
    """A p+ ring of width around inner, on Activ, pSD and Metal1, with contacts kept clear of the corners where its
    sides meet. Returns its sides, top, bottom, left and right."""
    outer = inner.grown(width)
    sides = [Box(outer.x0, inner.y1, outer.x1, outer.y1), Box(outer.x0, outer.y0, outer.x1, inner.y0),
             Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]
    for side in sides:
        rect(cell, ACTIV, side)
        rect(cell, METAL[1], side)
    for side in sides:
        rect(cell, PSD, side.grown(PSD_OVER_ACTIV))
    for side in sides[:2]:
        contacts(cell, side)
    for side in sides[2:]:
        contacts(cell, side.grown(0, -0.2))
    return sides


def write_gds(cell, path):
    library = gdstk.Library("scadiv", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(path))
