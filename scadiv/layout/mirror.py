import functools
from dataclasses import dataclass

import gdstk

from scadiv.layout import draw
from scadiv.layout.draw import METAL, Box, rect
from scadiv.layout.floorplan import PITCH_X, PITCH_Y, mirror_array

# rows of the channel between two unit rows, um above the lower row's emitters
CHANNEL = {"CA": (1.80, 2.20), "CB": (2.50, 2.90), "IIN": (3.55, 4.15)}

# metal4 emitter tracks over each active row
TRACK = {"EA": (0.38, 2.30), "ER": (-0.13, 0.13), "EB": (-2.30, -0.38)}
EMITTER_VIA_Y = {"A": 0.58, "R": 0.0, "B": -0.58}

# even rows and the channels above them take A's and B's places exchanged, so that CA and CB, EA and EB see the same
# neighbours over the array
EXCHANGED = {"CA": "CB", "CB": "CA", "EA": "EB", "EB": "EA", "A": "B", "B": "A"}


def _by_row(table, key, row):
    return table[key if row % 2 else EXCHANGED.get(key, key)]

# metal5 buses over the dummy columns, um from the column centre, outermost first
BUS_WIDTH = 1.0
LEFT_BUSES = {"CA": -2.2, "IIN": -0.9, "ER": 0.4, "EA": 1.7}

GUARD_WIDTH = 1.2
THIN = (0.05, 0.01)
STUB = 0.4

# resistor row, from the left: A and B exchange under the mirror about the array's centre line
SEGMENT_ORDER = "ABRRBARRRRBARRAB"
SEGMENT_SPACE = 0.42
ROW_GAP = 1.45  # from the guard ring's p+ to the segments' terminal edge

# metal4 resistor buses over the bottom dummy row, and the metal2 VSS bus on the guard ring
RESISTOR_BUS = {"EA": (0.9, 1.9), "EB": (-0.6, 0.4), "ER": (-2.3, -1.3)}
NET_OF_GROUP = {"A": "EA", "B": "EB", "R": "ER"}
COLLECTOR = {"A": "CA", "B": "CB", "R": "IIN"}


@dataclass
class Segment:
    group: str
    x: float  # centre
    flipped: bool  # mirrored about its vertical axis


def _pins(cell):
    """Metal pin boxes of a PCell, by layer."""
    found = {}
    for polygon in cell.polygons:
        if polygon.datatype == 2:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.setdefault(polygon.layer, []).append(Box(x0, y0, x1, y1))
    return found


