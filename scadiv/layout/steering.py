from dataclasses import replace

import gdstk

from scadiv.layout import channel, draw, mos
from scadiv.layout.channel import THIN, Terminal
from scadiv.layout.draw import METAL, Box, rect
from scadiv.layout.mos import Mos

DEVICE = {"nmos": "nmosHV", "pmos": "pmosHV"}
HALF_GAP = 2.4  # from the centre line to each half's gate taps
SWITCH_GAP = 3.0
LINE = 0.6  # height of the CA and CB lines
PORT = 2.0  # height of the GL3 and GL4 pieces over the lower gates
GAP = 1.0  # between neighbouring devices
TIE_GAP = 0.45
WELL_GAP = 1.0  # from an NWell to the nearest NMOS
WELL_SPACE = 2.0  # between NWells on different nets
WELL_OVER = 0.62  # NWell past a thick-oxide P+ active or a tie
TIE_HEIGHT = 4.0
ROW_GAP = 0.6  # between the buses of two rows that share none
TAP_RUN = mos.TAP - 0.34  # from a gate bar's end to the active
OVERHANG = {"nmos": 0.27, "pmos": 0.62}  # of the PCell past the active on the side away from the tap
TRACK = 0.4
TRACK_PITCH = 0.7
TRACK_SPACE = 0.3
CHANNEL_MARGIN = 0.5
RUNG = 0.6  # height of the p+ rung between the columns and the channel
RUNG_GAP = 0.6
RING_MARGIN = 1.2
RING_WIDTH = 0.6
NWELL = (31, 0)
SHARED = ("VS", "G1", "IB", "VBP", "VDD", "VSS")
WIDE = ("VS", "IB", "VDD", "VSS")  # tracks drawn the whole width, so that the core can reach them from either side
TIE = "tie"

# the row over the channel outside the supply block, from the centre line outwards: name, kind, size, drain, gate and
# source; a well starts a group in an NWell on that net, and a tie joins the group's well to it. A, D, FS, FV, S and T
# are each regulator's own nets
UPPER = (
    ("well", "A"),
    ("XK", "pmos", "clamp", "VSS", "G1", "A"),
    (TIE, "A"),
    ("XCS", "nmos", "cascode", "A", "G1", "FS"),
    ("well", "T"),
    ("XPS", "pmos", "pair", "FS", "S", "T"),
    (TIE, "T"),
    ("XPV", "pmos", "pair", "FV", "VS", "T"),
)
OWN = ("A", "D", "FS", "FV", "S", "T")

# the supply block on the centre line, in one NWell on VDD for both regulators: the tails in its lower row, tapped at
# their outer ends, and the loads in its upper row either side of XBP, tapped towards the centre, so that their stubs
# pass between the tails' stubs
TAIL = ("XT", "pmos", "tail", "T", "VBP", "VDD")
LOADS = (("XLS", "pmos", "load", "A", "D", "VDD"), ("XLV", "pmos", "load", "D", "D", "VDD"))
SUPPLY_TIE = 2.0  # height of the supply block's ties, which sit in its upper row

# beside each column, from the bottom up: the sinks a finger to a row and the bias NMOS of that side (XBN by OUT3,
# XBC by OUT4), each row as device and whether it is flipped. A flipped row shares its drain bus with the row below
# and its source bus with the row above, where their nets agree
SINK_ROWS = (("XNV", False), ("XNV", True), ("XNS", False), ("XNS", True), ("XNV", False), ("XNS", True),
             ("XB", False))
SINK_DRAINS = {"XNV": "FV", "XNS": "FS", "XBN": "IB", "XBC": "VBP"}
# each stack's spines: their centres from the inner end of the fingers
SPINES = {"VSS": 2.0, "FV": 6.0, "FS": 10.0, "XB": 14.0}


