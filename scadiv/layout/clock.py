import gdstk

from scadiv.layout import channel, draw, mos
from scadiv.layout.channel import Terminal
from scadiv.layout.draw import METAL, Box, rect

# two sections stacked under each other, each a PMOS row over an NMOS row facing one routing channel: the sg13_lv
# logic with the drivers' NMOS on top, the sg13_hv shifters and latch below. Every terminal is led on Metal3 to a
# Metal4 track of its net, except the NMOS sources on VSS, which go straight down on Metal2 to the ring or to the
# substrate bar between the sections. Nets of both sections join on Metal5 risers between their channels
GAP = 0.18  # from a device's rightmost metal to the next gate bar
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
RING_MARGIN = 0.45
RING_WIDTH = 0.5
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
PORTS = ("CLK", "EN", "SWA", "SWB", "VDDL", "VDD")
MOVE = 0.05
MOVES = 40
RISER = 0.62  # wide enough for a TopVia1 anywhere along it
RISER_SPACE = 0.3
RISER_FIRST = ("SWA", "SWB", "LA", "LB")  # placed first, so that each pair lands alike
RISER_MOVES = 400
STRAP_SPACE = 3.0  # from the VDD strap's centre to any riser's
PAIRS = (("SWA", "SWB"), ("LA", "LB"), ("PH2", "PH1"), ("PH2B", "PH1B"), ("H2", "H1"), ("H2B", "H1B"), ("KA", "KB"))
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


# each row: its groups, each with its devices, PCell, well net (None for the substrate) and whether it is thick oxide
SECTIONS = (
    {"top": ((THIN_PMOS, "pmos", "VDDL", False),),
     "bottom": ((THIN_NMOS, "nmos", None, False), (THICK_NMOS[-2:], "nmosHV", None, True))},
    {"top": ((THICK_PMOS, "pmosHV", "VDD", True),),
     "bottom": ((THICK_NMOS[:-2], "nmosHV", None, True),)},
)