class MirrorLayout:
    def __init__(self, sizing, pcells):
        self.sizing = sizing
        self.pcells = pcells
        self.plan = mirror_array(sizing.units, sizing.reference_nx)
        self.unit_cells = {nx: pcells.request("npn13G2", Nx=nx) for nx in {1, sizing.reference_nx}}
        self.segment_cell = pcells.request("rppd", w=f"{sizing.segment_w}u", l=f"{sizing.segment_l}u", b=sizing.segment_bends)
        self.segment_order = SEGMENT_ORDER
        self.cell = gdstk.Cell("mirror")

    # geometry of the array
    def right_of(self, x):
        """The mirror image of x about the array's vertical centre line."""
        return (self.plan.columns - 1) * PITCH_X - x

    def bus_x(self, net, side):
        centre = LEFT_BUSES[{"CB": "CA", "EB": "EA"}.get(net, net)]
        return centre if side == "left" else self.right_of(centre)

    def buses(self):
        """(net, side) of every metal5 bus."""
        return [("CA", "left"), ("IIN", "left"), ("ER", "left"), ("EA", "left"),
                ("CB", "right"), ("IIN", "right"), ("ER", "right"), ("EB", "right")]

    @functools.cached_property
    def guard_box(self):
        """The outer edge of the units' own substrate rings, which the guard ring meets."""
        rings = [polygon.bounding_box() for polygon in self.cell_of(self.unit_cells[1]).polygons
                 if (polygon.layer, polygon.datatype) == draw.ACTIV]
        x0, y0 = (min(corner[0][axis] for corner in rings) for axis in (0, 1))
        x1, y1 = (max(corner[1][axis] for corner in rings) for axis in (0, 1))
        return Box(x0, y0, (self.plan.columns - 1) * PITCH_X + x1, (self.plan.rows - 1) * PITCH_Y + y1)

    def build(self):
        self.pcells.make()
        self.place_units()
        self.wire_units()
        self.draw_guard()
        self.place_segments()
        self.wire_buses()
        self.label_ports()
        return self.cell

    def cell_of(self, name):
        return self.pcells.cell(name)

    # units
    def place_units(self):
        for unit in self.plan.units:
            cell = self.cell_of(self.unit_cells[unit.nx])
            self.cell.add(gdstk.Reference(cell, (draw.snap(unit.origin_x), draw.snap(unit.y))))

    def unit_pins(self, unit):
        pins = _pins(self.cell_of(self.unit_cells[unit.nx]))
        top, bottom = sorted(pins[8], key=lambda box: -box.y0)
        emitter = next(polygon for polygon in self.cell_of(self.unit_cells[unit.nx]).polygons
                       if (polygon.layer, polygon.datatype) == METAL[2])
        (x0, y0), (x1, y1) = emitter.bounding_box()
        shift = (unit.origin_x, unit.y)
        return {"C": top.moved(*shift), "B": bottom.moved(*shift), "E": Box(x0, y0, x1, y1).moved(*shift)}

    def wire_units(self):
        top_row = self.plan.rows - 1
        for unit in self.plan.units:
            pins = self.unit_pins(unit)
            if unit.group == "D":
                self.tie_dummy(unit, pins, top_row)
                continue

            # collector up to its channel trunk, base down to IIN in the channel below
            x = unit.x
            collector_y = sum(_by_row(CHANNEL, COLLECTOR[unit.group], unit.row)) / 2 + unit.y
            c_pin = pins["C"]
            draw.via_array(self.cell, 1, Box(x - 0.15, c_pin.y0, x + 0.15, c_pin.y1), THIN)
            rect(self.cell, METAL[2], Box(x - STUB / 2, c_pin.y0 - 0.01, x + STUB / 2, collector_y + 0.2))
            draw.via_array(self.cell, 2, Box(x - STUB / 2, collector_y - 0.2, x + STUB / 2, collector_y + 0.2))

            base_y = sum(CHANNEL["IIN"]) / 2 + unit.y - PITCH_Y
            b_pin = pins["B"]
            draw.via_array(self.cell, 1, Box(x - 0.15, b_pin.y0, x + 0.15, b_pin.y1), THIN)
            rect(self.cell, METAL[2], Box(x - STUB / 2, base_y - 0.3, x + STUB / 2, b_pin.y1))
            draw.via_array(self.cell, 2, Box(x - STUB / 2, base_y - 0.2, x + STUB / 2, base_y + 0.2))

            # emitter up to its metal4 track
            y = unit.y + _by_row(EMITTER_VIA_Y, unit.group, unit.row)
            pad = Box(x - 0.3, y - 0.15, x + 0.3, y + 0.15)
            draw.via_array(self.cell, 2, pad, THIN)
            rect(self.cell, METAL[3], pad)
            draw.via_array(self.cell, 3, pad, THIN)

        self.draw_trunks()

    def draw_trunks(self):
        for row in range(1, self.plan.rows - 1):
            units = [unit for unit in self.plan.units if unit.row == row and unit.group != "D"]
            base = row * PITCH_Y

            # metal4 emitter tracks, EA fed from the left, EB from the right, ER from both
            for group, net in NET_OF_GROUP.items():
                xs = [unit.x for unit in units if unit.group == group]
                low, high = _by_row(TRACK, net, row)
                x0 = self.bus_x(net, "left") - BUS_WIDTH / 2 if net in ("EA", "ER") else min(xs) - 0.3
                x1 = self.bus_x(net, "right") + BUS_WIDTH / 2 if net in ("EB", "ER") else max(xs) + 0.3
                rect(self.cell, METAL[4], Box(x0, base + low, x1, base + high))

            # metal3 channel trunks above the row, CA to the left bus, CB to the right, IIN to both
            for net in CHANNEL:
                low, high = _by_row(CHANNEL, net, row)
                xs = [unit.x for unit in units if COLLECTOR[unit.group] == net]
                x0 = self.bus_x(net, "left") - BUS_WIDTH / 2 if net in ("CA", "IIN") else min(xs) - STUB / 2
                x1 = self.bus_x(net, "right") + BUS_WIDTH / 2 if net in ("CB", "IIN") else max(xs) + STUB / 2
                rect(self.cell, METAL[3], Box(x0, base + low, x1, base + high))

        # the bases of the lowest active row
        low, high = CHANNEL["IIN"]
        rect(self.cell, METAL[3], Box(self.bus_x("IIN", "left") - BUS_WIDTH / 2, low, self.bus_x("IIN", "right") + BUS_WIDTH / 2, high))

    def tie_dummy(self, unit, pins, top_row):
        """Collector, base and emitter of a dummy joined on metal2 and led to the guard ring."""
        x = unit.x
        for pin in (pins["C"], pins["B"]):
            draw.via_array(self.cell, 1, Box(x - 0.3, pin.y0, x + 0.3, pin.y1), THIN)
        blob = Box(pins["E"].x0, pins["B"].y0, pins["E"].x1, pins["C"].y1)
        rect(self.cell, METAL[2], blob)
        guard = self.guard_box
        if unit.row == 0:
            # joins the VSS bus drawn over the bottom side of the ring
            rect(self.cell, METAL[2], Box(x - 0.3, guard.y0 - GUARD_WIDTH + 0.1, x + 0.3, blob.y0))
            return
        elif unit.row == top_row:
            lead = Box(x - 0.3, blob.y1, x + 0.3, guard.y1 + GUARD_WIDTH - 0.1)
            end = Box(lead.x0, guard.y1 + 0.1, lead.x1, guard.y1 + GUARD_WIDTH - 0.1)
        elif unit.column == 0:
            lead = Box(guard.x0 - GUARD_WIDTH + 0.1, unit.y - 0.3, blob.x0, unit.y + 0.3)
            end = Box(guard.x0 - GUARD_WIDTH + 0.1, lead.y0, guard.x0 - 0.1, lead.y1)
        else:
            lead = Box(blob.x1, unit.y - 0.3, guard.x1 + GUARD_WIDTH - 0.1, unit.y + 0.3)
            end = Box(guard.x1 + 0.1, lead.y0, guard.x1 + GUARD_WIDTH - 0.1, lead.y1)
        rect(self.cell, METAL[2], lead)
        draw.via_array(self.cell, 1, end)

    # guard ring
    def draw_guard(self):
        draw.ring(self.cell, self.guard_box, GUARD_WIDTH)

    # resistor row
    def segment_pitch(self):
        (x0, _), (x1, _) = self.cell_of(self.segment_cell).bounding_box()
        return x1 - x0 + SEGMENT_SPACE

    def segments(self):
        pitch = self.segment_pitch()
        middle = (self.plan.columns - 1) * PITCH_X / 2
        count = len(self.segment_order)
        return [Segment(group, middle + (index - (count - 1) / 2) * pitch, index >= count / 2)
                for index, group in enumerate(self.segment_order)]

    def place_segments(self):
        cell = self.cell_of(self.segment_cell)
        (x0, y0), (x1, y1) = cell.bounding_box()
        pins = sorted(_pins(cell)[8], key=lambda box: box.x0)
        top = self.guard_box.y0 - GUARD_WIDTH - draw.PSD_OVER_ACTIV - ROW_GAP
        vss_bus = Box(self.guard_box.x0 - GUARD_WIDTH + 0.1, self.guard_box.y0 - GUARD_WIDTH + 0.1,
                      self.guard_box.x1 + GUARD_WIDTH - 0.1, self.guard_box.y0 - 0.1)
        rect(self.cell, METAL[2], vss_bus)
        draw.via_array(self.cell, 1, vss_bus.grown(-0.05, 0))

        # turned upside down so that both terminals face the array
        origin_y = top + y0
        terminals = {}
        for segment in self.segments():
            middle = (x0 + x1) / 2
            if segment.flipped:
                origin_x = segment.x + middle
                self.cell.add(gdstk.Reference(cell, (draw.snap(origin_x), draw.snap(origin_y)), rotation=3.141592653589793))
                placed = [Box(origin_x - pin.x1, origin_y - pin.y1, origin_x - pin.x0, origin_y - pin.y0) for pin in pins]
            else:
                origin_x = segment.x - middle
                self.cell.add(gdstk.Reference(cell, (draw.snap(origin_x), draw.snap(origin_y)), x_reflection=True))
                placed = [Box(origin_x + pin.x0, origin_y - pin.y1, origin_x + pin.x1, origin_y - pin.y0) for pin in pins]
            emitter_pin, ground_pin = placed
            terminals.setdefault(NET_OF_GROUP[segment.group], []).append(emitter_pin.centre[0])

            # ground terminal up to the VSS bus
            draw.via_array(self.cell, 1, ground_pin, THIN)
            rect(self.cell, METAL[2], Box(ground_pin.x0, ground_pin.y0, ground_pin.x1, vss_bus.y1))

            # emitter terminal up to its metal4 bus
            draw.via_array(self.cell, 1, emitter_pin, THIN)
            rect(self.cell, METAL[2], emitter_pin)
            low, high = RESISTOR_BUS[NET_OF_GROUP[segment.group]]
            x = emitter_pin.centre[0]
            draw.via_array(self.cell, 2, Box(x - 0.4, emitter_pin.y0, x + 0.4, emitter_pin.y1), THIN)
            rect(self.cell, METAL[3], Box(x - 0.4, emitter_pin.y0, x + 0.4, high))
            draw.via_array(self.cell, 3, Box(x - 0.4, low, x + 0.4, high))

        for net, (low, high) in RESISTOR_BUS.items():
            xs = terminals[net]
            x0 = min(xs) - 0.4
            x1 = max(xs) + 0.4
            if net in ("EA", "ER"):
                x0 = min(x0, self.bus_x(net, "left") - BUS_WIDTH / 2)
            if net in ("EB", "ER"):
                x1 = max(x1, self.bus_x(net, "right") + BUS_WIDTH / 2)
            rect(self.cell, METAL[4], Box(x0, low, x1, high))

    # metal5 buses
    def wire_buses(self):
        rows = self.plan.rows
        for net, side in self.buses():
            x = self.bus_x(net, side)
            ys = []
            if net in ("CA", "CB"):
                for row in range(1, rows - 1):
                    low, high = _by_row(CHANNEL, net, row)
                    box = Box(x - BUS_WIDTH / 2, row * PITCH_Y + low, x + BUS_WIDTH / 2, row * PITCH_Y + high)
                    draw.via_array(self.cell, 3, box)
                    rect(self.cell, METAL[4], box)
                    draw.via_array(self.cell, 4, box)
                    ys += [box.y0, box.y1]
            elif net == "IIN":
                for row in range(0, rows - 1):
                    low, high = CHANNEL[net]
                    box = Box(x - BUS_WIDTH / 2, row * PITCH_Y + low, x + BUS_WIDTH / 2, row * PITCH_Y + high)
                    draw.via_array(self.cell, 3, box)
                    rect(self.cell, METAL[4], box)
                    draw.via_array(self.cell, 4, box)
                    ys += [box.y0, box.y1]
            else:
                for row in range(1, rows - 1):
                    low, high = _by_row(TRACK, net, row)
                    box = Box(x - BUS_WIDTH / 2, row * PITCH_Y + low, x + BUS_WIDTH / 2, row * PITCH_Y + high)
                    draw.via_array(self.cell, 4, box, THIN)
                    ys += [box.y0, box.y1]
                low, high = RESISTOR_BUS[net]
                box = Box(x - BUS_WIDTH / 2, low, x + BUS_WIDTH / 2, high)
                draw.via_array(self.cell, 4, box)
                ys += [box.y0, box.y1]
            rect(self.cell, METAL[5], Box(x - BUS_WIDTH / 2, min(ys), x + BUS_WIDTH / 2, max(ys)))

    def bus_top(self):
        """Where the CA, CB and IIN buses all reach, the top of the lower of CA's and CB's last pads."""
        return (self.plan.rows - 2) * PITCH_Y + min(CHANNEL["CA"][1], CHANNEL["CB"][1])

    def iin_pad(self, row, side):
        """The Metal4 pad of an IIN bus in the channel over row."""
        if not 0 <= row <= self.plan.rows - 2:
            raise ValueError(f"no IIN pad over row {row}")
        x = self.bus_x("IIN", side)
        low, high = CHANNEL["IIN"]
        return Box(x - BUS_WIDTH / 2, row * PITCH_Y + low, x + BUS_WIDTH / 2, row * PITCH_Y + high)

    def label_ports(self):
        top = self.bus_top()
        for net, side in (("CA", "left"), ("CB", "right"), ("IIN", "left")):
            draw.label(self.cell, 5, net, self.bus_x(net, side), top - 0.2)
        guard = self.guard_box
        draw.label(self.cell, 1, "VSS", guard.x0 - GUARD_WIDTH / 2, guard.centre[1])


def write(sizing, pcells, path):
    layout = MirrorLayout(sizing, pcells)
    draw.write_gds(layout.build(), path)
    return layout
