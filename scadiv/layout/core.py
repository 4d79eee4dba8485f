import gdstk

from scadiv.layout import draw, mirror
from scadiv.layout.draw import METAL, Box, rect

# the steering centred over the mirror, the bias right of the mirror with its ring abutting the mirror's guard; the
# gap between the mirror and the steering holds one Metal4 row for CA and CB and one each for G1 and G2. VS, IB and VDD
# rise from the bias, cross left on Metal4 rows beside the steering and rise again close to its right side into its
# tracks, which run its whole width, so the column over the bias stays free
ROW = 0.8
ROW_PITCH = 1.6
FIRST_ROW = 1.0  # over the mirror's outline
GAP = 6.2  # from the mirror's outline to the steering's ring
RISER = 0.8  # Metal5 risers
LINE_INSET = 0.5  # a riser's centre from the end of the steering's CA or CB line
G_OFFSET = 1.0  # the G1 and G2 risers' centres either side of the steering's centre line
SUPPLIES = ("VS", "IB", "VDD")  # on rows 3, 4 and 5, their second risers from the steering outwards
SUPPLY_SPACE = 0.6  # from the steering's ring to the nearest supply riser
THIN = (0.05, 0.01)


class CoreLayout:
    """The mirror, the steering and the bias placed and wired; the ports labelled on the subcells' metal in the top
    cell."""

    def __init__(self, mirror_layout, steering_layout, bias_layout):
        self.mirror = mirror_layout
        self.steering = steering_layout
        self.bias = bias_layout
        self.cell = gdstk.Cell("core")

    def build(self):
        (_, _), (_, top) = self.mirror.cell.bounding_box()
        self.top = top
        guard = self.mirror.guard_box
        centre = (guard.x0 + guard.x1) / 2

        # the steering: its ring GAP over the mirror's outline, on the mirror's centre line
        self.steering_at = (draw.snap(centre), draw.snap(top + GAP - self.steering.ring.y0))
        # the bias: its ring abutting the guard's right side, their tops level
        ring = self.bias.ring
        outer = guard.grown(mirror.GUARD_WIDTH)
        self.bias_at = (draw.snap(outer.x1 - ring.x0), draw.snap(outer.y1 - ring.y1))
        if ring.y0 + self.bias_at[1] < outer.y0:
            raise ValueError("the bias reaches below the mirror's guard ring")

        self.cell.add(gdstk.Reference(self.mirror.cell, (0, 0)))
        self.cell.add(gdstk.Reference(self.steering.cell, self.steering_at))
        self.cell.add(gdstk.Reference(self.bias.cell, self.bias_at))

        self.wire_collectors(centre)
        self.wire_levels(centre)
        self.wire_input()
        self.wire_supplies()
        self.join_grounds()
        self.label()
        return self.cell

    # positions in the top cell
    def in_steering(self, box):
        return box.moved(*self.steering_at)

    def in_bias(self, box):
        return box.moved(*self.bias_at)

    def row(self, index):
        low = self.top + FIRST_ROW + index * ROW_PITCH
        return low, low + ROW

    def riser(self, x, y0, y1):
        return rect(self.cell, METAL[5], Box(x - RISER / 2, y0, x + RISER / 2, y1))

    def via4(self, x, y0, y1):
        draw.via_array(self.cell, 4, Box(x - RISER / 2, y0, x + RISER / 2, y1), THIN)

    def land(self, x, line, level):
        """A riser's top on a steering line of Metal3 or Metal4."""
        pad = Box(x - RISER / 2, line.y0, x + RISER / 2, line.y1)
        if level == 3:
            rect(self.cell, METAL[4], pad)
            draw.via_array(self.cell, 3, pad, THIN)
        self.via4(x, pad.y0, pad.y1)
        return pad

    def wire_collectors(self, centre):
        """CA from the mirror's left bus and CB from its right bus, by mirror-image paths: the bus on up into the gap,
        along row 0 to a riser near the far end of the steering's line."""
        low, high = self.row(0)
        top_of_bus = self.mirror.bus_top()
        for net, side in (("CA", "left"), ("CB", "right")):
            level, line = self.steering.pins[net]
            line = self.in_steering(line)
            bus_x = self.mirror.bus_x(net, side)
            self.riser(bus_x, top_of_bus, high)
            self.via4(bus_x, low, high)
            x = line.x0 + LINE_INSET if side == "left" else line.x1 - LINE_INSET
            rect(self.cell, METAL[4], Box(min(bus_x, x) - RISER / 2, low, max(bus_x, x) + RISER / 2, high))
            self.via4(x, low, high)
            self.riser(x, low, line.y1)
            self.land(x, line, level)

    def wire_levels(self, centre):
        """G1 and G2 from their bias tracks up past the mirror's right edge into the gap, along rows 1 and 2 to risers
        either side of the steering's centre line."""
        for index, net in enumerate(("G1", "G2"), start=1):
            low, high = self.row(index)
            x = self.rise(net, low, high)
            level, line = self.steering.pins[net]
            line = self.in_steering(line)
            target = centre + (-G_OFFSET if net == "G1" else G_OFFSET)
            rect(self.cell, METAL[4], Box(target - RISER / 2, low, x + RISER / 2, high))
            self.via4(target, low, high)
            self.riser(target, low, line.y1)
            self.land(target, line, level)

    def bias_riser(self, net):
        return draw.snap(self.bias_at[0] + self.bias.risers[net])

    def rise(self, net, low, high):
        """A Metal5 riser from the bias's track of net up to the gap row from low to high; returns its centre."""
        track = self.in_bias(self.bias.tracks[net])
        x = self.bias_riser(net)
        self.via4(x, track.y0, track.y1)
        self.riser(x, track.y0, high)
        self.via4(x, low, high)
        return x

    def iin_row(self):
        """The lowest mirror row whose right IIN pad lies over the bias's channel, where the bias has no Metal4."""
        channel_top = max(self.in_bias(track).y1 for track in self.bias.tracks.values())
        for row in range(self.mirror.plan.rows - 1):
            if self.mirror.iin_pad(row, "right").y0 >= channel_top + 1.0:
                return row
        raise ValueError("no IIN pad of the mirror lies over the bias's channel")

    def wire_input(self):
        """IIN from the pad of the mirror's right bus on the row over the bias's channel along Metal4 into the bias,
        and down a riser to the bias's IIN track."""
        pad = self.mirror.iin_pad(self.iin_row(), "right")
        track = self.in_bias(self.bias.tracks["IIN"])
        x = self.bias_riser("IIN")
        rect(self.cell, METAL[4], Box(pad.x0, pad.y0, x + RISER / 2, pad.y1))
        self.via4(x, pad.y0, pad.y1)
        self.riser(x, track.y0, pad.y1)
        self.via4(x, track.y0, track.y1)

    def wire_supplies(self):
        """VS, IB and VDD up from their bias tracks on Metal5 to rows 3 to 5, left along them on Metal4 to risers
        just right of the steering's ring, and up these to the height of the steering's tracks, where
        Metal4 runs from each riser into its track's end."""
        ring = self.in_steering(self.steering.ring)
        for index, net in enumerate(SUPPLIES):
            low, high = self.row(3 + index)
            x = self.rise(net, low, high)
            beside = draw.snap(ring.x1 + SUPPLY_SPACE + RISER / 2 + index * ROW_PITCH)
            rect(self.cell, METAL[4], Box(beside - RISER / 2, low, x + RISER / 2, high))
            self.via4(beside, low, high)
            level, line = self.steering.pins[net]
            line = self.in_steering(line)
            self.riser(beside, low, line.y1)
            rect(self.cell, METAL[4], Box(line.x1 - RISER, line.y0, beside + RISER / 2, line.y1))
            self.via4(beside, line.y0, line.y1)

    def join_grounds(self):
        """The steering's ring to the mirror's guard by two Metal1 straps across the gap; the bias's ring abuts the
        guard's right side."""
        guard = self.mirror.guard_box.grown(mirror.GUARD_WIDTH)
        ring = self.in_steering(self.steering.ring)
        for x in (max(guard.x0, ring.x0) + 4.0, min(guard.x1, ring.x1) - 4.0):
            rect(self.cell, METAL[1], Box(x - 0.5, guard.y1 - 0.6, x + 0.5, ring.y0 + 0.3))

    def label(self):
        steering = self.steering
        for net in ("SWA", "SWB", "A3", "A4", "GL3", "GL4"):
            level, line = steering.pins[net]
            draw.label(self.cell, level, net, *self.in_steering(line).centre)
        for net, device in (("OUT3", "XU3"), ("OUT4", "XU4")):
            draw.label(self.cell, 2, net, *self.in_steering(steering.devices[device].drain).centre)
        draw.label(self.cell, 5, "IIN", self.mirror.bus_x("IIN", "left"), self.mirror.bus_top() - 0.2)
        draw.label(self.cell, 4, "VDD", *self.in_bias(self.bias.tracks["VDD"]).centre)
        guard = self.mirror.guard_box
        draw.label(self.cell, 1, "VSS", guard.x0 - mirror.GUARD_WIDTH / 2, guard.centre[1])


def write(mirror_layout, steering_layout, bias_layout, path):
    layout = CoreLayout(mirror_layout, steering_layout, bias_layout)
    draw.write_gds(layout.build(), path)
    return layout
