import math

import gdstk

from scadiv.layout import draw, mirror
from scadiv.layout.draw import METAL, Box, rect

# the clock over the steering, its SWA, SWB and VDD tracks led down to the steering on TopMetal1; each regulator's
# output joined to its lower cascode's gate on Metal5 inside the steering
TOP_VIA = (125, 0)
TOP_METAL = (126, 0)
TOP_WIDTH = 1.64
TOP_PITCH = 3.4  # between TopMetal1 centres, over the rule's 3.28
TOP_VIA_SIZE = 0.42
PAD = 0.62  # Metal5 square under a TopVia1
SPACE = 0.25  # Metal3 to Metal5, with the wide-line space
PAD4 = 0.6  # Metal4 pad over a Metal3 line
STUB = 0.4
CLOCK_GAP = 2.0  # from the steering's ring to the clock's
STRAP = 1.0
OFFSETS = (0.0, -1.2, -1.6, -2.0, 1.2, 1.6)  # tried from a line's centre to a landing's
THIN = (0.05, 0.01)


class DividerLayout:
    """The core with the clock over its steering, wired and labelled."""

    def __init__(self, core_layout, clock_layout):
        self.core = core_layout
        self.clock = clock_layout
        self.cell = gdstk.Cell("divider")
        self.drawn = {}
        self.flip = False

    def build(self):
        self.cell.add(gdstk.Reference(self.core.cell, (0, 0)))
        for level in (3, 4, 5):
            self.drawn[level] = [box_of(polygon) for polygon in
                                 self.core.cell.get_polygons(layer=METAL[level][0], datatype=METAL[level][1])]

        self.join_regulators()
        self.place_clock()
        self.join_grounds()
        self.label()
        return self.cell

    # positions in the top cell
    def in_steering(self, box):
        return self.core.in_steering(box)

    def in_clock(self, box):
        dx, dy = self.clock_at
        if self.flip:
            return Box(dx - box.x1, dy + box.y0, dx - box.x0, dy + box.y1)
        return box.moved(dx, dy)

    def steering_pin(self, net):
        level, box = self.core.steering.pins[net]
        return level, self.in_steering(box)

    # clearance
    def clear(self, level, box, allowed=()):
        """Whether box keeps the metal space from every shape drawn on the level, the allowed boxes apart."""
        grown = box.grown(SPACE)
        for other in self.drawn[level]:
            if any(touches(other, keep) for keep in allowed):
                continue
            if overlaps(grown, other):
                return False
        return True

    def draw(self, level, box):
        rect(self.cell, METAL[level], box)
        self.drawn[level].append(box)
        return box

    def landing(self, level, line, x, offset):
        """The shapes that lead a line of Metal3 or Metal4 at x up to a Metal5 pad, whose centre lies offset from the
        line's centre: a stub on the line's metal where offset is not zero, a Metal4 pad over a Metal3 line, and the
        Metal5 pad. None where they would come too close to other metal."""
        y = line.centre[1] + offset
        shapes = {"base": line, "pad": draw.box_around(x, y, PAD, PAD)}
        if offset:
            shapes["base"] = Box(x - STUB / 2, min(line.y0, y - PAD / 2), x + STUB / 2, max(line.y1, y + PAD / 2))
            if not self.clear(level, shapes["base"], (line,)):
                return None
        if level == 3:
            shapes["metal4"] = draw.box_around(x, y, PAD4, PAD)
            if not self.clear(4, shapes["metal4"]):
                return None
        if not self.clear(5, shapes["pad"]):
            return None
        return shapes

    def draw_landing(self, level, shapes):
        base, pad = shapes["base"], shapes["pad"]
        if base is not shapes.get("line"):
            self.draw(level, base)
        if level == 3:
            metal4 = self.draw(4, shapes["metal4"])
            draw.via_array(self.cell, 3, overlap(base, metal4), THIN)
            draw.via_array(self.cell, 4, overlap(metal4, pad), THIN)
        else:
            draw.via_array(self.cell, 4, overlap(base, pad), THIN)
        return self.draw(5, pad)

    def land(self, level, line, x):
        """A landing at x on the line, directly on it where there is room, else on a stub; returns the Metal5 pad."""
        for offset in OFFSETS:
            shapes = self.landing(level, line, x, offset)
            if shapes:
                shapes["line"] = line
                return self.draw_landing(level, shapes)
        return None

    def top_via(self, pad):
        x, y = pad.centre
        rect(self.cell, TOP_VIA, draw.box_around(x, y, TOP_VIA_SIZE, TOP_VIA_SIZE))

    def join_regulators(self):
        """A3 to GL3 and A4 to GL4: a Metal5 run from a landing on the gate's piece, or on a Metal3 piece led out of it
        towards the column's outer side, up to the regulator's track."""
        for output, sign in ((3, -1), (4, 1)):
            _, gate = self.steering_pin(f"GL{output}")
            _, track = self.steering_pin(f"A{output}")
            pad = None
            for step in range(60):
                x = draw.snap(gate.centre[0] + sign * 0.1 * step)
                pad = self.land(3, gate, x) if gate.x0 + STUB / 2 <= x <= gate.x1 - STUB / 2 else \
                    self.land_beside(gate, x)
                if pad:
                    break
            if pad is None:
                raise ValueError(f"no room to lead GL{output} up to Metal5")
            nearest = track.x1 - PAD / 2 if sign < 0 else track.x0 + PAD / 2
            riser = Box(pad.x0, pad.y0, pad.x1, track.y1)
            run = Box(min(pad.x0, nearest - PAD / 2), track.y0, max(pad.x1, nearest + PAD / 2), track.y1)
            for box in (riser, run):
                if not self.clear(5, box, (pad,)):
                    raise ValueError(f"the Metal5 run from GL{output} to A{output} meets other metal")
            self.draw(5, riser)
            self.draw(5, run)
            draw.via_array(self.cell, 4, Box(nearest - PAD / 2, track.y0, nearest + PAD / 2, track.y1), THIN)

    def land_beside(self, gate, x):
        """A Metal3 piece from the gate's piece sideways to x, then a landing on it."""
        piece = Box(min(gate.x0, x - STUB / 2), gate.y0, max(gate.x1, x + STUB / 2), gate.y1)
        if not self.clear(3, piece, (gate,)):
            return None
        shapes = self.landing(3, piece, x, 0.0)
        if not shapes:
            return None
        self.draw(3, piece)
        shapes["line"] = piece
        return self.draw_landing(3, shapes)

    def place_clock(self):
        """The clock's ring CLOCK_GAP over the steering's, moved along it, and turned over where that keeps it inside the
        core's width, until SWB, SWA and VDD each find room to land on the steering under their TopMetal1 lines."""
        ring = self.in_steering(self.core.steering.ring)
        y = draw.snap(ring.y1 + CLOCK_GAP - self.clock.ring.y0)
        (low, _), (high, _) = self.core.cell.bounding_box()
        (left, _), (right, _) = self.clock.cell.bounding_box()

        def overhang(flip, dx):
            x0, x1 = (dx - right, dx - left) if flip else (dx + left, dx + right)
            return max(0.0, low - x0) + max(0.0, x1 - high)

        self.flip = False
        placed = self.search(False, y)
        if placed is None or overhang(False, placed[0]):
            # turned over, the clock's outputs face the other way; it is kept only where it sticks out less
            if placed:
                self.undo()
            turned = self.search(True, y)
            if turned and (placed is None or overhang(True, turned[0]) < overhang(False, placed[0])):
                self.flip, placed = True, turned
            elif placed:
                if turned:
                    self.undo()
                placed = self.search(False, y)
        if placed is None:
            raise ValueError("the clock finds no place over the steering where SWA, SWB and VDD can land")
        dx, pads = placed

        self.clock_at = (dx, y)
        if self.flip:
            self.cell.add(gdstk.Reference(self.clock.cell, self.clock_at, rotation=math.pi, x_reflection=True))
        else:
            self.cell.add(gdstk.Reference(self.clock.cell, self.clock_at))
        for net, pad in pads.items():
            track = self.in_clock(self.clock.tracks[net])
            x = pad.centre[0]
            top = Box(x - PAD / 2, track.centre[1] - PAD / 2, x + PAD / 2, track.centre[1] + PAD / 2)
            rect(self.cell, METAL[5], top)
            draw.via_array(self.cell, 4, overlap(track, top), THIN)
            self.top_via(pad)
            self.top_via(top)
            rect(self.cell, TOP_METAL, Box(x - TOP_WIDTH / 2, pad.centre[1] - TOP_WIDTH / 2, x + TOP_WIDTH / 2,
                                           top.centre[1] + TOP_WIDTH / 2))

    def search(self, flip, y):
        """The first offset of the clock, outwards from SWB's column over the steering's SWB line, where all three
        columns land; their landings stay drawn. None where no offset serves."""
        picks = self.pick_columns()
        sign = -1 if flip else 1
        _, swb = self.steering_pin("SWB")
        base = swb.centre[0] - sign * picks["SWB"]
        trials = [base] + [base + side * 0.1 * step for step in range(1, 200) for side in (1, -1)]
        for dx in map(draw.snap, trials):
            saved = self.mark()
            pads = {}
            for net in ("SWB", "SWA", "VDD"):
                level, line = self.steering_pin(net)
                x = draw.snap(dx + sign * picks[net])
                if not line.x0 + STUB / 2 <= x <= line.x1 - STUB / 2:
                    break
                pad = self.land(level, line, x)
                if pad is None:
                    break
                pads[net] = pad
            if len(pads) == 3:
                self.last = saved
                return dx, pads
            self.undo(saved)
        return None

    def mark(self):
        return {level: list(shapes) for level, shapes in self.drawn.items()}, len(self.cell.polygons)

    def undo(self, saved=None):
        """Takes back the shapes drawn since saved, or since the last search began."""
        drawn, polygons = saved or self.last
        self.drawn = drawn
        self.cell.remove(*self.cell.polygons[polygons:])

    def pick_columns(self):
        """Where along the clock's own tracks SWB, SWA and VDD leave it, TOP_PITCH apart, as far right as they reach."""
        tracks = self.clock.tracks
        swb = tracks["SWB"].x1 - TOP_WIDTH / 2
        swa = min(tracks["SWA"].x1 - TOP_WIDTH / 2, swb - TOP_PITCH)
        vdd = min(tracks["VDD"].x1 - TOP_WIDTH / 2, swa - TOP_PITCH)
        for net, x in (("SWB", swb), ("SWA", swa), ("VDD", vdd)):
            track = tracks[net]
            if not track.x0 + PAD / 2 <= x <= track.x1 - PAD / 2:
                raise ValueError(f"the clock's {net} track has no room for its TopMetal1 column")
        return {"SWB": swb, "SWA": swa, "VDD": vdd}

    def join_grounds(self):
        """The clock's ring to the steering's by two Metal1 straps across the gap."""
        steering = self.in_steering(self.core.steering.ring)
        clock = self.in_clock(self.clock.ring)
        low, high = max(steering.x0, clock.x0), min(steering.x1, clock.x1)
        for x in (low + 4.0, high - 4.0):
            rect(self.cell, METAL[1], Box(x - STRAP / 2, steering.y1 - 0.3, x + STRAP / 2, clock.y0 + 0.3))

    def label(self):
        for net in ("CLK", "EN", "VDDL"):
            draw.label(self.cell, 4, net, *self.in_clock(self.clock.tracks[net]).centre)
        steering = self.core.steering
        for net, device in (("OUT3", "XU3"), ("OUT4", "XU4")):
            draw.label(self.cell, 2, net, *self.in_steering(steering.devices[device].drain).centre)
        core = self.core
        draw.label(self.cell, 5, "IIN", core.mirror.bus_x("IIN", "left"), core.mirror.bus_top() - 0.2)
        draw.label(self.cell, 4, "VDD", *core.in_bias(core.bias.tracks["VDD"]).centre)

        # VSS on the centre line of the mirror's VSS bus, so that A and B return alike
        guard = core.mirror.guard_box
        draw.label(self.cell, 2, "VSS", guard.centre[0], guard.y0 - mirror.GUARD_WIDTH / 2)


def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return Box(x0, y0, x1, y1)


def overlaps(one, other):
    return one.x0 < other.x1 and other.x0 < one.x1 and one.y0 < other.y1 and other.y0 < one.y1


def touches(one, other):
    return one.x0 <= other.x1 and other.x0 <= one.x1 and one.y0 <= other.y1 and other.y0 <= one.y1


def overlap(one, other):
    return Box(max(one.x0, other.x0), max(one.y0, other.y0), min(one.x1, other.x1), min(one.y1, other.y1))


def write(core_layout, clock_layout, path):
    layout = DividerLayout(core_layout, clock_layout)
    draw.write_gds(layout.build(), path)
    return layout
