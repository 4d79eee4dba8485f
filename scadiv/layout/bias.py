import gdstk

from scadiv.layout import channel, draw, mos
from scadiv.layout.channel import STUB, THIN, Terminal
from scadiv.layout.draw import METAL, Box, rect

# the bias in a narrow column about one routing channel: over it the NMOS, the replicas and the replica degeneration,
# and above them the PMOS mirror in its well, whose Metal3 stubs drop past the row below; under the channel the other
# resistors, turned so that their terminals face up. Each net is one Metal4 track in the channel, and nets that do not
# overlap share a row
GAP = 1.5  # between neighbours in a row
RESISTOR_GAP = 0.44  # just over the SalBlock space of 0.42
TRACK = 0.5
TRACK_PITCH = 0.8  # keeps the wide-line space of Metal4 between 0.5 um tracks
TRACK_SPACE = 0.3  # between the ends of two tracks in one row
CHANNEL_MARGIN = 0.8  # from either row's nearest metal to the outermost track
RING_MARGIN = 0.6
RING_WIDTH = 0.6
WELL_MARGIN = 2.0  # from the NWell of the PMOS to the nearest NMOS, HBT or resistor
NPN_PITCH = 5.80  # the mirror's unit pitch: neighbouring rings overlap
NWELL = (31, 0)
HV = {"nmos": "nmosHV", "pmos": "pmosHV"}
PORTS = ("IIN", "G1", "G2", "VS", "IB", "VDD")  # also the core's Metal5 risers from their tracks, left to right
RISER = 0.8
RISER_PITCH = 1.2  # from the rows' left edge, where the first riser lies half a pitch in
METAL3_SPACE = channel.METAL3_SPACE
SHIFT = 0.05  # the step by which a PMOS moves right until its stubs clear the row below


