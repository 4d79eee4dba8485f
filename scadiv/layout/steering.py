import gdstk

from scadiv.layout import draw, mos
from scadiv.layout.draw import METAL, Box, rect

DEVICE = "nmosHV"
HALF_GAP = 2.4  # from the centre line to each half's gate taps
SWITCH_GAP = 3.0
LINE = 0.6  # height of the CA and CB lines
RING_MARGIN = 1.2
RING_WIDTH = 0.6


class SteeringLayout:
    """The four switches at the bottom, the lower cascodes over them and the upper cascodes on top, OUT3's column left
    of the centre line and OUT4's right of it. Each source bus overlaps the drain bus below it, so S3, S4, M3 and M4 need
    no wire of their own."""

    def __init__(self, sizes, pcells):
        self.sizes = sizes
        self.pcells = pcells
        self.cell = gdstk.Cell("steering")
        self.devices = {}

    def place(self, name, fet, x, y, tap):
        self.devices[name] = mos.place(self.cell, self.pcells, DEVICE, fet.w, fet.l, fet.ng, x, y, tap)
        return self.devices[name]

    def build(self):
        switch, lower, upper = self.sizes.switch, self.sizes.lower, self.sizes.upper

        # widths from a first placement in a scratch cell
        scratch = gdstk.Cell("scratch")
        widths = {name: mos.place(scratch, self.pcells, DEVICE, fet.w, fet.l, fet.ng, 0, 0).active.width
                  for name, fet in (("switch", switch), ("lower", lower), ("upper", upper))}

        # switches at the bottom, their drains up into the lower cascodes' source buses
        inner_left = -HALF_GAP - widths["switch"] - 1.5
        self.place("XSB3", switch, inner_left, 0, "right")
        self.place("XSA3", switch, inner_left - SWITCH_GAP - widths["switch"], 0, "left")
        self.place("XSA4", switch, HALF_GAP + 1.5, 0, "left")
        self.place("XSB4", switch, HALF_GAP + 1.5 + widths["switch"] + SWITCH_GAP, 0, "right")

        step = mos.BUS_GAP + mos.BUS_HEIGHT
        lower_y = self.devices["XSB3"].drain.y0 + step
        self.place("XL3", lower, -HALF_GAP - widths["lower"], lower_y, "right")
        self.place("XL4", lower, HALF_GAP, lower_y, "left")
        upper_y = self.devices["XL3"].drain.y0 + step
        self.place("XU3", upper, -HALF_GAP - widths["upper"], upper_y, "right")
        self.place("XU4", upper, HALF_GAP, upper_y, "left")

        self.join_buses()
        self.wire_gates()
        self.wire_collectors()
        self.draw_ring()
        self.label()
        return self.cell

    def join_buses(self):
        """A switch's drain bus and the lower cascode's source bus over it, and the lower's drain and the upper's source,
        share their height; the buses are merged where they meet."""
        for below, above in (("XSA3", "XL3"), ("XSB3", "XL3"), ("XSA4", "XL4"), ("XSB4", "XL4"),
                             ("XL3", "XU3"), ("XL4", "XU4")):
            top, bottom = self.devices[below].drain, self.devices[above].source
            if abs(top.y0 - bottom.y0) > 1e-6:
                raise ValueError(f"{below}'s drain bus and {above}'s source bus lie at {top.y0} and {bottom.y0}")

    def line(self, level, first, second):
        """A horizontal line on level between two gate pads."""
        box = Box(min(first.x0, second.x0), first.y0, max(first.x1, second.x1), first.y1)
        return rect(self.cell, METAL[level], box)

    def wire_gates(self):
        devices = self.devices
        self.pins = {}
        self.pins["SWB"] = (3, self.line(3, devices["XSB3"].gate, devices["XSA4"].gate))
        for name in ("XSA3", "XSB4"):
            draw.via_array(self.cell, 3, devices[name].gate, (0.05, 0.05))
        self.pins["SWA"] = (4, self.line(4, devices["XSA3"].gate, devices["XSB4"].gate))
        self.pins["G1"] = (3, self.line(3, devices["XL3"].gate, devices["XL4"].gate))
        self.pins["G2"] = (3, self.line(3, devices["XU3"].gate, devices["XU4"].gate))

    def wire_collectors(self):
        """CA on Metal3 below the switches with a stub up to each of its sources, CB on Metal4 over the source buses."""
        devices = self.devices
        buses = {name: devices[name].source for name in ("XSA3", "XSB3", "XSA4", "XSB4")}
        low = buses["XSA3"].y0 - 1.2
        ca = Box(buses["XSA3"].x0, low - LINE, buses["XSA4"].x1, low)
        rect(self.cell, METAL[3], ca)
        for name in ("XSA3", "XSA4"):
            bus = buses[name]
            middle = (bus.x0 + bus.x1) / 2
            stub = Box(middle - 0.3, ca.y0, middle + 0.3, bus.y1)
            rect(self.cell, METAL[3], stub)
            draw.via_array(self.cell, 2, Box(stub.x0, bus.y0, stub.x1, bus.y1))
        cb = Box(buses["XSB3"].x0, buses["XSB3"].y0, buses["XSB4"].x1, buses["XSB3"].y1)
        rect(self.cell, METAL[4], cb)
        for name in ("XSB3", "XSB4"):
            bus = buses[name]
            middle = (bus.x0 + bus.x1) / 2
            pad = Box(middle - 0.3, bus.y0, middle + 0.3, bus.y1)
            draw.via_array(self.cell, 2, pad)
            rect(self.cell, METAL[3], pad)
            draw.via_array(self.cell, 3, pad)
        self.pins["CA"] = (3, ca)
        self.pins["CB"] = (4, cb)

    def draw_ring(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        inner = Box(x0 - RING_MARGIN, y0 - RING_MARGIN, x1 + RING_MARGIN, y1 + RING_MARGIN)
        draw.ring(self.cell, inner, RING_WIDTH)
        self.ring = inner.grown(RING_WIDTH)

    def label(self):
        for name, (level, box) in self.pins.items():
            draw.label(self.cell, level, name, *box.centre)
        for name, device in (("OUT3", "XU3"), ("OUT4", "XU4")):
            draw.label(self.cell, 2, name, *self.devices[device].drain.centre)
        draw.label(self.cell, 1, "VSS", self.ring.x0 + RING_WIDTH / 2, self.ring.centre[1])


def write(sizes, pcells, path):
    layout = SteeringLayout(sizes, pcells)
    draw.write_gds(layout.build(), path)
    return layout