class ClockLayout:
    def __init__(self, sizes, pcells):
        self.sizes = sizes
        self.pcells = pcells
        self.cell = gdstk.Cell("clock")
        self.terminals = []  # by section, each with its top and bottom row
        self.grounds = []  # source buses of the NMOS on VSS, each with the section it belongs to
        self.devices = {}
        self.moves = {}  # by device: how far it is moved right, and whether its stubs are swapped
        self.channels = []  # tracks by net, for each section
        self.tracks = {}
        self.risers = {}
        self.taps = {}

    # placement
    def place_row(self, cell, groups, y, avoid=None, section=0):
        """The groups of a row with their actives' lower edges at y, the wells and thick oxide drawn over them.
        Given avoid, the terminals of the row above, each device is moved right or has its drain and source stubs
        swapped where the channel would otherwise have no order of tracks, and the choice is kept for later calls.
        Returns the row's terminals."""
        terminals = []
        x = 0.0
        for index, (entries, kind, well, thick) in enumerate(groups):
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
                        self.grounds.append((section, device.source))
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
        # every row first in scratch cells, for the stub positions, the row heights and the risers
        trials = []
        for section in SECTIONS:
            scratch = gdstk.Cell("scratch")
            top = self.place_row(scratch, section["top"], 0.0)
            rise = scratch.bounding_box()[1][1]
            bottom = self.place_row(gdstk.Cell("scratch"), section["bottom"], 0.0, top)
            trials.append((top, bottom, rise))
        riser_x = pick_risers([top + bottom for top, bottom, _ in trials])
        reach = [[Terminal(net, 5, None, x) for net, x in riser_x.items()] for _ in SECTIONS]
        self.even_out(trials, reach)

        y = 0.0
        self.bar = None
        for index, (section, (_, trial, rise)) in enumerate(zip(SECTIONS, trials)):
            if index:
                # the substrate bar under the section above, and this section's top row clear of it
                low = self.cell.bounding_box()[0][1]
                self.bar = (low - RING_MARGIN - RING_WIDTH, low - RING_MARGIN)
                y = draw.snap(self.bar[0] - RING_MARGIN - rise)
            top = self.place_row(self.cell, section["top"], y, section=index)
            rows = channel.pack({"top": top, "bottom": trial, "reach": reach[index]}, TRACK, TRACK_SPACE)
            channel_top = min(terminal.pad.y0 for terminal in top) - CHANNEL_MARGIN
            track_y = {net: channel_top - TRACK - row * TRACK_PITCH
                       for row, nets in enumerate(rows) for net in nets}
            channel_bottom = channel_top - (len(rows) - 1) * TRACK_PITCH - TRACK - CHANNEL_MARGIN
            bottom_y = draw.snap(channel_bottom - max(terminal.pad.y1 for terminal in trial))
            bottom = self.place_row(self.cell, section["bottom"], bottom_y, section=index)
            terminals = {"top": top, "bottom": bottom, "reach": [terminal for terminal in reach[index]
                                                                 if terminal.net in track_y]}
            self.terminals.append(terminals)
            self.channels.append(channel.route(self.cell, terminals, track_y, TRACK, least=True))
            if index == 0:
                self.channel_top = channel_top

        for tracks in self.channels:
            self.tracks.update(tracks)
        self.join_sections(riser_x)
        self.draw_ring()
        self.label()
        return self.cell

    def even_out(self, trials, reach):
        """Lengthens the shorter track of each pair of nets of the two phases, in the lower section where it runs
        there, so that both carry the same length of Metal4."""
        widest = max(terminal.x for top, bottom, _ in trials for terminal in top + bottom)
        spans = [channel.spans({"top": top, "bottom": bottom, "reach": extra})
                 for (top, bottom, _), extra in zip(trials, reach)]
        for pair in PAIRS:
            lengths = [sum(high - low for found in spans for name, (low, high) in found.items() if name == net)
                       for net in pair]
            short = pair[lengths.index(min(lengths))]
            more = abs(lengths[0] - lengths[1])
            if more < MOVE:
                continue
            index = 1 if short in spans[1] else 0
            low, high = spans[index][short]
            x = low - more + channel.STUB / 2 if low - more >= 0 else high + more - channel.STUB / 2
            if x > widest:
                x = low - more + channel.STUB / 2
            reach[index].append(Terminal(short, 5, None, draw.snap(x)))

    # wiring
    def join_sections(self, riser_x):
        """A Metal5 riser for each net of both sections, and a Metal5 strap from the VDD track up to the top
        channel, on which the divider can drop its TopVia1s."""
        upper, lower = self.channels
        heights = {net: upper[net].y1 - lower[net].y0 for net in riser_x}
        for net, x in riser_x.items():
            high, low = upper[net], lower[net]
            # the shorter riser of a pair runs on below its lower track, for the same Metal5 as its partner's
            partner = next((other for pair in PAIRS if net in pair for other in pair if other != net), None)
            extra = max(0.0, heights.get(partner, 0.0) - heights[net])
            self.risers[net] = rect(self.cell, METAL[5], Box(x - RISER / 2, low.y0 - extra, x + RISER / 2, high.y1))
            for track in (high, low):
                draw.via_array(self.cell, 4, Box(x - RISER / 2, track.y0, x + RISER / 2, track.y1), channel.THIN)

        # the strap at the VDD track's far end from the risers, because beside one riser of a pair it would load
        # that phase alone
        vdd = lower["VDD"]
        x = vdd.x0 + RISER / 2
        while any(abs(x - riser.centre[0]) < STRAP_SPACE for riser in self.risers.values()):
            x = draw.snap(x + MOVE)
            if x > vdd.x1 - RISER / 2:
                raise ValueError("the VDD track has no room for its strap")
        strap = rect(self.cell, METAL[5], Box(x - RISER / 2, vdd.y0, x + RISER / 2, self.channel_top))
        draw.via_array(self.cell, 4, Box(strap.x0, vdd.y0, strap.x1, vdd.y1), channel.THIN)
        self.taps = {"SWA": self.risers["SWA"], "SWB": self.risers["SWB"], "VDD": strap}

    def draw_ring(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        inner = Box(x0 - RING_MARGIN, y0 - RING_MARGIN, x1 + RING_MARGIN, y1 + RING_MARGIN)
        sides = draw.ring(self.cell, inner, RING_WIDTH)
        self.ring = inner.grown(RING_WIDTH)

        # the bar across the ring between the sections, its contacts clear of the sides
        bar = Box(inner.x0, self.bar[0], inner.x1, self.bar[1])
        rect(self.cell, draw.ACTIV, bar)
        rect(self.cell, METAL[1], bar)
        rect(self.cell, draw.PSD, bar.grown(draw.PSD_OVER_ACTIV))
        draw.contacts(self.cell, bar.grown(-0.2, 0))
        self.bar = bar

        # VSS sources down to the bar or to the ring's lower side
        for section, bus in self.grounds:
            target = bar if section == 0 else sides[1]
            rect(self.cell, METAL[2], Box(bus.x0, target.y0, bus.x1, bus.y0))
            draw.via_array(self.cell, 1, Box(bus.x0, target.y0, bus.x1, target.y1))

    def label(self):
        for net in PORTS:
            draw.label(self.cell, 4, net, *self.tracks[net].centre)
        draw.label(self.cell, 1, "VSS", self.ring.x0 + RING_WIDTH / 2, self.ring.centre[1])


def pick_risers(sections):
    """Where each net of both sections rises from the upper channel to the lower: at the upper section's stub nearest
    to the net's reach in the lower channel, moved the least that keeps the risers apart."""
    upper, lower = ({} for _ in sections)
    for found, terminals in zip((upper, lower), sections):
        for terminal in terminals:
            found.setdefault(terminal.net, []).append(terminal.x)
    shared = sorted(set(upper) & set(lower), key=lambda net: (net not in RISER_FIRST, RISER_FIRST.index(net)
                                                              if net in RISER_FIRST else 0, net))
    picked = {}
    for net in shared:
        own, other = upper, lower
        low, high = min(other[net]), max(other[net])
        start = min(own[net], key=lambda x: (max(low - x, x - high, 0.0), x))
        for step in range(RISER_MOVES):
            offset = (step + 1) // 2 * MOVE * (1 if step % 2 else -1)
            x = draw.snap(start + offset)
            if all(abs(x - other) >= RISER + RISER_SPACE - 1e-6 for other in picked.values()):
                picked[net] = x
                break
        else:
            raise ValueError(f"no room for the {net} riser")
    return picked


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
