import math
from dataclasses import dataclass

import gdstk

from scadiv.layout import draw
from scadiv.layout.draw import METAL, Box, rect

POLY = (5, 0)

# above the fingers: the gate bar, its metal1 strap and the drain bus; below: the source bus
BAR_HEIGHT = 0.37
STRAP_INSET = 0.04  # keeps the strap 0.2 um from the source and drain metal
STRIP = 0.29  # metal1 and metal2 over each source or drain, wide enough for one via column
BUS_GAP = 0.9
BUS_HEIGHT = 0.6
TAP = 1.2  # the gate bar's run past the fingers to its via stack
STACK = 0.5  # wide enough for the least metal2 and metal3 area


@dataclass
class Mos:
    """A placed sg13_hv transistor: its metal2 source and drain buses and its metal1 gate strap. Strips 0, 2, ... are
    sources and 1, 3, ... drains."""

    source: Box
    drain: Box
    gate: Box  # metal3 pad over the gate's via stack
    active: Box


def _boxes(cell, layer):
    # the sg13_lv pmos PCell draws some of its strips and fingers twice
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer and polygon.bounding_box() not in found:
            found.append(polygon.bounding_box())
    found.sort(key=lambda box: box[0][0])
    return [Box(x0, y0, x1, y1) for (x0, y0), (x1, y1) in found]


def place(cell, pcells, device, w, l, ng, x, y, tap="left", flip=False, turn=None):
    """The PCell with its lower left active corner at (x, y), its fingers joined into one gate, led up to metal3 past
    the fingers on the tap side, and its sources and drains joined into two metal2 buses. With flip, the device is
    mirrored about the active's horizontal centre line, so the gate and the drain bus lie below and the source bus
    above. With turn, it is turned a quarter with its fingers along x and its drain bus on the turn side ("left" or
    "right"), the source bus on the other side and the tap at the bottom ("left") or at the top ("right")."""
    if turn:
        scratch = gdstk.Cell("scratch")
        placed = place(scratch, pcells, device, w, l, ng, 0, 0, tap)
        active = placed.active
        mirror = turn == "right"
        origin = (x - active.y0, y - active.x0) if mirror else (x + active.y1, y - active.x0)

        def turned(box):
            if mirror:
                return Box(origin[0] + box.y0, origin[1] + box.x0, origin[0] + box.y1, origin[1] + box.x1)
            return Box(origin[0] - box.y1, origin[1] + box.x0, origin[0] - box.y0, origin[1] + box.x1)

        for reference in scratch.references:
            corner = turned(Box(*reference.origin, *reference.origin))
            cell.add(gdstk.Reference(reference.cell, (corner.x0, corner.y0), rotation=math.pi / 2,
                                     x_reflection=mirror))
        for polygon in scratch.polygons:
            cell.add(polygon.transform(x_reflection=mirror, rotation=math.pi / 2, translation=origin))
        return Mos(*(turned(box) for box in (placed.source, placed.drain, placed.gate, placed.active)))

    if flip:
        scratch = gdstk.Cell("scratch")
        placed = place(scratch, pcells, device, w, l, ng, x, y, tap)
        axis = placed.active.y0 + placed.active.y1
        for reference in scratch.references:
            cell.add(gdstk.Reference(reference.cell, (reference.origin[0], axis - reference.origin[1]),
                                     x_reflection=True))
        for polygon in scratch.polygons:
            cell.add(polygon.mirror((0, axis / 2), (1, axis / 2)))
        return Mos(*(Box(box.x0, axis - box.y1, box.x1, axis - box.y0)
                     for box in (placed.source, placed.drain, placed.gate, placed.active)))

    name = pcells.request(device, w=f"{w * ng:g}u", l=f"{l:g}u", ng=str(ng))
    pcells.make()
    source_cell = pcells.cell(name)
    cell.add(gdstk.Reference(source_cell, (draw.snap(x), draw.snap(y))))
    strips = [box.moved(x, y) for box in _boxes(source_cell, METAL[1])]
    fingers = [box.moved(x, y) for box in _boxes(source_cell, POLY)]
    if len(strips) != ng + 1 or len(fingers) != ng:
        raise ValueError(f"{name}: {len(strips)} metal1 strips and {len(fingers)} fingers for ng = {ng}")
    active = Box(strips[0].x0 - 0.07, strips[0].y0, strips[-1].x1 + 0.07, strips[0].y1)

    left = fingers[0].x0 - (TAP if tap == "left" else 0)
    right = fingers[-1].x1 + (TAP if tap == "right" else 0)
    bar = Box(left, fingers[0].y1 - 0.01, right, fingers[0].y1 + BAR_HEIGHT)
    rect(cell, POLY, bar)
    strap = Box(bar.x0, bar.y0 + STRAP_INSET, bar.x1, bar.y1)
    rect(cell, METAL[1], strap)
    over = [Box(finger.x0, strap.y0, finger.x1, strap.y1) for finger in fingers]
    if not all(draw.cuts(box, draw.CONT_SIZE, draw.CONT_PITCH, draw.CONT_IN_ACTIV) for box in over):
        # fingers too narrow for a contact (sg13_lv): contact the bar on its run to the via stack instead
        run = Box(bar.x0, strap.y0, fingers[0].x0, strap.y1) if tap == "left" else \
            Box(fingers[-1].x1, strap.y0, bar.x1, strap.y1)
        over = [run]
    for box in over:
        draw.contacts(cell, box)
    end = bar.x0 + 0.05 if tap == "left" else bar.x1 - 0.05 - STACK
    stack = Box(end, strap.y0, end + STACK, strap.y1)
    rect(cell, METAL[2], stack)
    draw.via_array(cell, 1, stack, (0.05, 0.01))
    gate = rect(cell, METAL[3], stack)
    draw.via_array(cell, 2, stack, (0.05, 0.01))

    source = Box(strips[0].x0 - 0.1, active.y0 - BUS_GAP - BUS_HEIGHT, strips[-1].x1 + 0.1, active.y0 - BUS_GAP)
    drain = Box(strips[0].x0 - 0.1, bar.y1 + BUS_GAP, strips[-1].x1 + 0.1, bar.y1 + BUS_GAP + BUS_HEIGHT)
    for index, strip in enumerate(strips):
        middle = (strip.x0 + strip.x1) / 2
        pad = Box(middle - STRIP / 2, strip.y0, middle + STRIP / 2, strip.y1)
        rect(cell, METAL[1], pad)
        draw.via_array(cell, 1, pad, (0.05, 0.05))
        bus = source if index % 2 == 0 else drain
        rect(cell, METAL[2], Box(pad.x0, min(bus.y0, pad.y0), pad.x1, max(bus.y1, pad.y1)))
    rect(cell, METAL[2], source)
    rect(cell, METAL[2], drain)
    return Mos(source, drain, gate, active)
