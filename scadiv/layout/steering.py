import gdstk

from scadiv.layout import channel, draw, mos
from scadiv.layout.channel import THIN, Terminal
from scadiv.layout.draw import METAL, Box, rect

DEVICE = {"nmos": "nmosHV", "pmos": "pmosHV"}
HALF_GAP = 2.4  # from the centre line to each half's gate taps
SWITCH_GAP = 3.0
LINE = 0.6  # height of the CA and CB lines
PORT = 2.0  # height of the GL3 and GL4 pieces over the lower gates
GAP = 1.0  # between neighbours in a regulator row
TIE_GAP = 0.45
WELL_GAP = 1.0  # from an NWell to the nearest NMOS
WELL_SPACE = 2.0  # between NWells on different nets
WELL_OVER = 0.62  # NWell past a thick-oxide P+ active or a tie
TIE_HEIGHT = 4.0
ROW_GAP = 0.6  # from a row's drain bus to the source bus of the row over it
TAP_RUN = mos.TAP - 0.34  # from a gate bar's end to the active
OVERHANG = {"nmos": 0.27, "pmos": 0.62}  # of the PCell past the active on the side away from the tap
TRACK = 0.4
TRACK_PITCH = 0.7
TRACK_SPACE = 0.3
CHANNEL_MARGIN = 0.5
RING_MARGIN = 1.2
RING_WIDTH = 0.6
NWELL = (31, 0)
SHARED = ("VS", "G1", "IB", "VBP", "VDD", "VSS")
WIDE = ("VS", "IB", "VDD", "VSS")  # tracks drawn the whole width, so that the core can reach them from either side
TIE = "tie"

# one regulator, from the stack outwards: name, kind, size, drain, gate and source; a well starts a group in an NWell
# on that net, and a tie joins the group's well to it. A, D, FS, FV, S and T are each regulator's own nets
REGULATOR = (
    ("XCS", "nmos", "cascode", "A", "G1", "FS"),
    ("XCV", "nmos", "cascode", "D", "G1", "FV"),
    ("XC", "nmos", "capacitor", "VSS", "A", "VSS"),
    ("well", "A"),
    ("XK", "pmos", "clamp", "VSS", "G1", "A"),
    (TIE, "A"),
    ("well", "VDD"),
    ("XLS", "pmos", "load", "A", "D", "VDD"),
    ("XLV", "pmos", "load", "D", "D", "VDD"),
    (TIE, "VDD"),
    ("XT", "pmos", "tail", "T", "VBP", "VDD"),
    ("well", "T"),
    ("XPS", "pmos", "pair", "FS", "S", "T"),
    (TIE, "T"),
    ("XPV", "pmos", "pair", "FV", "VS", "T"),
)
OWN = ("A", "D", "FS", "FV", "S", "T")

# the sinks under the row, each stub led up where a device of the row has a stub of the same net
SINKS = (("XNV", "FV", "XPV"), ("XNS", "FS", "XPS"))


