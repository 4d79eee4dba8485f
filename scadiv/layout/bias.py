import gdstk

from scadiv.layout import channel, draw, mos
from scadiv.layout.channel import THIN, Terminal
from scadiv.layout.draw import METAL, Box, rect

# the bias in two rows about one routing channel: the transistors on top, their terminals led down over them on
# Metal3, and the resistors below, turned so that their terminals face up; each net is one Metal4 track in the channel
GAP = 1.5  # between neighbours in a row
RESISTOR_GAP = 0.8
TRACK = 0.5
TRACK_PITCH = 1.0
CHANNEL_MARGIN = 0.8  # from either row's nearest metal to the outermost track
RING_MARGIN = 1.2
RING_WIDTH = 0.6
WELL_MARGIN = 2.0  # from the NWell of the PMOS to the nearest NMOS or HBT
NPN_PITCH = 5.80  # the mirror's unit pitch: neighbouring rings overlap
NWELL = (31, 0)
HV = {"nmos": "nmosHV", "pmos": "pmosHV"}
PORTS = ("IIN", "G1", "G2", "VS", "IB", "VDD")


class BiasLayout:
    """Top row, left to right: the replica cascode and the leg diode, the replicas, the PMOS mirror, the regulators'
    source and the start-up injector in one NWell with its tap. Bottom row: the replica degeneration, the level resistors and the start-up
    resistors."""

    def __init__(self, sizes, pcells):
        self.sizes = sizes
        self.pcells = pcells
        self.cell = gdstk.Cell("bias")
        self.terminals = {"top": [], "bottom": []}
        self.tracks = {}

    # terminals
    def add(self, row, net, level, pad, x):
        self.terminals[row].append(Terminal(net, level, pad, draw.snap(x)))

    def place_mos(self, name, kind, fet, x, y, gate, drain, source):
        device = mos.place(self.cell, self.pcells, HV[kind], fet.w, fet.l, fet.ng, x, y, "left")
        middle = device.drain.centre[0]
        self.add("top", drain, 2, device.drain, middle - 0.5)
        self.add("top", source, 2, device.source, middle + 0.5)
        self.add("top", gate, 3, device.gate, device.gate.centre[0])
        return device

    def place_npn(self, x, y):
        name = self.pcells.request("npn13G2", Nx=1)
        self.pcells.make()
        self.cell.add(gdstk.Reference(self.pcells.cell(name), (draw.snap(x), draw.snap(y))))
        pins = sorted((Box(*corner[0], *corner[1]) for corner in
                       (polygon.bounding_box() for polygon in self.pcells.cell(name).polygons
                        if (polygon.layer, polygon.datatype) == (8, 2))), key=lambda box: box.y0)
        base, collector = (box.moved(x, y) for box in pins)
        emitter = next(Box(*polygon.bounding_box()[0], *polygon.bounding_box()[1])
                       for polygon in self.pcells.cell(name).polygons
                       if (polygon.layer, polygon.datatype) == METAL[2]).moved(x, y)
        self.add("top", "CR", 1, Box(collector.x0, collector.y0, x - 0.25, collector.y1), x - 0.61)
        self.add("top", "ER", 2, emitter, x)
        self.add("top", "IIN", 1, Box(x + 0.25, base.y0, base.x1, base.y1), x + 0.61)

    def place_tie(self, x, y):
        """An ntap1 at (x, y) led to VDD. Returns its right edge."""
        tap = self.pcells.request("ntap1", w="1u", l="4u")
        self.pcells.make()
        self.cell.add(gdstk.Reference(self.pcells.cell(tap), (draw.snap(x), draw.snap(y))))
        pad = Box(x + 0.08, y + 0.17, x + 0.92, y + 3.83)
        self.add("top", "VDD", 1, pad, pad.centre[0])
        return x + 1.0

    def place_resistor(self, device, kind, x, top, first, second):
        """The resistor turned half round with its terminal edge at top and its left edge at x. Returns its right
        edge."""
        name = self.pcells.request(kind, w=f"{device.w:g}u", l=f"{device.l:g}u", b=device.b)
        self.pcells.make()
        cell = self.pcells.cell(name)
        (x0, y0), (x1, y1) = cell.bounding_box()
        origin = (draw.snap(x + x1), draw.snap(top + y0))
        self.cell.add(gdstk.Reference(cell, origin, rotation=3.141592653589793))
        pins = sorted((Box(*polygon.bounding_box()[0], *polygon.bounding_box()[1]) for polygon in cell.polygons
                       if (polygon.layer, polygon.datatype) == (8, 2)), key=lambda box: box.x0)
        if len(pins) != 2:
            raise ValueError(f"{name} has {len(pins)} metal1 pins")
        for net, pin in zip((first, second), pins):
            placed = Box(origin[0] - pin.x1, origin[1] - pin.y1, origin[0] - pin.x0, origin[1] - pin.y0)
            self.add("bottom", net, 1, placed, placed.centre[0])
        return x + x1 - x0

    # placement
    def build(self):
        sizes = self.sizes
        probe = gdstk.Cell("probe")
        heights = [mos.place(probe, self.pcells, HV["nmos"], fet.w, fet.l, fet.ng, 0, 0).active.height
                   for fet in (sizes.replica_cascode, sizes.leg_diode)]
        y = mos.BUS_GAP + mos.BUS_HEIGHT  # the source buses' lower edge at 0
        x = 0.0
        x = self.place_mos("XNR", "nmos", sizes.replica_cascode, x + mos.TAP, y, "G1", "PG", "CR").drain.x1 + GAP
        x = self.place_mos("XND", "nmos", sizes.leg_diode, x + mos.TAP, y, "G1", "G1", "VS").drain.x1 + GAP
        npn_y = y + max(heights) / 2
        x += 3.35
        for index in range(sizes.replicas):
            self.place_npn(x + index * NPN_PITCH, npn_y)
        x += (sizes.replicas - 1) * NPN_PITCH + 3.35 + WELL_MARGIN

        well_x0 = x
        x += 1.0 + mos.TAP
        # the well tie in the middle, within the latch-up distance of every PMOS
        for name, fet, gate, drain in (("XPD", sizes.mirror_pmos, "PG", "PG"), ("XPL", sizes.mirror_pmos, "PG", "G2"),
                                       ("tie", None, None, None), ("XPA", sizes.regulator_source, "PG", "IB"),
                                       ("XPC", sizes.mirror_pmos, "PG", "SU"), ("XPI", sizes.injector, "SU", "J")):
            if fet is None:
                x = self.place_tie(x - mos.TAP, y) + GAP + mos.TAP
                continue
            x = self.place_mos(name, "pmos", fet, x, y, gate, drain, "VDD").drain.x1 + GAP + mos.TAP
        (_, _), (_, top_y1) = self.cell.bounding_box()
        rect(self.cell, NWELL, Box(well_x0, 0.0 - 0.2, x - mos.TAP - GAP + 1.0, top_y1 + 0.2))

        # the channel below the top row, then the resistors
        top_low = min(terminal.pad.y0 for terminal in self.terminals["top"]) - 0.2
        resistors = ((sizes.replica_resistor, "rppd", "ER", "VSS"), (sizes.top_resistor, "rppd", "G2", "G1"),
                     (sizes.bottom_resistor, "rppd", "VS", "VSS"), (sizes.injector_resistor, "rppd", "J", "G1"),
                     (sizes.pulldown, "rhigh", "SU", "VSS"))
        nets = self.net_order({net for *_, first, second in resistors for net in (first, second)})
        channel_top = min(top_low, 0.0 - mos.BUS_GAP) - CHANNEL_MARGIN
        self.track_y = {net: channel_top - TRACK - index * TRACK_PITCH for index, net in enumerate(nets)}
        resistor_top = channel_top - (len(nets) - 1) * TRACK_PITCH - TRACK - CHANNEL_MARGIN - 0.5
        x = 0.0
        for device, kind, first, second in resistors:
            x = self.place_resistor(device, kind, x, resistor_top, first, second) + RESISTOR_GAP

        self.route()
        self.draw_ring()
        self.label()
        return self.cell

    def net_order(self, bottom):
        """Nets of the bottom row alone lowest, of the top row alone highest, shared ones between, so that stubs from
        the two rows meet only on the shared tracks."""
        top = {terminal.net for terminal in self.terminals["top"]}
        order = sorted(top - bottom) + sorted(top & bottom) + sorted(bottom - top)
        return order

    # wiring
    def route(self):
        self.tracks = channel.route(self.cell, self.terminals, self.track_y, TRACK)

    check_stubs = staticmethod(channel.check_stubs)

    def draw_ring(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        inner = Box(x0 - RING_MARGIN, y0 - RING_MARGIN, x1 + RING_MARGIN, y1 + RING_MARGIN)
        sides = draw.ring(self.cell, inner, RING_WIDTH)
        self.ring = inner.grown(RING_WIDTH)

        # the VSS track led left to the ring and down to its Metal1
        track = self.tracks["VSS"]
        left = sides[2]
        stack = Box(left.x0, track.y0, left.x1, track.y1)
        self.tracks["VSS"] = rect(self.cell, METAL[4], Box(stack.x0, track.y0, track.x1, track.y1))
        for level in (1, 2, 3):
            draw.via_array(self.cell, level, stack, THIN)
        for level in (2, 3):
            rect(self.cell, METAL[level], stack)

    def label(self):
        for net in PORTS:
            draw.label(self.cell, 4, net, *self.tracks[net].centre)
        draw.label(self.cell, 1, "VSS", self.ring.x0 + RING_WIDTH / 2, self.ring.centre[1])


def write(sizes, pcells, path):
    layout = BiasLayout(sizes, pcells)
    draw.write_gds(layout.build(), path)
    return layout
