import gdstk

from scadiv.layout import channel, draw, mos
from scadiv.layout.channel import Terminal
from scadiv.layout.draw import METAL, Box, rect

# the PMOS on top and the NMOS below, facing one routing channel; the sg13_lv devices on the left and the sg13_hv ones
# on the right. Every terminal is led on Metal3 to a Metal4 track of its net, except the NMOS sources on VSS, which
# go straight down on Metal2 to the ring
GAP = 0.25  # from a device's rightmost metal to the next gate bar
TIE_GAP = 0.45
LEAD = mos.TAP - 0.34  # from the gate bar's end to the active, 0.34 um being where the kit's first finger starts
DRAIN_STUB = 0.12  # stub centres from the active's left edge, clear of the gate pad and of each other
SOURCE_STUB = 0.68
WELL_SPACE = 2.0  # between the VDDL and the VDD well, and between the thin and thick oxide groups
WELL_OVER = 0.2
TRACK = 0.3
TRACK_PITCH = 0.55
TRACK_SPACE = 0.3  # between the ends of two tracks in one row
CHANNEL_MARGIN = 0.3
RING_MARGIN = 0.6
RING_WIDTH = 0.6
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
PORTS = ("CLK", "EN", "SWA", "SWB", "VDDL", "VDD")
MOVE = 0.05
MOVES = 40
TIE = None

# name, size, drain, gate and source, left to right; a PMOS sits over the NMOS of its gate where the widths allow
THIN_PMOS = (
    ("XRIP", "logic_pmos", "RST", "EN", "VDDL"),
    ("XCBP", "logic_pmos", "CLKB", "CLK", "VDDL"),
    ("XCIP", "logic_pmos", "CLKI", "CLKB", "VDDL"),
    ("XMIP", "logic_pmos", "M1", "CLKI", "QB"),
    ("XMKP", "logic_pmos", "M1", "CLKB", "MF"),
    TIE,
    ("XMAP", "logic_pmos", "MS", "M1", "VDDL"),
    ("XMBP", "logic_pmos", "M2", "RST", "MS"),
    ("XMFP", "logic_pmos", "MF", "M2", "VDDL"),
    ("XSIP", "logic_pmos", "S1", "CLKB", "M2"),
    ("XSKP", "logic_pmos", "S1", "CLKI", "QB"),
    ("XSAP", "logic_pmos", "Q", "S1", "VDDL"),
    ("XSBP", "logic_pmos", "Q", "EN", "VDDL"),
    ("XSFP", "logic_pmos", "QB", "Q", "VDDL"),
    ("XP1AP", "phase_pmos", "P1S", "QB", "VDDL"),
    TIE,
    ("XP1BP", "phase_pmos", "PH1", "PH2", "P1S"),
    ("XI1P", "logic_pmos", "PH1B", "PH1", "VDDL"),
    ("XP2AP", "phase_pmos", "P2S", "Q", "VDDL"),
    ("XP2BP", "phase_pmos", "PH2", "PH1", "P2S"),
    ("XI2P", "logic_pmos", "PH2B", "PH2", "VDDL"),
)
THICK_PMOS = (
    ("XL1AP", "shifter_load", "H1B", "H1", "VDD"),
    ("XL1BP", "shifter_load", "H1", "H1B", "VDD"),
    ("XL2AP", "shifter_load", "H2B", "H2", "VDD"),
    ("XL2BP", "shifter_load", "H2", "H2B", "VDD"),
    ("XKAP", "latch_pmos", "KB", "H1B", "VDD"),
    TIE,
    ("XKBP", "latch_pmos", "LB", "LA", "KB"),
    ("XKCP", "latch_pmos", "KA", "H2B", "VDD"),
    TIE,
    ("XKDP", "latch_pmos", "LA", "LB", "KA"),
    ("XDAP", "driver_pmos", "SWA", "LA", "VDD"),
    ("XDBP", "driver_pmos", "SWB", "LB", "VDD"),
)
THIN_NMOS = (
    ("XRIN", "logic_nmos", "RST", "EN", "VSS"),
    ("XCBN", "logic_nmos", "CLKB", "CLK", "VSS"),
    ("XCIN", "logic_nmos", "CLKI", "CLKB", "VSS"),
    ("XMIN", "logic_nmos", "M1", "CLKB", "QB"),
    ("XMKN", "logic_nmos", "M1", "CLKI", "MF"),
    ("XMAN", "logic_nmos", "M2", "M1", "VSS"),
    ("XMBN", "logic_nmos", "M2", "RST", "VSS"),
    ("XMFN", "logic_nmos", "MF", "M2", "VSS"),
    ("XSIN", "logic_nmos", "S1", "CLKI", "M2"),
    ("XSKN", "logic_nmos", "S1", "CLKB", "QB"),
    ("XSAN", "logic_nmos", "Q", "S1", "SN"),
    ("XSBN", "logic_nmos", "SN", "EN", "VSS"),
    ("XSFN", "logic_nmos", "QB", "Q", "VSS"),
    ("XP1AN", "logic_nmos", "PH1", "QB", "VSS"),
    ("XP1BN", "logic_nmos", "PH1", "PH2", "VSS"),
    ("XI1N", "logic_nmos", "PH1B", "PH1", "VSS"),
    ("XP2AN", "logic_nmos", "PH2", "Q", "VSS"),
    ("XP2BN", "logic_nmos", "PH2", "PH1", "VSS"),
    ("XI2N", "logic_nmos", "PH2B", "PH2", "VSS"),
)
THICK_NMOS = (
    ("XL1AN", "shifter_pulldown", "H1B", "PH1", "VSS"),
    ("XL1BN", "shifter_pulldown", "H1", "PH1B", "VSS"),
    ("XL2AN", "shifter_pulldown", "H2B", "PH2", "VSS"),
    ("XL2BN", "shifter_pulldown", "H2", "PH2B", "VSS"),
    ("XKAN", "latch_nmos", "LB", "H1B", "VSS"),
    ("XKBN", "latch_nmos", "LB", "LA", "VSS"),
    ("XKCN", "latch_nmos", "LA", "H2B", "VSS"),
    ("XKDN", "latch_nmos", "LA", "LB", "VSS"),
    ("XDAN", "driver_nmos", "SWA", "LA", "VSS"),
    ("XDBN", "driver_nmos", "SWB", "LB", "VSS"),
)