class BiasLayout:
    """Lower row, left to right: the replica cascode and the leg diode, the replicas and the replica degeneration.
    Upper row: the PMOS mirror, the regulators' source and the start-up injector in one NWell with its tap. Under the
    channel: the level resistors and the start-up resistors."""

    def __init__(self, sizes, pcells):
        self.sizes = sizes
        self.pcells = pcells
        self.cell = gdstk.Cell("bias")
        self.terminals = {"top": [], "bottom": []}
        self.tracks = {}
        self.risers = {}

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

    def resistor(self, device, kind):
        """The PCell and its two Metal1 pins, left to right."""
        name = self.pcells.request(kind, w=f"{device.w:g}u", l=f"{device.l:g}u", b=device.b)
        self.pcells.make()
        cell = self.pcells.cell(name)
        pins = sorted((Box(*polygon.bounding_box()[0], *polygon.bounding_box()[1]) for polygon in cell.polygons
                       if (polygon.layer, polygon.datatype) == (8, 2)), key=lambda box: box.x0)
        if len(pins) != 2:
            raise ValueError(f"{name} has {len(pins)} metal1 pins")
        return cell, pins

    def bottom_stubs(self, resistors):
        """The nets and centres of the resistors' stubs under the channel, as place_resistor will lead them."""
        stubs, x = [], 0.0
        for device, kind, first, second in resistors:
            cell, pins = self.resistor(device, kind)
            (x0, _), (x1, _) = cell.bounding_box()
            origin = draw.snap(x + x1)
            stubs += [(net, draw.snap(origin - (pin.x0 + pin.x1) / 2)) for net, pin in zip((first, second), pins)]
            x += x1 - x0 + RESISTOR_GAP
        return stubs

    def place_resistor(self, device, kind, x, edge, first, second, row="bottom"):
        """The resistor with its left edge at x and its terminal edge at edge: under the channel turned half round
        with that edge on top, over it as drawn with that edge below. Returns its right edge."""
        cell, pins = self.resistor(device, kind)
        (x0, y0), (x1, y1) = cell.bounding_box()
        if row == "bottom":
            origin = (draw.snap(x + x1), draw.snap(edge + y0))
            self.cell.add(gdstk.Reference(cell, origin, rotation=3.141592653589793))
            placed = [Box(origin[0] - pin.x1, origin[1] - pin.y1, origin[0] - pin.x0, origin[1] - pin.y0)
                      for pin in pins]
        else:
            origin = (draw.snap(x - x0), draw.snap(edge - y0))
            self.cell.add(gdstk.Reference(cell, origin))
            placed = [pin.moved(*origin) for pin in pins]
        for net, pin in zip((first, second), placed):
            if row == "top":
                # the pin alone is under the least Metal2 area, so its landing grows over the resistor's head
                rect(self.cell, METAL[2], Box(pin.x0, pin.y0, pin.x1, pin.y0 + 0.5))
            self.add(row, net, 1, pin, pin.centre[0])
        return x + x1 - x0

    # placement
    def resistors(self):
        """The resistors under the channel, left to right, with the nets of their pins."""
        sizes = self.sizes
        return ((sizes.top_resistor, "rppd", "G2", "G1"), (sizes.bottom_resistor, "rppd", "VS", "VSS"),
                (sizes.injector_resistor, "rppd", "J", "G1"), (sizes.pulldown, "rhigh", "SU", "VSS"))

    def build(self):
        resistors = self.resistors()
        below = self.bottom_stubs(resistors)
        y = mos.BUS_GAP + mos.BUS_HEIGHT  # the source buses' lower edge at 0
        lower_top = self.place_lower(y)
        self.place_upper(lower_top + WELL_MARGIN, below)

        # the channel below the lower row, packed before the resistors are placed, then the resistors
        top_low = min(terminal.pad.y0 for terminal in self.terminals["top"]) - 0.2
        planned = {"top": self.terminals["top"], "bottom": [Terminal(net, 1, None, x) for net, x in below]}
        self.rows = channel.pack(planned, TRACK, TRACK_SPACE)
        channel_top = min(top_low, 0.0 - mos.BUS_GAP) - CHANNEL_MARGIN
        self.track_y = {net: channel_top - TRACK - index * TRACK_PITCH
                        for index, row in enumerate(self.rows) for net in row}
        resistor_top = channel_top - (len(self.rows) - 1) * TRACK_PITCH - TRACK - CHANNEL_MARGIN - 0.5
        x = 0.0
        for device, kind, first, second in resistors:
            x = self.place_resistor(device, kind, x, resistor_top, first, second) + RESISTOR_GAP

        self.route()
        self.draw_ring()
        self.lead_risers()
        self.label()
        return self.cell

    def place_lower(self, y):
        """The NMOS, the replicas and the replica degeneration, their terminals down to the channel. Returns the top
        of the row's NMOS and HBTs."""
        sizes = self.sizes
        x = 0.0
        devices = []
        for name, fet, gate, drain, source in (("XNR", sizes.replica_cascode, "G1", "PG", "CR"),
                                               ("XND", sizes.leg_diode, "G1", "G1", "VS")):
            devices.append(self.place_mos(name, "nmos", fet, x + mos.TAP, y, gate, drain, source))
            x = devices[-1].drain.x1 + GAP
        npn_y = y + max(device.active.height for device in devices) / 2
        x += 3.35
        for index in range(sizes.replicas):
            self.place_npn(x + index * NPN_PITCH, npn_y)
        x += (sizes.replicas - 1) * NPN_PITCH + 3.35 + RESISTOR_GAP
        self.place_resistor(sizes.replica_resistor, "rppd", x, 0.0, "ER", "VSS", row="top")
        return max([device.drain.y1 for device in devices] + [npn_y + 3.78])

    def place_upper(self, well_y, below):
        """The PMOS row with its NWell's lower edge at well_y. Its stubs cross the lower row and the channel, so they
        must keep the Metal3 space from every stub and gate pad of the lower row and from the stubs of other nets
        under the channel (below, as nets and centres)."""
        sizes = self.sizes
        blocked = []
        for terminal in self.terminals["top"]:
            low, high = terminal.x - STUB / 2, terminal.x + STUB / 2
            if terminal.level == 3:
                low, high = min(low, terminal.pad.x0), max(high, terminal.pad.x1)
            blocked.append((None, low, high))
        blocked += [(net, x - STUB / 2, x + STUB / 2) for net, x in below]

        y = well_y + 0.2 + mos.BUS_GAP + mos.BUS_HEIGHT
        x = 1.0 + mos.TAP
        tops = []
        # the well tie in the middle, within the latch-up distance of every PMOS
        for name, fet, gate, drain in (("XPD", sizes.mirror_pmos, "PG", "PG"), ("XPL", sizes.mirror_pmos, "PG", "G2"),
                                       ("tie", None, None, None), ("XPA", sizes.regulator_source, "PG", "IB"),
                                       ("XPC", sizes.mirror_pmos, "PG", "SU"), ("XPI", sizes.injector, "SU", "J")):
            if fet is None:
                x = self.slide(x - mos.TAP + 0.5, x - mos.TAP + 20.0, blocked, "VDD") - 0.5
                x = self.place_tie(x, y) + GAP + mos.TAP
                continue
            probe = mos.place(gdstk.Cell("probe"), self.pcells, HV["pmos"], fet.w, fet.l, fet.ng, 0.0, y, "left")
            x, drain_x, source_x = self.clear_mos(probe, x, blocked, (gate, drain, "VDD"))
            device = mos.place(self.cell, self.pcells, HV["pmos"], fet.w, fet.l, fet.ng, x, y, "left")
            self.add("top", drain, 2, device.drain, drain_x)
            self.add("top", "VDD", 2, device.source, source_x)
            self.add("top", gate, 3, device.gate, device.gate.centre[0])
            tops.append(device.drain.y1)
            x = device.drain.x1 + GAP + mos.TAP
        self.well = rect(self.cell, NWELL, Box(0.0, well_y, x - mos.TAP - GAP + 1.0, max(tops) + 0.2))

    @staticmethod
    def clear(centre, blocked, net):
        return all(high + METAL3_SPACE <= centre - STUB / 2 + 1e-6 or centre + STUB / 2 + METAL3_SPACE <= low + 1e-6
                   for other, low, high in blocked if other != net)

    def slide(self, x, last, blocked, net):
        """The first stub centre of net from x on to last that keeps the Metal3 space from every blocked span."""
        for step in range(max(int(round((last - x) / SHIFT)), 0) + 1):
            centre = draw.snap(x + step * SHIFT)
            if self.clear(centre, blocked, net):
                return centre
        raise ValueError(f"no stub from {x:g} to {last:g} clears the lower row")

    def clear_mos(self, probe, x, blocked, nets):
        """The least move right from x of a device drawn as probe at 0 whose gate stub and some drain and source
        stubs on its buses, apart from each other, all clear the blocked spans; with the stubs' centres."""
        reach = STUB + METAL3_SPACE
        gate, drain_net, source_net = nets
        for step in range(400):
            moved = draw.snap(x + step * SHIFT)
            if not self.clear(draw.snap(moved + probe.gate.centre[0]), blocked, gate):
                continue
            spots = [draw.snap(moved + probe.drain.x0 + STUB / 2 + index * SHIFT)
                     for index in range(int((probe.drain.width - STUB) / SHIFT) + 1)]
            middle = moved + probe.drain.centre[0]
            pairs = [(abs(drain - middle + 0.5) + abs(source - middle - 0.5), drain, source)
                     for drain in spots if self.clear(drain, blocked, drain_net)
                     for source in spots if self.clear(source, blocked, source_net)
                     and abs(drain - source) >= reach - 1e-6]
            if pairs:
                _, drain, source = min(pairs)
                return moved, drain, source
        raise ValueError(f"no place in the PMOS row from x = {x:g} clears the stubs below")

    # wiring
    def route(self):
        self.tracks = channel.route(self.cell, self.terminals, self.track_y, TRACK)

    check_stubs = staticmethod(channel.check_stubs)

    def draw_ring(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.left = x0
        inner = Box(x0 - RING_MARGIN, y0 - RING_MARGIN, x1 + RING_MARGIN, y1 + RING_MARGIN)
        sides = draw.ring(self.cell, inner, RING_WIDTH)
        self.ring = inner.grown(RING_WIDTH)

        # the VSS track led right to the ring and down to its Metal1; on the left side the stack's Metal2 would come
        # too close to the mirror's, which reaches the guard that the ring abuts
        track = self.tracks["VSS"]
        if self.row_room("VSS")[1] < x1 + RING_MARGIN + RING_WIDTH:
            raise ValueError("a track lies right of VSS in its row")
        right = sides[3]
        stack = Box(right.x0, track.y0, right.x1, track.y1)
        self.tracks["VSS"] = rect(self.cell, METAL[4], Box(track.x0, track.y0, stack.x1, track.y1))
        for level in (1, 2, 3):
            draw.via_array(self.cell, level, stack, THIN)
        for level in (2, 3):
            rect(self.cell, METAL[level], stack)

    def row_room(self, net):
        """How far the track of net may be drawn on either way before it comes within TRACK_SPACE of the next
        track in its row, or leaves the rows' width."""
        row = next(row for row in self.rows if net in row)
        track = self.tracks[net]
        left, right = self.left, float("inf")
        for other in row:
            if other != net:
                mate = self.tracks[other]
                if mate.x1 <= track.x0:
                    left = max(left, mate.x1 + TRACK_SPACE)
                else:
                    right = min(right, mate.x0 - TRACK_SPACE)
        return left, right

    def lead_risers(self):
        """A place for each riser of the core as far left as its row allows, a riser pitch from the others, its
        track drawn on to reach it where it falls short."""
        for net in PORTS:
            left, right = self.row_room(net)
            x = draw.snap(self.left + RISER_PITCH / 2)
            while x - RISER / 2 < left - 1e-6 or any(abs(x - other) < RISER_PITCH - 1e-6
                                                     for other in self.risers.values()):
                x = draw.snap(x + SHIFT)
            if x + RISER / 2 > right + 1e-6:
                raise ValueError(f"no room for the {net} riser on its track")
            track = self.tracks[net]
            if x - RISER / 2 < track.x0 or x + RISER / 2 > track.x1:
                track = Box(min(track.x0, x - RISER / 2), track.y0, max(track.x1, x + RISER / 2), track.y1)
                self.tracks[net] = rect(self.cell, METAL[4], track)
            self.risers[net] = x

    def label(self):
        for net in PORTS:
            draw.label(self.cell, 4, net, *self.tracks[net].centre)
        draw.label(self.cell, 1, "VSS", self.ring.x0 + RING_WIDTH / 2, self.ring.centre[1])


def write(sizes, pcells, path):
    layout = BiasLayout(sizes, pcells)
    draw.write_gds(layout.build(), path)
    return layout