class SteeringLayout:
    """The four switches at the bottom, the lower cascodes over them and the upper cascodes on top, OUT3's column left
    of the centre line and OUT4's right of it. Each source bus overlaps the drain bus below it, so M3 and M4 need no
    wire of their own, and S3 and S4 only a Metal2 strip along their switches' drains. Each column's regulator lies outside it, mirrored about the centre line: its sinks in two
    rows along the bottom and its other devices in a row over them, all led up to one channel over the columns. Of the
    shared bias, XBN and XBC end the two rows and XBP sits over OUT3's tail."""

    def __init__(self, sizes, pcells):
        self.sizes = sizes
        self.pcells = pcells
        self.cell = gdstk.Cell("steering")
        self.devices = {}
        self.terminals = {"top": [], "bottom": []}
        self.pins = {}
        self.tracks = {}

    def place(self, name, fet, x, y, tap, kind="nmos", cell=None):
        device = mos.place(cell or self.cell, self.pcells, DEVICE[kind], fet.w, fet.l, fet.ng, x, y, tap)
        if cell is None:
            self.devices[name] = device
        return device

    def width(self, fet, kind):
        return mos.place(gdstk.Cell("scratch"), self.pcells, DEVICE[kind], fet.w, fet.l, fet.ng, 0, 0).active.width

    def build(self):
        switch, lower, upper = self.sizes.switch, self.sizes.lower, self.sizes.upper
        widths = {name: self.width(fet, "nmos") for name, fet in (("switch", switch), ("lower", lower),
                                                                   ("upper", upper))}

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
        self.place_regulators()
        self.route()
        self.draw_ring()
        self.label()
        return self.cell

    def join_buses(self):
        """A switch's drain bus and the lower cascode's source bus over it, and the lower's drain and the upper's source,
        share their height; the buses are merged where they meet, and the switches' drains are joined along S3 and S4
        where the lower cascode is narrower than its two switches."""
        for below, above in (("XSA3", "XL3"), ("XSB3", "XL3"), ("XSA4", "XL4"), ("XSB4", "XL4"),
                             ("XL3", "XU3"), ("XL4", "XU4")):
            top, bottom = self.devices[below].drain, self.devices[above].source
            if abs(top.y0 - bottom.y0) > 1e-6:
                raise ValueError(f"{below}'s drain bus and {above}'s source bus lie at {top.y0} and {bottom.y0}")
        for names in (("XSA3", "XSB3", "XL3"), ("XSA4", "XSB4", "XL4")):
            buses = [self.devices[name].drain for name in names[:2]] + [self.devices[names[2]].source]
            rect(self.cell, METAL[2], Box(min(bus.x0 for bus in buses), buses[0].y0, max(bus.x1 for bus in buses),
                                          buses[0].y1))

    def line(self, level, first, second):
        """A horizontal line on level between two gate pads."""
        box = Box(min(first.x0, second.x0), first.y0, max(first.x1, second.x1), first.y1)
        return rect(self.cell, METAL[level], box)

    def wire_gates(self):
        devices = self.devices
        self.pins["SWB"] = (3, self.line(3, devices["XSB3"].gate, devices["XSA4"].gate))
        for name in ("XSA3", "XSB4"):
            draw.via_array(self.cell, 3, devices[name].gate, (0.05, 0.05))
        self.pins["SWA"] = (4, self.line(4, devices["XSA3"].gate, devices["XSB4"].gate))
        self.pins["G2"] = (3, self.line(3, devices["XU3"].gate, devices["XU4"].gate))
        self.wire_lower_gates()

    def wire_lower_gates(self):
        """Each lower gate up on its own Metal3 piece, the port that the regulator's output drives from outside."""
        for name, port in (("XL3", "GL3"), ("XL4", "GL4")):
            gate = self.devices[name].gate
            self.pins[port] = (3, rect(self.cell, METAL[3], Box(gate.x0, gate.y1, gate.x1, gate.y1 + PORT)))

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

    # regulators
    def regulator_plan(self, inner):
        """The left regulator's row from inner outwards: (entry, left edge of the active or of the tie) for each item,
        and its wells as (net, left, right, height of the tallest active)."""
        sizes = self.sizes.regulator
        plan, wells = [], []
        cursor = inner
        for entry in REGULATOR:
            if entry[0] == "well":
                if wells:
                    cursor = wells[-1][1] - WELL_SPACE
                elif plan:
                    cursor += GAP - WELL_GAP
                wells.append([entry[1], None, cursor, TIE_HEIGHT])
                continue
            if entry[0] == TIE:
                cursor += GAP - TIE_GAP
                plan.append((entry, cursor - 1.0))
                cursor -= 1.0 + TIE_GAP
            else:
                kind, fet = entry[1], getattr(sizes, entry[2])
                left = cursor - OVERHANG[kind] - self.width(fet, kind)
                plan.append((entry, left))
                cursor = left - TAP_RUN - GAP
                if wells:
                    wells[-1][3] = max(wells[-1][3], fet.w)
            if wells:
                wells[-1][1] = plan[-1][1] - WELL_OVER if entry[0] == TIE else cursor + GAP
        return plan, [tuple(well) for well in wells]

    def place_regulators(self):
        sizes = self.sizes.regulator
        (x0, y0), _ = self.cell.bounding_box()
        inner = x0 - GAP
        sink_y = y0 + mos.BUS_GAP + mos.BUS_HEIGHT
        sink = self.width(sizes.sink, "nmos")
        probe = mos.place(gdstk.Cell("scratch"), self.pcells, DEVICE["nmos"], sizes.sink.w, sizes.sink.l,
                          sizes.sink.ng, 0, 0)
        row_step = probe.drain.y1 - probe.source.y0 + ROW_GAP
        row_y = sink_y + 2 * row_step
        plan, wells = self.regulator_plan(inner)

        for side in ("3", "4"):
            flip = side == "4"

            def at(x, width):
                return -x - width if flip else x

            tap = "right" if flip else "left"
            stubs = {}
            for entry, x in plan:
                if entry[0] == TIE:
                    self.terminals["bottom"].append(self.place_tie(self.cell, at(x, 1.0), row_y,
                                                                   self.net(entry[1], side)))
                    continue
                name, kind, size, drain, gate, source = entry
                fet = getattr(sizes, size)
                device = self.place(f"XR{side}.{name}", fet, at(x, self.width(fet, kind)), row_y, tap, kind)
                terminals, stubs[name] = connect(device, [self.net(net, side) for net in (drain, gate, source)], flip)
                self.terminals["bottom"] += terminals

            for index, (name, net, above) in enumerate(SINKS):
                device = self.place(f"XR{side}.{name}", sizes.sink, at(inner - OVERHANG["nmos"] - sink, sink),
                                    sink_y + index * row_step, tap)
                self.terminals["bottom"] += [
                    Terminal(self.net(net, side), 2, device.drain, draw.snap(stubs[above]["drain"])),
                    Terminal("VSS", 2, device.source, draw.snap(stubs["XC"]["source"])),
                    Terminal("IB", 3, device.gate, draw.snap(device.gate.centre[0]))]

            self.place_bias(side, plan, row_y, at, tap, flip)
            for net, left, right, height in wells:
                if net == "VDD":
                    height = max(height, self.bias_y - row_y + sizes.bias_pmos.w)
                low = at(left, right - left)
                rect(self.cell, NWELL, Box(low, row_y - WELL_OVER, low + right - left, row_y + height + WELL_OVER))

            # the column's S up to its regulator's pair
            bus = self.devices[f"XL{side}"].source
            x = bus.x1 - 0.4 if flip else bus.x0 + 0.4
            self.terminals["bottom"].append(Terminal(f"S{side}", 2, bus, draw.snap(x)))

    @staticmethod
    def net(net, side):
        return f"{net}{side}" if net in OWN else net

    def place_tie(self, cell, x, y, net):
        """An ntap1 with its lower left corner at (x, y). Returns its terminal, on a landing at its foot."""
        name = self.pcells.request("ntap1", w="1u", l=f"{TIE_HEIGHT:g}u")
        self.pcells.make()
        cell.add(gdstk.Reference(self.pcells.cell(name), (draw.snap(x), draw.snap(y))))
        return Terminal(net, 1, Box(x + 0.08, y + 0.17, x + 0.92, y + 0.77), draw.snap(x + 0.5))

    # shared bias
    def place_bias(self, side, plan, y, at, tap, flip):
        """XBN at the outer end of OUT3's regulator row and XBC at that of OUT4's, and XBP over OUT3's tail in its
        well, between the tail's stubs and the well tie."""
        sizes = self.sizes.regulator
        outer = min(x - TAP_RUN for entry, x in plan)
        width = self.width(sizes.bias_nmos, "nmos")
        x = outer - WELL_GAP - OVERHANG["nmos"] - width
        name, nets = ("XBN", ("IB", "IB", "VSS")) if side == "3" else ("XBC", ("VBP", "IB", "VSS"))
        device = self.place(name, sizes.bias_nmos, at(x, width), y, tap)
        self.terminals["bottom"] += connect(device, nets, flip)[0]

        tail = self.devices[f"XR{side}.XT"]
        self.bias_y = tail.drain.y1 + ROW_GAP + mos.BUS_GAP + mos.BUS_HEIGHT
        if side == "3":
            tie = next(x for entry, x in plan if entry == (TIE, "VDD"))
            width = self.width(sizes.bias_pmos, "pmos")
            device = self.place("XBP", sizes.bias_pmos, tie - OVERHANG["pmos"] - width, self.bias_y, tap, "pmos")
            self.terminals["bottom"] += connect(device, ("VBP", "VBP", "VDD"), flip)[0]

    # channel
    def rows(self, edge):
        """Tracks by row, the top row first: the regulators' own nets of OUT4's side on the rows of their twins, WIDE
        nets alone on a row, and G1 alone on the lowest, so that nothing lies between it and the columns."""
        folded = {"top": [], "bottom": []}
        for terminal in self.terminals["bottom"]:
            if terminal.net == "G1":
                continue
            if terminal.net in SHARED:
                folded["bottom"].append(terminal)
                folded["bottom"].append(Terminal(terminal.net, terminal.level, terminal.pad, -terminal.x))
            elif terminal.net.endswith("3"):
                folded["bottom"].append(terminal)
        for net in WIDE:
            for x in (-edge, edge):
                folded["bottom"].append(Terminal(net, 2, None, x))
        rows = channel.pack(folded, TRACK, TRACK_SPACE)
        return rows + [["G1"]]

    def route(self):
        (x0, _), (x1, band_top) = self.cell.bounding_box()
        self.edge = max(-x0, x1)
        rows = self.rows(self.edge)
        bottom = band_top + CHANNEL_MARGIN
        channel_top = bottom + (len(rows) - 1) * TRACK_PITCH + TRACK
        self.track_y = {}
        for index, nets in enumerate(rows):
            for net in nets:
                self.track_y[net] = channel_top - TRACK - index * TRACK_PITCH
                if net.endswith("3"):
                    self.track_y[net[:-1] + "4"] = self.track_y[net]
        self.tracks = channel.route(self.cell, self.terminals, self.track_y, TRACK, least=True)
        for net in WIDE:
            track = self.tracks[net]
            self.tracks[net] = rect(self.cell, METAL[4], Box(-self.edge, track.y0, self.edge, track.y1))

    def draw_ring(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        inner = Box(x0 - RING_MARGIN, y0 - RING_MARGIN, x1 + RING_MARGIN, y1 + RING_MARGIN)
        sides = draw.ring(self.cell, inner, RING_WIDTH)
        self.ring = inner.grown(RING_WIDTH)

        # the VSS track out to both sides of the ring and down to its Metal1
        track = self.tracks["VSS"]
        for side in sides[2:]:
            stack = Box(side.x0, track.y0, side.x1, track.y1)
            rect(self.cell, METAL[4], Box(min(stack.x0, track.x0), track.y0, max(stack.x1, track.x1), track.y1))
            for level in (1, 2, 3):
                draw.via_array(self.cell, level, stack, THIN)
            for level in (2, 3):
                rect(self.cell, METAL[level], stack)

    def label(self):
        for net in ("G1", "VS", "IB", "VDD", "A3", "A4"):
            self.pins[net] = (4, self.tracks[net])
        for name, (level, box) in self.pins.items():
            draw.label(self.cell, level, name, *box.centre)
        for name, device in (("OUT3", "XU3"), ("OUT4", "XU4")):
            draw.label(self.cell, 2, name, *self.devices[device].drain.centre)
        draw.label(self.cell, 1, "VSS", self.ring.x0 + RING_WIDTH / 2, self.ring.centre[1])


def write(sizes, pcells, path):
    layout = SteeringLayout(sizes, pcells)
    draw.write_gds(layout.build(), path)
    return layout


def connect(device, nets, flip):
    """The terminals of a device with its drain, gate and source on nets, the drain stub half a micron from the bus
    centre towards the gate tap and the source stub half a micron the other way. Returns them and the stubs' x."""
    drain, gate, source = nets
    middle = device.drain.centre[0]
    towards = 0.5 if flip else -0.5
    stubs = {"drain": middle + towards, "source": middle - towards, "gate": device.gate.centre[0]}
    terminals = [Terminal(drain, 2, device.drain, draw.snap(stubs["drain"])),
                 Terminal(source, 2, device.source, draw.snap(stubs["source"])),
                 Terminal(gate, 3, device.gate, draw.snap(stubs["gate"]))]
    return terminals, stubs