# each group: its devices, PCell, well net (None for the substrate) and whether it is thick oxide
ROWS = {
    "top": ((THIN_PMOS, "pmos", "VDDL", False), (THICK_PMOS, "pmosHV", "VDD", True)),
    "bottom": ((THIN_NMOS, "nmos", None, False), (THICK_NMOS, "nmosHV", None, True)),
}


class ClockLayout:
    def __init__(self, sizes, pcells):
        self.sizes = sizes
        self.pcells = pcells
        self.cell = gdstk.Cell("clock")
        self.terminals = {"top": [], "bottom": []}
        self.grounds = []  # source buses of the NMOS on VSS
        self.devices = {}
        self.moves = {}  # by device: how far it is moved right, and whether its stubs are swapped
        self.tracks = {}

    # placement
    def place_row(self, cell, row, y, avoid=None):
        """Both groups of a row with their actives' lower edges at y, the wells and thick oxide drawn over them.
        Given avoid, the top row's terminals, each device is moved right or has its drain and source stubs swapped
        where the channel would otherwise have no order of tracks, and the choice is kept for later calls. Returns
        the row's terminals."""
        terminals = []
        x = 0.0
        for index, (entries, kind, well, thick) in enumerate(ROWS[row]):
            if index:
                x += WELL_SPACE
            polygons, references = len(cell.polygons), len(cell.references)
            for entry in entries:
                if entry is TIE:
                    tie = x + TIE_GAP
                    terminals.append(self.place_tie(cell, tie, y, well))
                    x = tie + 1.0 + TIE_GAP
                    continue
                name, size, drain, gate, source = entry
                if avoid is not None:
                    self.moves[name] = self.choose(entry, kind, x, y, avoid, terminals)
                shift, swapped = self.moves.get(name, (0.0, False))
                fet = getattr(self.sizes, size)
                active = x + LEAD + shift
                device = mos.place(cell, self.pcells, kind, fet.w, fet.l, fet.ng, active, y, "left")
                terminals += connect(device, entry, active, swapped)
                if cell is self.cell:
                    self.devices[name] = device
                    if source == "VSS":
                        self.grounds.append(device.source)
                x = max(device.source.x1, device.drain.x1, active + SOURCE_STUB + channel.STUB / 2) + GAP

            (x0, y0), (x1, y1) = extent(cell.polygons[polygons:] + cell.references[references:])
            group = Box(x0, y0, x1, y1)
            if well:
                rect(cell, NWELL, group.grown(0, WELL_OVER))
            if thick:
                rect(cell, THICK_OXIDE, group)
            x = group.x1
        return terminals

    def choose(self, entry, kind, x, y, avoid, placed):
        name, size = entry[:2]
        fet = getattr(self.sizes, size)
        scratch = gdstk.Cell("scratch")
        for step in range(MOVES):
            active = x + LEAD + step * MOVE
            device = mos.place(scratch, self.pcells, kind, fet.w, fet.l, fet.ng, active, y, "left")
            for swapped in (False, True):
                trial = placed + connect(device, entry, active, swapped)
                if not channel.blocked({"top": avoid, "bottom": trial}):
                    return step * MOVE, swapped
        raise ValueError(f"no place for {name} within {MOVES * MOVE:g} um leaves the channel an order of tracks")

    def place_tie(self, cell, x, y, net):
        """An ntap1 with its lower left corner at (x, y). Returns its terminal."""
        name = self.pcells.request("ntap1", w="1u", l="1u")
        self.pcells.make()
        cell.add(gdstk.Reference(self.pcells.cell(name), (draw.snap(x), draw.snap(y))))
        pad = Box(x + 0.08, y + 0.08, x + 0.92, y + 0.92)
        return Terminal(net, 1, pad, draw.snap(x + 0.5))

    def build(self):
        self.terminals["top"] = self.place_row(self.cell, "top", 0.0)

        # the NMOS row first in a scratch cell, for its stub positions and height
        trial = self.place_row(gdstk.Cell("scratch"), "bottom", 0.0, self.terminals["top"])
        rows = channel.pack({"top": self.terminals["top"], "bottom": trial}, TRACK, TRACK_SPACE)
        channel_top = min(terminal.pad.y0 for terminal in self.terminals["top"]) - CHANNEL_MARGIN
        self.track_y = {net: channel_top - TRACK - index * TRACK_PITCH
                        for index, nets in enumerate(rows) for net in nets}
        channel_bottom = channel_top - (len(rows) - 1) * TRACK_PITCH - TRACK - CHANNEL_MARGIN
        bottom_y = draw.snap(channel_bottom - max(terminal.pad.y1 for terminal in trial))
        self.terminals["bottom"] = self.place_row(self.cell, "bottom", bottom_y)

        self.tracks = channel.route(self.cell, self.terminals, self.track_y, TRACK, least=True)
        self.draw_ring()
        self.label()
        return self.cell

    # wiring
    def draw_ring(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        inner = Box(x0 - RING_MARGIN, y0 - RING_MARGIN, x1 + RING_MARGIN, y1 + RING_MARGIN)
        sides = draw.ring(self.cell, inner, RING_WIDTH)
        self.ring = inner.grown(RING_WIDTH)

        # VSS sources down to the ring's lower side
        bottom = sides[1]
        for bus in self.grounds:
            rect(self.cell, METAL[2], Box(bus.x0, bottom.y0, bus.x1, bus.y0))
            draw.via_array(self.cell, 1, Box(bus.x0, bottom.y0, bus.x1, bottom.y1))

    def label(self):
        for net in PORTS:
            draw.label(self.cell, 4, net, *self.tracks[net].centre)
        draw.label(self.cell, 1, "VSS", self.ring.x0 + RING_WIDTH / 2, self.ring.centre[1])


def connect(device, entry, active, swapped):
    """The device's terminals: its gate from the pad, its drain and source from their buses, save a source on VSS."""
    _, _, drain, gate, source = entry
    first, second = (active + SOURCE_STUB, active + DRAIN_STUB) if swapped else (active + DRAIN_STUB,
                                                                                 active + SOURCE_STUB)
    terminals = [Terminal(gate, 3, device.gate, draw.snap(device.gate.centre[0])),
                 Terminal(drain, 2, device.drain, draw.snap(first))]
    if source != "VSS":
        terminals.append(Terminal(source, 2, device.source, draw.snap(second)))
    return terminals


def extent(shapes):
    boxes = [shape.bounding_box() for shape in shapes]
    return ((min(box[0][0] for box in boxes), min(box[0][1] for box in boxes)),
            (max(box[1][0] for box in boxes), max(box[1][1] for box in boxes)))


def write(sizes, pcells, path):
    layout = ClockLayout(sizes, pcells)
    draw.write_gds(layout.build(), path)
    return layout
