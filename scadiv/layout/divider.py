import gdstk
import numpy

from scadiv.layout import draw, mirror
from scadiv.layout.draw import METAL, Box, rect

# the clock right of the steering, or over it where the core leaves no room, its SWA, SWB and VDD led to the
# steering on TopMetal1; each regulator's output joined to its lower cascode's gate on Metal5 inside the steering
TOP_VIA = (125, 0)
TOP_METAL = (126, 0)
TOP_WIDTH = 1.64
TOP_PITCH = 3.4  # between TopMetal1 centres, over the rule's 3.28
TOP_SPACE = 1.64
TOP_VIA_SIZE = 0.42
PAD = 0.62  # Metal5 square under a TopVia1
SPACE = 0.25  # Metal3 to Metal5, with the wide-line space
PAD4 = 0.6  # Metal4 pad over a Metal3 line
STUB = 0.4
CLOCK_GAP = 2.0  # from the steering's ring to the clock's
STRAP = 1.0
SEARCH_STEP = 0.5
COLUMN_TRIALS = 10
OFFSETS = (0.0, -1.2, -1.6, -2.0, 1.2, 1.6)  # tried from a line's centre to a landing's
THIN = (0.05, 0.01)


class DividerLayout:
    """The core with the clock beside or over its steering, wired and labelled."""

    def __init__(self, core_layout, clock_layout):
        self.core = core_layout
        self.clock = clock_layout
        self.cell = gdstk.Cell("divider")
        self.drawn = {}
        self.landings = {}

    def build(self):
        self.cell.add(gdstk.Reference(self.core.cell, (0, 0)))
        for level in (3, 4, 5):
            self.drawn[level] = [box_of(polygon) for polygon in
                                 self.core.cell.get_polygons(layer=METAL[level][0], datatype=METAL[level][1])]

        self.join_regulators()
        self.place_clock()
        self.label()
        return self.cell

    # positions in the top cell
    def in_steering(self, box):
        return self.core.in_steering(box)

    def in_clock(self, box):
        return box.moved(*self.clock_at)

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
        """The clock beside the steering where the core leaves it room, else over the steering, at the first place
        where SWB, SWA and VDD find their TopMetal1 runs."""
        for at in self.beside() + self.over():
            if self.route(at):
                self.clock_at = at
                self.cell.add(gdstk.Reference(self.clock.cell, at))
                return
        raise ValueError("the clock finds no place beside or over the steering where SWA, SWB and VDD can land")

    def beside(self):
        """Origins of the clock right of the steering and inside the core's box, its top no higher than the
        steering's, that keep CLOCK_GAP from every subcell of the core and SPACE from the core's own wires on every
        layer. Only Metal5 may pass over the clock, clear of the clock's own Metal5. Nearest the steering first,
        then highest."""
        (low, bottom), (high, top) = self.core.cell.bounding_box()
        (left, lower), (right, upper) = self.clock.cell.bounding_box()
        steering = self.in_steering(self.core.steering.ring)
        solid, wires, metal5 = [], [], []
        for reference in self.core.cell.references:
            (x0, y0), (x1, y1) = reference.bounding_box()
            solid.append((x0 - CLOCK_GAP, y0 - CLOCK_GAP, x1 + CLOCK_GAP, y1 + CLOCK_GAP))
        for polygon in self.core.cell.polygons + self.cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            shapes = metal5 if (polygon.layer, polygon.datatype) == METAL[5] else wires
            shapes.append((x0 - SPACE, y0 - SPACE, x1 + SPACE, y1 + SPACE))
        blocks = numpy.array(solid + wires).reshape(-1, 4)
        metal5 = numpy.array(metal5).reshape(-1, 4)
        own = [box_of(polygon) for polygon in self.clock.cell.polygons if (polygon.layer, polygon.datatype) == METAL[5]]

        def hits(boxes, x0, y0, x1, y1):
            return bool(numpy.any((boxes[:, 0] < x1) & (x0 < boxes[:, 2]) & (boxes[:, 1] < y1) & (y0 < boxes[:, 3])))

        found = []
        x = draw.snap(steering.x1 - left)
        while x + right <= high:
            y = draw.snap(min(top, steering.y1) - upper)
            while y + lower >= bottom:
                if not hits(blocks, x + left, y + lower, x + right, y + upper) and \
                        not any(hits(metal5, box.x0 + x, box.y0 + y, box.x1 + x, box.y1 + y) for box in own):
                    found.append((x, y))
                y = draw.snap(y - SEARCH_STEP)
            x = draw.snap(x + SEARCH_STEP)
        return found

    def over(self):
        """Origins of the clock CLOCK_GAP over the steering's ring, outwards from the steering's centre line."""
        ring = self.in_steering(self.core.steering.ring)
        (left, _), (right, _) = self.clock.cell.bounding_box()
        y = draw.snap(ring.y1 + CLOCK_GAP - self.clock.ring.y0)
        centre = draw.snap((ring.x0 + ring.x1) / 2 - (left + right) / 2)
        steps = range(int((ring.x1 - ring.x0 - (right - left)) / 2 / SEARCH_STEP) + 1)
        return [(draw.snap(centre + side * step * SEARCH_STEP), y) for step in steps for side in (1, -1)][1:]

    def route(self, at):
        """SWA, SWB and VDD from the clock's taps at origin at to the steering's lines, each on one TopMetal1 run that
        leaves its tap sideways and turns once towards its line. The taps are stacked TOP_PITCH apart with VDD's the
        highest, and the higher of SWA and SWB takes the farther column. Draws them and returns True where they keep
        the TopMetal1 space and the ground straps find room."""
        taps = {net: box.moved(*at) for net, box in self.clock.taps.items()}
        for low, high in (("SWA", "SWB"), ("SWB", "SWA")):
            heights = stack([taps[low], taps[high], taps["VDD"]])
            if heights is None:
                continue
            tap_y = dict(zip((low, high, "VDD"), heights))
            for x_low in self.columns(low)[:COLUMN_TRIALS]:
                x_high = next((x for x in self.columns(high) if x <= x_low - TOP_PITCH), None)
                if x_high is None:
                    continue
                runs = {net: run(taps[net], tap_y[net], x, self.steering_pin(net)[1].centre[1])
                        for net, x in ((low, x_low), (high, x_high))}
                if not spaced(runs):
                    continue
                for x_vdd in self.columns("VDD"):
                    runs["VDD"] = run(taps["VDD"], tap_y["VDD"], x_vdd, self.steering_pin("VDD")[1].centre[1])
                    if spaced(runs):
                        return self.draw_runs(at, taps, tap_y, {low: x_low, high: x_high, "VDD": x_vdd})
        return False

    def columns(self, net):
        """Where along the steering's line of net a landing fits, from its right end, TOP_PITCH / 4 apart."""
        if net not in self.landings:
            level, line = self.steering_pin(net)
            # only the shapes near the line can stop a landing, and the search is slow against all of them
            everything, near = self.drawn, line.grown(6.0)
            self.drawn = {level: [box for box in boxes if overlaps(box, near)] for level, boxes in everything.items()}
            found = []
            x = line.x1 - STUB / 2
            while x >= line.x0 + STUB / 2:
                x = draw.snap(x)
                if any(self.landing(level, line, x, offset) for offset in OFFSETS):
                    if not found or found[-1] - x >= TOP_PITCH / 4 - 1e-6:
                        found.append(x)
                x -= 0.1
            self.drawn = everything
            self.landings[net] = found
        return self.landings[net]

    def draw_runs(self, at, taps, tap_y, columns):
        """The landings, then the runs led on to their pads, which a landing on a stub moves off the line."""
        saved = self.mark()
        pads = {}
        for net, x in columns.items():
            level, line = self.steering_pin(net)
            pads[net] = self.land(level, line, x)
        if None in pads.values():
            self.undo(saved)
            return False
        runs = {net: run(taps[net], tap_y[net], x, pads[net].centre[1]) for net, x in columns.items()}
        if not spaced(runs) or not self.straps(at):
            self.undo(saved)
            return False
        for net, (across, along) in runs.items():
            self.cell.add(*gdstk.boolean(rectangle(across), rectangle(along), "or", layer=TOP_METAL[0],
                                          datatype=TOP_METAL[1]))
            self.top_via(pads[net])
            self.top_via(draw.box_around(taps[net].centre[0], tap_y[net], PAD, PAD))
        for x0, y0, x1, y1 in self.strap_boxes:
            rect(self.cell, METAL[1], Box(x0, y0, x1, y1))
        return True

    def mark(self):
        return {level: list(shapes) for level, shapes in self.drawn.items()}, len(self.cell.polygons)

    def undo(self, saved):
        """Takes back the shapes drawn since saved."""
        drawn, polygons = saved
        self.drawn = drawn
        self.cell.remove(*self.cell.polygons[polygons:])

    def straps(self, at):
        """Two Metal1 straps across the gap from the clock's ring to the steering's, level where the clock is beside
        the steering, upright where it is over it. False where they would meet other Metal1 of the core."""
        steering = self.in_steering(self.core.steering.ring)
        clock = self.clock.ring.moved(*at)
        if clock.y0 >= steering.y1:
            low, high = max(steering.x0, clock.x0), min(steering.x1, clock.x1)
            boxes = [(x - STRAP / 2, steering.y1 - 0.3, x + STRAP / 2, clock.y0 + 0.3) for x in (low + 4.0, high - 4.0)]
        else:
            low, high = max(steering.y0, clock.y0), min(steering.y1, clock.y1)
            if high - low < 2 * STRAP:
                return False
            middle = (low + high) / 2
            ys = (middle,) if high - low < 8.0 + 2 * STRAP else (low + 4.0, high - 4.0)
            boxes = [(steering.x1 - 0.3, y - STRAP / 2, clock.x0 + 0.3, y + STRAP / 2) for y in ys]
        metal1 = [box_of(polygon) for polygon in self.core.cell.polygons if (polygon.layer, polygon.datatype) == METAL[1]]
        for box in boxes:
            grown = Box(*box).grown(SPACE)
            if any(overlaps(grown, other) for other in metal1):
                return False
        self.strap_boxes = boxes
        return True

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


def stack(taps):
    """Heights for TopVia1s on the taps, lowest first, each TOP_PITCH over the one before; None where a tap is too
    short."""
    heights = []
    for tap in taps:
        y = tap.y0 + PAD / 2 if not heights else max(tap.y0 + PAD / 2, heights[-1] + TOP_PITCH)
        if y > tap.y1 - PAD / 2:
            return None
        heights.append(draw.snap(y))
    return heights


def run(tap, y, x, target):
    """The TopMetal1 of one run: across from the tap at height y to the column at x, and along the column to the
    height target."""
    half = TOP_WIDTH / 2
    tap_x = tap.centre[0]
    across = Box(min(x, tap_x) - half, y - half, max(x, tap_x) + half, y + half)
    along = Box(x - half, min(y, target) - half, x + half, max(y, target) + half)
    return across, along


def spaced(runs):
    """Whether the runs of different nets keep the TopMetal1 space."""
    nets = list(runs)
    for index, net in enumerate(nets):
        for other in nets[index + 1:]:
            for one in runs[net]:
                for two in runs[other]:
                    if overlaps(one.grown(TOP_SPACE - 1e-6), two):
                        return False
    return True


def rectangle(box):
    return gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1))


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