class SteeringLayout:
    """The four switches at the bottom, the lower cascodes over them and the upper cascodes on top, OUT3's column left
    of the centre line and OUT4's right of it. Each source bus overlaps the drain bus below it, so M3 and M4 need no
    wire of their own, and S3 and S4 only a Metal2 strip along their switches' drains. Each column's regulator is
    the mirror image of the other about the centre line. Its sinks lie beside the column, a finger to a row, topped by
    XBN or XBC, and XCV sits between them and the upper cascode. Its other devices lie in a row over a routing channel
    that runs over all of them: the supply block on the centre line, the clamp's well, XCS and the pair's well, with XC
    turned over the supply block. A p+ rung joined to the ring runs under the channel."""

    def __init__(self, sizes, pcells):
        self.sizes = sizes
        self.pcells = pcells
        self.cell = gdstk.Cell("steering")
        self.upper = gdstk.Cell("upper")
        self.devices = {}
        self.terminals = {"top": [], "bottom": []}
        self.pins = {}
        self.tracks = {}
        self.probes = {}
        self.lifted = set()

    def place(self, name, fet, x, y, tap, kind="nmos", flip=False, cell=None, turn=None):
        device = mos.place(cell or self.cell, self.pcells, DEVICE[kind], fet.w, fet.l, fet.ng, x, y, tap, flip, turn)
        self.record(name, device)
        if cell is self.upper:
            self.lifted.add(name)
        return device

    def record(self, name, device):
        """A device drawn as several PCells is kept as its first with the active of all."""
        first = self.devices.get(name)
        if first is None:
            self.devices[name] = device
            return
        active = Box(min(first.active.x0, device.active.x0), min(first.active.y0, device.active.y0),
                     max(first.active.x1, device.active.x1), max(first.active.y1, device.active.y1))
        self.devices[name] = replace(first, active=active)

    def probe(self, fet, kind, flip=False, turn=None):
        """The device placed at the origin in a scratch cell."""
        key = (fet, kind, flip, turn)
        if key not in self.probes:
            self.probes[key] = mos.place(gdstk.Cell("scratch"), self.pcells, DEVICE[kind], fet.w, fet.l, fet.ng, 0, 0,
                                         "left", flip, turn)
        return self.probes[key]

    def width(self, fet, kind):
        return self.probe(fet, kind).active.width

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
    def place_regulators(self):
        (x0, y0), _ = self.cell.bounding_box()

        # the sinks move out where the column leaves XCV too little room beside the upper cascode
        cascode = self.width(self.sizes.regulator.cascode, "nmos")
        notch = self.devices["XU3"].active.x0 - OVERHANG["nmos"] - GAP - OVERHANG["nmos"] - cascode - TAP_RUN
        left = min(x0, notch)
        for side in ("3", "4"):
            self.place_sinks(side, left - GAP, y0)
            self.place_notch(side, left)

            # the column's S up the middle of the upper cascode to its regulator's pair
            x = self.devices[f"XU{side}"].active.centre[0]
            self.terminals["bottom"].append(Terminal(f"S{side}", 2, self.devices[f"XL{side}"].source, draw.snap(x)))
            self.place_upper(side)

    @staticmethod
    def at(side, x, width):
        """The left edge of an item of width at x on OUT3's side, on the given side."""
        return -x - width if side == "4" else x

    @staticmethod
    def tap(side, inwards=False):
        return "right" if (side == "4") != inwards else "left"

    @staticmethod
    def net(net, side):
        return f"{net}{side}" if net in OWN else net

    def connect(self, row, device, nets, side):
        self.terminals[row] += connect(device, [self.net(net, side) for net in nets], side == "4")[0]

    def place_sinks(self, side, inner, bottom):
        """The sink stack with its fingers' right ends (on OUT3's side) OVERHANG inside inner and its lowest bus on
        bottom, joined by Metal3 spines: the gates at their taps, and VSS, FV, FS and the bias NMOS's drain over the
        fingers."""
        sizes = self.sizes.regulator
        finger = replace(sizes.sink, ng=1)
        width = self.width(finger, "nmos")
        x = inner - OVERHANG["nmos"] - width
        bias = "XBN" if side == "3" else "XBC"

        buses, gates, below = {}, [], None
        for name, flip in SINK_ROWS:
            name = bias if name == "XB" else name
            drain = self.net(SINK_DRAINS[name], side)
            probe = self.probe(finger, "nmos", flip)
            low, high = (probe.drain, probe.source) if flip else (probe.source, probe.drain)
            nets = (drain, "VSS") if flip else ("VSS", drain)
            if below is None:
                y = bottom - low.y0
            elif below[0] == nets[0]:
                y = below[1].y0 - low.y0
            else:
                y = below[1].y1 + ROW_GAP - low.y0
            fet = sizes.bias_nmos if name == bias else finger
            device = self.place(name if name == bias else f"XR{side}.{name}", fet, self.at(side, x, width), y,
                                self.tap(side), flip=flip)
            low, high = (device.drain, device.source) if flip else (device.source, device.drain)
            for net, bus in zip(nets, (low, high)):
                if not any(abs(bus.y0 - other.y0) < 1e-6 for other in buses.get(net, [])):
                    buses.setdefault(net, []).append(bus)
            gates.append(device.gate)
            below = (nets[1], high)

        pad = gates[0]
        spine = rect(self.cell, METAL[3], Box(pad.x0, min(gate.y0 for gate in gates), pad.x1,
                                              max(gate.y1 for gate in gates)))
        self.terminals["bottom"].append(Terminal("IB", 3, spine, draw.snap(pad.centre[0])))
        for net, offset in SPINES.items():
            net = self.net(SINK_DRAINS[bias], side) if net == "XB" else self.net(net, side)
            centre = self.at(side, x + width - offset, 0)
            self.spine(net, sorted(buses[net], key=lambda bus: bus.y0), draw.snap(centre))

    def spine(self, net, buses, x):
        """Metal3 at x from the lowest of buses to the highest, with a via on each, and the terminal of the net on
        the highest."""
        top = buses[-1]
        box = Box(x - channel.STUB / 2, buses[0].y0, x + channel.STUB / 2, top.y1)
        rect(self.cell, METAL[3], box)
        for bus in buses[:-1]:
            draw.via_array(self.cell, 2, Box(box.x0, bus.y0, box.x1, bus.y1), THIN)
        self.terminals["bottom"].append(Terminal(net, 2, top, x))

    def place_notch(self, side, left):
        """XCV beside the upper cascode, over the lower cascode's drain bus, with its tap end at left on OUT3's side."""
        sizes = self.sizes.regulator
        width = self.width(sizes.cascode, "nmos")
        y = self.devices[f"XL{side}"].drain.y1 + ROW_GAP + mos.BUS_GAP + mos.BUS_HEIGHT
        device = self.place(f"XR{side}.XCV", sizes.cascode, self.at(side, left + TAP_RUN, width), y, self.tap(side))
        self.connect("bottom", device, ("D", "G1", "FV"), side)

    def place_upper(self, side):
        """The PMOS row in self.upper with its buses from y = 0 up; move_upper later lifts it over the channel."""
        sizes = self.sizes.regulator
        row_y = mos.BUS_GAP + mos.BUS_HEIGHT
        edge, top = self.place_supply(side, row_y)
        if side == "3":
            self.inner = self.clear(-edge - WELL_SPACE)
        plan, wells = self.upper_plan(self.inner)
        for entry, x in plan:
            if entry[0] == TIE:
                self.terminals["top"].append(self.place_tie(self.upper, self.at(side, x, 1.0), row_y,
                                                            self.net(entry[1], side)))
                continue
            name, kind, size, drain, gate, source = entry
            fet = getattr(sizes, size)
            device = self.place(f"XR{side}.{name}", fet, self.at(side, x, self.width(fet, kind)), row_y,
                                self.tap(side), kind, cell=self.upper)
            self.connect("top", device, (drain, gate, source), side)
        for net, left, right, height in wells:
            low = self.at(side, left, right - left)
            rect(self.upper, NWELL, Box(low, row_y - WELL_OVER, low + right - left, row_y + height + WELL_OVER))

        # XC over the supply block and the clamp's well, its drain bus and gate stub dropping between the clamp's
        # tie and XCS
        tie = next(x for entry, x in plan if entry == (TIE, "A"))
        cascode = next(x for entry, x in plan if entry[0] == "XCS")
        self.place_capacitor(side, (tie + cascode + self.width(sizes.cascode, "nmos") + OVERHANG["nmos"]) / 2, top)

    def clear(self, inner):
        """The inner edge of the upper row, moved out until no G1 gate in it comes within the Metal3 space of a stub
        from below, because a G1 stub from the row crosses the whole channel to the lowest track."""
        below = [terminal.x for terminal in self.terminals["bottom"] if terminal.net != "G1"]
        reach = channel.STUB + channel.METAL3_SPACE
        while True:
            plan, _ = self.upper_plan(inner)
            gates = []
            for entry, x in plan:
                if entry[0] != TIE and entry[4] == "G1":
                    probe = self.probe(getattr(self.sizes.regulator, entry[2]), entry[1])
                    gates.append(draw.snap(x + probe.gate.centre[0] - probe.active.x0))
            if all(abs(gate - x) >= reach - 1e-6 for gate in gates for x in below):
                return inner
            inner -= GAP / 2

    def place_supply(self, side, row_y):
        """Side's half of the supply block, and on OUT3's side XBP and the block's well. Returns the well's half
        width and the top of the block."""
        sizes = self.sizes.regulator
        tail = self.width(sizes.tail, "pmos")
        device = self.place(f"XR{side}.XT", sizes.tail, self.at(side, -GAP / 2 - OVERHANG["pmos"] - tail, tail),
                            row_y, self.tap(side), "pmos", cell=self.upper)
        self.connect("top", device, TAIL[3:], side)
        edge = GAP / 2 + OVERHANG["pmos"] + tail + TAP_RUN

        # the upper row, from XBP outwards
        load_y = device.drain.y1 + ROW_GAP + mos.BUS_GAP + mos.BUS_HEIGHT
        bias = self.width(sizes.bias_pmos, "pmos")
        if side == "3":
            device = self.place("XBP", sizes.bias_pmos, -bias / 2, load_y, "left", "pmos", cell=self.upper)
            self.connect("top", device, ("VBP", "VBP", "VDD"), side)
            top = device.drain.y1
        cursor = -bias / 2 - TAP_RUN - GAP
        for name, kind, size, *nets in LOADS:
            fet = getattr(sizes, size)
            width = self.width(fet, kind)
            right = cursor - TAP_RUN
            device = self.place(f"XR{side}.{name}", fet, self.at(side, right - width, width), load_y,
                                self.tap(side, inwards=True), kind, cell=self.upper)
            self.connect("top", device, nets, side)
            cursor = right - width - OVERHANG["pmos"] - GAP
        left = cursor + GAP - TIE_GAP - 1.0
        self.terminals["top"].append(self.place_tie(self.upper, self.at(side, left, 1.0), load_y, "VDD",
                                                    SUPPLY_TIE))
        edge = max(edge, -left + WELL_OVER)

        if side == "3":
            low = row_y - WELL_OVER
            high = max(load_y + SUPPLY_TIE, load_y + max(sizes.bias_pmos.w, sizes.load.w)) + WELL_OVER
            rect(self.upper, NWELL, Box(-edge, low, edge, high))
            self.supply = (edge, max(high, top))
        return self.supply

    def place_capacitor(self, side, middle, floor):
        """XC turned, with its fingers along the row, its drain bus centred on middle (on OUT3's side) and its tap end
        WELL_GAP over floor. Its source bus, on the inner end, is joined to the drain bus over the fingers."""
        fet = self.sizes.regulator.capacitor
        probe = self.probe(fet, "nmos", turn="left")
        x = middle - probe.drain.centre[0]
        width = probe.active.width
        # the gate pad ends 0.05 um short of the bar
        y = floor + WELL_GAP + probe.active.y0 - probe.gate.y0 + 0.05
        device = self.place(f"XR{side}.XC", fet, self.at(side, x, width), y, "left", cell=self.upper,
                            turn="right" if side == "4" else "left")
        strap = Box(min(device.source.x0, device.drain.x0), device.active.y1 + ROW_GAP,
                    max(device.source.x1, device.drain.x1), device.active.y1 + ROW_GAP + mos.BUS_HEIGHT)
        for bus in (device.source, device.drain):
            rect(self.upper, METAL[2], Box(bus.x0, bus.y1 - 0.1, bus.x1, strap.y1))
        rect(self.upper, METAL[2], strap)
        self.terminals["top"].append(Terminal("VSS", 2, device.drain, draw.snap(device.drain.centre[0])))
        pad = device.gate
        self.terminals["top"].append(Terminal(self.net("A", side), 3, pad, draw.snap(pad.centre[0])))

    def upper_plan(self, inner):
        """The upper row on OUT3's side from inner outwards: (entry, left edge of the active or of the tie) for each
        item, and its wells as (net, left, right, height of the tallest active). An NMOS ends the well before it."""
        sizes = self.sizes.regulator
        plan, wells = [], []
        cursor, well = inner, None
        for entry in UPPER:
            if entry[0] == "well":
                if well is not None:
                    cursor = well[1] - WELL_SPACE
                elif plan:
                    cursor += GAP - WELL_GAP
                well = [entry[1], None, cursor, TIE_HEIGHT]
                wells.append(well)
                continue
            if entry[0] == TIE:
                cursor += GAP - TIE_GAP
                plan.append((entry, cursor - 1.0))
                cursor -= 1.0 + TIE_GAP
                well[1] = plan[-1][1] - WELL_OVER
                continue
            kind, fet = entry[1], getattr(sizes, entry[2])
            if kind == "nmos" and well is not None:
                cursor = well[1] - WELL_GAP
                well = None
            left = cursor - OVERHANG[kind] - self.width(fet, kind)
            plan.append((entry, left))
            cursor = left - TAP_RUN - GAP
            if well is not None:
                well[1] = cursor + GAP
                well[3] = max(well[3], fet.w)
        return plan, [tuple(well) for well in wells]

    def place_tie(self, cell, x, y, net, height=TIE_HEIGHT):
        """An ntap1 with its lower left corner at (x, y). Returns its terminal, on a landing at its foot."""
        name = self.pcells.request("ntap1", w="1u", l=f"{height:g}u")
        self.pcells.make()
        cell.add(gdstk.Reference(self.pcells.cell(name), (draw.snap(x), draw.snap(y))))
        return Terminal(net, 1, Box(x + 0.08, y + 0.17, x + 0.92, y + 0.77), draw.snap(x + 0.5))

    def move_upper(self, y):
        """The upper row with its lowest edge on y, moved into the cell with its devices and terminals."""
        (_, low), _ = self.upper.bounding_box()
        dy = draw.snap(y - low)
        for polygon in self.upper.polygons:
            self.cell.add(polygon.copy().translate(0, dy))
        for reference in self.upper.references:
            self.cell.add(gdstk.Reference(reference.cell, (reference.origin[0], reference.origin[1] + dy),
                                          reference.rotation, x_reflection=reference.x_reflection))
        for name in self.lifted:
            device = self.devices[name]
            self.devices[name] = Mos(*(box.moved(0, dy) for box in (device.source, device.drain, device.gate,
                                                                     device.active)))
        self.terminals["top"] = [replace(terminal, pad=terminal.pad.moved(0, dy)) for terminal in self.terminals["top"]]

    # channel
    def rows(self, edge):
        """Tracks by row, the top row first: the regulators' own nets of OUT4's side on the rows of their twins, WIDE
        nets alone on a row, and G1 alone on the lowest, so that nothing lies between it and the columns."""
        folded = {"top": [], "bottom": []}
        for row, terminals in self.terminals.items():
            for terminal in terminals:
                if terminal.net == "G1":
                    continue
                if terminal.net in SHARED:
                    folded[row].append(terminal)
                    folded[row].append(Terminal(terminal.net, terminal.level, terminal.pad, -terminal.x))
                elif terminal.net.endswith("3"):
                    folded[row].append(terminal)
        for net in WIDE:
            for x in (-edge, edge):
                folded["bottom"].append(Terminal(net, 2, None, x))
        rows = channel.pack(folded, TRACK, TRACK_SPACE)
        return rows + [["G1"]]

    def route(self):
        (x0, _), (x1, band_top) = self.cell.bounding_box()
        (left, _), (right, _) = self.upper.bounding_box()
        self.edge = max(-x0, x1, -left, right)
        rows = self.rows(self.edge)
        self.rung_y = band_top + RUNG_GAP
        bottom = self.rung_y + RUNG + CHANNEL_MARGIN
        channel_top = bottom + (len(rows) - 1) * TRACK_PITCH + TRACK
        self.move_upper(channel_top + CHANNEL_MARGIN)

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

        # the ring's sides lie over 20 um from the upper cascodes, so a rung across the cell ties the substrate there
        rung = Box(inner.x0, self.rung_y, inner.x1, self.rung_y + RUNG)
        for layer in (draw.ACTIV, METAL[1]):
            rect(self.cell, layer, rung)
        rect(self.cell, draw.PSD, rung.grown(draw.PSD_OVER_ACTIV))
        draw.contacts(self.cell, rung)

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
