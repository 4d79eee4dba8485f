"""Geometry check of the mirror's GDS against its floorplan (doc/geometry.rst)."""

import argparse
import itertools
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg

from scadiv import kit

SITE_TOLERANCE = 0.0025  # um, half the 5 nm grid of the kit
CENTROID_LIMIT = 0.010  # um
MOMENT_LIMIT = 0.01  # relative
RETURN_LIMIT_PCT = 0.03  # % of D
TERMINAL_CONDUCTANCE = 1e3  # S, from a resistor's terminal metal into its body
GUARD_NECK = 0.15  # um, the narrowest guard ring that counts as joined, the kit's least Activ width

METALS = 5
COLLECTOR_NETS = {"CA": "A", "CB": "B", "IIN": "R"}
GROUPS = ("A", "B", "R")


class GeometryError(RuntimeError):
    """An input that can't be read; the check can't run, which is a failure."""


@dataclass
class Finding:
    rule: str
    text: str

    def __str__(self):
        return f"{self.rule}: {self.text}"


@dataclass
class Unit:
    cell: str
    windows: list  # emitter windows, (x0, y0, x1, y1) um
    terminals: dict = field(default_factory=dict)  # C, B, E: net name or None
    probes: dict = field(default_factory=dict)  # C and B: label point; E: one point a window
    contacts: dict = field(default_factory=dict)  # C and B: Cont cuts under the pin
    group: str = "?"
    sites: tuple = ()

    @property
    def nx(self):
        return len(self.windows)

    def centres(self):
        return [((x0 + x1) / 2, (y0 + y1) / 2) for x0, y0, x1, y1 in self.windows]

    @property
    def centre(self):
        points = np.array(self.centres())
        return tuple(points.mean(axis=0))

    def where(self):
        x, y = self.centre
        return f"({x:.3f}, {y:.3f})"


@dataclass
class Segment:
    cell: str
    centre: tuple  # of the PolyRes body, um
    pins: list  # (box um, metal1 net name or None)
    contacts: list  # Cont cuts under each pin
    body: tuple  # PolyRes area um2, width and height of its outline um
    group: str = "?"


@dataclass
class Plan:
    columns: int
    rows: int
    pitch_x: float
    pitch_y: float
    units: list  # dicts with group, row, column, nx

    @classmethod
    def read(cls, path):
        try:
            record = json.loads(Path(path).read_text())
        except OSError as error:
            raise GeometryError(f"{path}: can't be read ({error.strerror or error})") from error
        except json.JSONDecodeError as error:
            raise GeometryError(f"{path}: not JSON ({error})") from error
        try:
            plan = cls(int(record["columns"]), int(record["rows"]), float(record["pitch_x"]), float(record["pitch_y"]),
                       [{"group": str(unit["group"]), "row": int(unit["row"]), "column": float(unit["column"]),
                         "nx": int(unit["nx"])} for unit in record["units"]])
        except (KeyError, TypeError, ValueError) as error:
            raise GeometryError(f"{path}: not a floorplan ({error!r})") from error
        numbers = [plan.pitch_x, plan.pitch_y] + [unit["column"] for unit in plan.units]
        if not all(math.isfinite(value) for value in numbers) or any(unit["column"] * 2 != round(unit["column"] * 2)
                                                                     for unit in plan.units):
            raise GeometryError(f"{path}: a pitch or a column is not a finite whole or half site")
        sites = [site for unit in plan.units for site in plan.sites_of(unit)]
        if len(sites) != len(set(sites)):
            raise GeometryError(f"{path}: the floorplan lists a site twice")
        if plan.columns < 3 or plan.rows < 3 or plan.pitch_x <= 0 or plan.pitch_y <= 0:
            raise GeometryError(f"{path}: a floorplan of {plan.columns} by {plan.rows} sites at {plan.pitch_x} by "
                                f"{plan.pitch_y} um can't hold a ring")
        return plan

    def sites_of(self, unit):
        """Sites (row, column) that a planned unit of nx emitters takes: two for a column between two sites."""
        column = unit["column"]
        if column == int(column):
            return ((unit["row"], int(column)),)
        return ((unit["row"], math.floor(column)), (unit["row"], math.ceil(column)))

    def ring(self, site):
        row, column = site
        return row in (0, self.rows - 1) or column in (0, self.columns - 1)


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def site_name(site):
    return f"row {site[0]}, column {site[1]}"


# moments
def moments(points):
    """Centroid (x, y) and second moments (xx, yy, xy) about it."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or len(points) == 0:
        raise GeometryError("moments of no points")
    centre = points.mean(axis=0)
    delta = points - centre
    return centre, np.array([(delta[:, 0] ** 2).mean(), (delta[:, 1] ** 2).mean(), (delta[:, 0] * delta[:, 1]).mean()])


def compare_centroids(points_by_group, rule, limit=CENTROID_LIMIT):
    """The largest distance between the centroids of any two groups, with the findings past limit."""
    centres = {name: moments(points)[0] for name, points in points_by_group.items()}
    worst, findings = (0.0, None), []
    for first, second in itertools.combinations(centres, 2):
        distance = float(np.hypot(*(centres[first] - centres[second])))
        if distance > worst[0] or worst[1] is None:
            worst = (distance, f"{first} against {second}")
        if distance > limit:
            findings.append(Finding(rule, f"the centroids of {first} and {second} lie {1000 * distance:.1f} nm apart "
                                          f"(limit {1000 * limit:.0f} nm)"))
    return worst, findings


def compare_moments(points_by_group, reference, rule, scale=None, limit=MOMENT_LIMIT):
    """The largest relative difference of the second moments of every group against reference's, with the findings
    past limit. xx and yy are taken relative to reference's own, xy relative to sqrt(xx yy). Where scale is given
    (a row, whose yy is zero), every moment is taken relative to it."""
    base = moments(points_by_group[reference])[1]
    worst, findings = (0.0, None), []
    for name, points in points_by_group.items():
        if name == reference:
            continue
        other = moments(points)[1]
        for axis, label in enumerate(("xx", "yy", "xy")):
            if scale is not None:
                size = scale
            elif axis < 2:
                size = base[axis]
            else:
                size = math.sqrt(base[0] * base[1])
            if size <= 0:
                raise GeometryError(f"{rule}: the second moment {label} of {reference} is zero")
            difference = abs(other[axis] - base[axis]) / size
            if difference > worst[0] or worst[1] is None:
                worst = (difference, f"{name} against {reference} in {label}")
            if difference > limit:
                findings.append(Finding(rule, f"the second moment {label} of {name} differs from {reference}'s by "
                                              f"{100 * difference:.2f} % (limit {100 * limit:g} %)"))
    return worst, findings


# the drawn layout
class Drawn:
    """The mirror as drawn: its units and segments with the nets of their terminals."""

    def __init__(self, path, layer_table):
        self.path = Path(path)
        self.table = layer_table
        if not self.path.is_file():
            raise GeometryError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            raise GeometryError(f"{path}: can't be read as GDS ({str(error).strip()[:200]})") from error
        tops = [cell for cell in self.layout.top_cells()]
        if len(tops) != 1 or tops[0].name != "mirror":
            raise GeometryError(f"{path}: the top cells are {[cell.name for cell in tops]}, not mirror alone")
        self.top = tops[0]
        self.dbu = self.layout.dbu

        self.units = self._instances(self.layer("EmWind.drawing"), self._unit)
        self.segments = self._instances(self.layer("PolyRes.drawing"), self._segment)
        if not self.units:
            raise GeometryError(f"{path}: no npn13G2 emitter window in the mirror")
        self.guard = self._guard_regions()
        self._flatten_and_extract()

    def layer(self, name):
        if name not in self.table:
            raise GeometryError(f"the kit names no layer {name}")
        layer, datatype = self.table[name]
        return self.layout.layer(layer, datatype)

    def region(self, name, cell=None):
        cell = cell or self.top
        return db.Region(cell.begin_shapes_rec(self.layer(name)))

    def _instances(self, marker, make):
        found = []
        for instance in self.top.each_inst():
            cell = self.layout.cell(instance.cell_index)
            if db.Region(cell.begin_shapes_rec(marker)).is_empty():
                continue
            if instance.is_regular_array() and instance.size() > 1:
                raise GeometryError(f"{self.path}: {cell.name} is placed as an array, which the check does not read")
            found.append(make(cell, instance.dcplx_trans))
        own = db.Region(self.top.shapes(marker))
        if not own.is_empty():
            raise GeometryError(f"{self.path}: layer {marker} drawn in the mirror itself, outside any device")
        return found

    def _boxes(self, region, trans, what):
        """Boxes that tile region; a polygon with a slanted edge can't be tiled into boxes, and is refused."""
        boxes = []
        for polygon in region.transformed(db.ICplxTrans(trans, self.dbu)).merged().each():
            if polygon.is_box():
                boxes.append(polygon.bbox())
                continue
            if not polygon.is_rectilinear():
                raise GeometryError(f"{what} holds a polygon with slanted edges near "
                                    f"{polygon.bbox().center().to_dtype(self.dbu)}, which the check can't read")
            boxes += [piece.bbox() for piece in db.Region(polygon).decompose_trapezoids_to_region().each()]
        return [(box.left * self.dbu, box.bottom * self.dbu, box.right * self.dbu, box.top * self.dbu) for box in boxes]

    def _cell_boxes(self, cell, trans, name):
        return self._boxes(db.Region(cell.begin_shapes_rec(self.layer(name))), trans, f"{name} of {cell.name}")

    def _labels(self, cell, trans):
        found = {}
        iterator = cell.begin_shapes_rec(self.layer("TEXT.drawing"))
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                point = (trans * iterator.dtrans()) * shape.dtext.position()
                found.setdefault(shape.text_string, []).append((point.x, point.y))
            iterator.next()
        return found

    def _unit(self, cell, trans):
        windows = self._cell_boxes(cell, trans, "EmWind.drawing")
        unit = Unit(cell.name, sorted(windows))
        labels = self._labels(cell, trans)
        pins = self._cell_boxes(cell, trans, "Metal1.pin")
        contacts = self._cell_boxes(cell, trans, "Cont.drawing")
        for terminal in "CB":
            if len(labels.get(terminal, [])) != 1:
                raise GeometryError(f"{self.path}: {cell.name} holds {len(labels.get(terminal, []))} labels {terminal}, "
                                    "not one")
            point = labels[terminal][0]
            pin = [box for box in pins if box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]]
            if len(pin) != 1:
                raise GeometryError(f"{self.path}: the label {terminal} of {cell.name} lies on {len(pin)} Metal1 pins")
            unit.probes[terminal] = point
            unit.contacts[terminal] = sum(overlaps(cut, pin[0]) for cut in contacts)
        # the emitter metal sits on each window, and reaches the plate above only through its own vias
        unit.probes["E"] = unit.centres()
        return unit

    def _segment(self, cell, trans):
        body = self._cell_boxes(cell, trans, "PolyRes.drawing")
        area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in body)
        centre = (sum((x0 + x1) / 2 * (x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in body) / area,
                  sum((y0 + y1) / 2 * (x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in body) / area)
        pins = self._cell_boxes(cell, trans, "Metal1.pin")
        if len(pins) != 2:
            raise GeometryError(f"{self.path}: {cell.name} has {len(pins)} Metal1 pins, not two")
        contacts = self._cell_boxes(cell, trans, "Cont.drawing")
        outline = db.Region(cell.begin_shapes_rec(self.layer("PolyRes.drawing"))).bbox()
        size = sorted((round(outline.width() * self.dbu, 3), round(outline.height() * self.dbu, 3)))
        return Segment(cell.name, centre, [[pin, None] for pin in sorted(pins)],
                       [sum(overlaps(cut, pin) for cut in contacts) for pin in sorted(pins)],
                       (round(area, 4), *size))

    def _guard_regions(self):
        """p+ active and Metal1 outside the box that the units' active areas fill, in um boxes of the flat layout."""
        array = db.Region()
        for instance in self.top.each_inst():
            cell = self.layout.cell(instance.cell_index)
            if not db.Region(cell.begin_shapes_rec(self.layer("EmWind.drawing"))).is_empty():
                active = db.Region(cell.begin_shapes_rec(self.layer("Activ.drawing")))
                array += active.transformed(db.ICplxTrans(instance.dcplx_trans, self.dbu))
        hull = db.Region(array.bbox())
        p_active = self.region("Activ.drawing") & self.region("pSD.drawing")
        return {"array": array.bbox(), "Activ and pSD": (p_active - hull).merged(),
                "Metal1": (self.region("Metal1.drawing") - hull).merged()}

    def _flatten_and_extract(self):
        self.layout.flatten(self.top.cell_index(), -1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.metal, self.via, texts = {}, {}, {}
        for level in range(1, METALS + 1):
            self.metal[level] = self.l2n.make_layer(self.layer(f"Metal{level}.drawing"), f"metal{level}")
            texts[level] = self.l2n.make_text_layer(self.layer(f"Metal{level}.text"), f"text{level}")
        for level in range(1, METALS):
            self.via[level] = self.l2n.make_layer(self.layer(f"Via{level}.drawing"), f"via{level}")
        for level in range(1, METALS + 1):
            self.l2n.connect(self.metal[level])
            self.l2n.connect(self.metal[level], texts[level])
        for level in range(1, METALS):
            self.l2n.connect(self.via[level])
            self.l2n.connect(self.metal[level], self.via[level])
            self.l2n.connect(self.via[level], self.metal[level + 1])
        self.l2n.extract_netlist()
        circuit = self.l2n.netlist().circuit_by_name("mirror")
        if circuit is None:
            raise GeometryError(f"{self.path}: no nets extracted")
        self.nets = {}
        for net in circuit.each_net():
            name = net.expanded_name()
            if name in self.nets:
                raise GeometryError(f"{self.path}: the label {name} sits on two pieces of metal that nothing joins")
            self.nets[name] = net
        self.labels = {}
        for level in range(1, METALS + 1):
            for shape in self.top.shapes(self.layer(f"Metal{level}.text")).each():
                if shape.is_text():
                    self.labels.setdefault(shape.text_string, []).append((level, shape.dtext.position()))

        for unit in self.units:
            unit.terminals = {terminal: self.net_at(1, unit.probes[terminal]) for terminal in "CB"}
            emitters = {self.net_at(1, point) for point in unit.probes["E"]}
            unit.terminals["E"] = emitters.pop() if len(emitters) == 1 else None
        for segment in self.segments:
            for pin in segment.pins:
                box = pin[0]
                pin[1] = self.net_at(1, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2))

    def net_at(self, level, point):
        net = self.l2n.probe_net(self.metal[level], db.DPoint(*point))
        return None if net is None else net.expanded_name()

    def shapes(self, net, level, via=False):
        layer = (self.via if via else self.metal)[level]
        region = self.l2n.shapes_of_net(self.nets[net], layer, True)
        return self._boxes(region, db.DCplxTrans(), f"{'Via' if via else 'Metal'}{level} of net {net}")


# the checks
def classify(drawn):
    """Group of every unit and segment from the nets of its terminals, and the emitter net of each group."""
    findings = []
    emitters = {}
    for unit in drawn.units:
        collector, base, emitter = (unit.terminals[terminal] for terminal in "CBE")
        open_pins = [name for name, count in unit.contacts.items() if count == 0]
        if open_pins or emitter is None:
            what = [f"{ {'C': 'collector', 'B': 'base'}[name]} pin has no contact" for name in open_pins]
            what += ["emitter windows lie on more than one net or off Metal1"] if emitter is None else []
            findings.append(Finding("units", f"the unit at {unit.where()}: {' and '.join(what)}"))
        elif collector == base == emitter == "VSS":
            unit.group = "D"
        elif collector in COLLECTOR_NETS and base == "IIN" and emitter not in ("VSS", "IIN", "CA", "CB"):
            unit.group = COLLECTOR_NETS[collector]
            emitters.setdefault(unit.group, set()).add(emitter)
        else:
            findings.append(Finding("units", f"the unit at {unit.where()} has its collector on {collector}, base on "
                                             f"{base} and emitter on {emitter}, which is neither a dummy nor A, B or R"))
    nets = {}
    for group in GROUPS:
        found = emitters.get(group, set())
        if len(found) != 1:
            findings.append(Finding("units", f"the emitters of {group} lie on {len(found)} nets ({sorted(found)}), "
                                             "not one"))
        elif next(iter(found)) in nets.values():
            findings.append(Finding("units", f"{group} shares its emitter net with another group"))
        else:
            nets[group] = next(iter(found))
    by_net = {net: group for group, net in nets.items()}
    for segment in drawn.segments:
        names = [pin[1] for pin in segment.pins]
        groups = [by_net[name] for name in names if name in by_net]
        if 0 in segment.contacts:
            findings.append(Finding("segments", f"the segment at ({segment.centre[0]:.3f}, {segment.centre[1]:.3f}) has "
                                                "a pin without contact to its body"))
        elif len(groups) == 1 and "VSS" in names:
            segment.group = groups[0]
        else:
            findings.append(Finding("segments", f"the segment at ({segment.centre[0]:.3f}, {segment.centre[1]:.3f}) "
                                                f"joins {names[0]} and {names[1]}, not an emitter net and VSS"))
    return nets, findings


def check_congruence(drawn):
    """Every emitter window and every segment body the same as the most common one, because the centroids, moments and
    returns weigh each alike."""
    findings = []
    sizes = [(round(w[2] - w[0], 4), round(w[3] - w[1], 4)) for unit in drawn.units for w in unit.windows]
    usual = max(set(sizes), key=lambda size: (sizes.count(size), size))
    for unit in drawn.units:
        odd = sorted({(round(w[2] - w[0], 4), round(w[3] - w[1], 4)) for w in unit.windows} - {usual})
        if odd:
            findings.append(Finding("windows", f"the unit at {unit.where()} has an emitter window of {odd[0][0]:g} by "
                                               f"{odd[0][1]:g} um, the others {usual[0]:g} by {usual[1]:g} um"))
    bodies = [segment.body for segment in drawn.segments]
    if bodies:
        usual = max(set(bodies), key=lambda body: (bodies.count(body), body))
        for segment in drawn.segments:
            if segment.body != usual:
                findings.append(Finding("segments", f"the segment at ({segment.centre[0]:.3f}, {segment.centre[1]:.3f}) "
                                                    f"has a body of {segment.body[0]:g} um2 in {segment.body[1]:g} by "
                                                    f"{segment.body[2]:g} um, the others {usual[0]:g} um2 in "
                                                    f"{usual[1]:g} by {usual[2]:g} um"))
    return findings


def place(drawn, plan):
    """The sites of each unit, with a finding for a unit off its site, off the grid or on a taken site."""
    findings, taken = [], {}
    for index, unit in enumerate(drawn.units):
        xs = [x for x, _ in unit.centres()]
        y = unit.centre[1]
        row = round(y / plan.pitch_y)
        first, last = round(min(xs) / plan.pitch_x), round(max(xs) / plan.pitch_x)
        expected = ((first + last) / 2 * plan.pitch_x, row * plan.pitch_y)
        off = math.hypot(unit.centre[0] - expected[0], y - expected[1])
        if off > SITE_TOLERANCE:
            findings.append(Finding("sites", f"the {unit.group} unit at {unit.where()} lies {1000 * off:.1f} nm off "
                                             f"its site ({site_name((row, first))})"))
        unit.sites = tuple((row, column) for column in range(first, last + 1))
        for site in unit.sites:
            if not (0 <= site[0] < plan.rows and 0 <= site[1] < plan.columns):
                findings.append(Finding("sites", f"the unit at {unit.where()} lies outside the floorplan's "
                                                 f"{plan.rows} by {plan.columns} sites"))
            elif site in taken:
                findings.append(Finding("sites", f"two units take the site at {site_name(site)}"))
            taken[site] = index
    return taken, findings


def check_ring(drawn, plan, taken):
    findings, held = [], 0
    for site in itertools.product(range(plan.rows), range(plan.columns)):
        if not plan.ring(site):
            continue
        if site not in taken:
            findings.append(Finding("ring", f"the ring site at {site_name(site)} holds no unit"))
            continue
        unit = drawn.units[taken[site]]
        if unit.group != "D":
            terminals = ", ".join(f"{name} on {unit.terminals[name]}" for name in "CBE")
            findings.append(Finding("ring", f"the ring site at {site_name(site)} holds a unit with {terminals}, not a "
                                            "dummy with every terminal contacted on VSS"))
        else:
            held += 1
    return held, findings


def check_neighbours(drawn, plan, taken):
    findings, count = [], 0
    for unit in drawn.units:
        if unit.group not in GROUPS:
            continue
        count += 1
        missing = set()
        for row, column in unit.sites:
            for step in itertools.product((-1, 0, 1), repeat=2):
                site = (row + step[0], column + step[1])
                if site not in unit.sites and site not in taken:
                    missing.add(site)
        for site in sorted(missing):
            findings.append(Finding("neighbours", f"the {unit.group} unit at {site_name(unit.sites[0])} lacks its "
                                                  f"neighbour at {site_name(site)}"))
    return count, findings


def check_plan(drawn, plan, taken):
    findings, matched = [], set()
    for planned in plan.units:
        sites = plan.sites_of(planned)
        indexes = {taken.get(site) for site in sites}
        index = next(iter(indexes)) if len(indexes) == 1 else None
        unit = drawn.units[index] if index is not None else None
        if unit is None or unit.sites != sites:
            findings.append(Finding("plan", f"the plan's {planned['group']} unit at {site_name(sites[0])} is not "
                                            "drawn there"))
        elif unit.group != planned["group"] or unit.nx != planned["nx"]:
            what = "a unit of no group" if unit.group == "?" else unit.group
            findings.append(Finding("plan", f"the site at {site_name(sites[0])} holds {what} of Nx = {unit.nx}, the "
                                            f"plan {planned['group']} of Nx = {planned['nx']}"))
        else:
            matched.add(index)
    for index, unit in enumerate(drawn.units):
        if index not in matched and unit.sites and all(site in taken for site in unit.sites):
            if not any(plan.sites_of(planned) == unit.sites for planned in plan.units):
                findings.append(Finding("plan", f"the {unit.group} unit at {unit.where()} is not in the plan"))
    return findings


def check_guard(drawn):
    """The guard ring is closed when one polygon of it has a hole that holds the whole array, on p+ active and on
    Metal1 alike."""
    findings = []
    array = db.Region(drawn.guard["array"])
    for layer in ("Activ and pSD", "Metal1"):
        closed = False
        # shrunk first, so that sides which meet at a corner point or a sliver don't count as joined
        shrink = round(GUARD_NECK / 2 / drawn.dbu)
        for polygon in drawn.guard[layer].sized(-shrink).each():
            for hole in range(polygon.holes()):
                inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
                if (array - inside.sized(shrink)).is_empty():
                    closed = True
        if not closed:
            findings.append(Finding("guard", f"the guard ring is not closed on {layer} around the array"))
    return findings


# returns
class Network:
    """A resistor network over the drawn metal of some nets: each metal of each net is cut into a grid whose lines run
    through every edge of its shapes and of the via cuts that land on it, so that each grid cell is either all metal or
    none, and neighbouring cells are joined by the sheet conductance of the strip between their centres."""

    def __init__(self):
        self.rows, self.columns, self.values = [], [], []
        self.count = 0
        self.layers = {}  # (net, level): (xs, ys, node index array)

    def node(self):
        self.count += 1
        return self.count - 1

    def join(self, first, second, conductance):
        self._join_many([first], [second], [conductance])

    def add_metal(self, key, boxes, extra, sheet):
        """boxes and extra (cut or pin boxes that need grid lines) in um; sheet in ohm per square."""
        if not boxes:
            return
        xs = np.unique(np.round([value for box in boxes + extra for value in (box[0], box[2])], 6))
        ys = np.unique(np.round([value for box in boxes + extra for value in (box[1], box[3])], 6))
        filled = np.zeros((len(xs) - 1, len(ys) - 1), dtype=bool)
        for x0, y0, x1, y1 in boxes:
            i0, i1 = np.searchsorted(xs, [round(x0, 6), round(x1, 6)])
            j0, j1 = np.searchsorted(ys, [round(y0, 6), round(y1, 6)])
            filled[i0:i1, j0:j1] = True
        index = np.full(filled.shape, -1, dtype=np.int64)
        index[filled] = np.arange(self.count, self.count + filled.sum())
        self.count += int(filled.sum())
        dx, dy = np.diff(xs), np.diff(ys)
        # along x
        both = filled[:-1, :] & filled[1:, :]
        i, j = np.nonzero(both)
        conductance = dy[j] / (sheet * (dx[i] + dx[i + 1]) / 2)
        self._join_many(index[i, j], index[i + 1, j], conductance)
        both = filled[:, :-1] & filled[:, 1:]
        i, j = np.nonzero(both)
        conductance = dx[i] / (sheet * (dy[j] + dy[j + 1]) / 2)
        self._join_many(index[i, j], index[i, j + 1], conductance)
        self.layers[key] = (xs, ys, index)

    def _join_many(self, first, second, conductance):
        first, second, conductance = (np.asarray(values) for values in (first, second, conductance))
        self.rows += list(first) + list(second) + list(first) + list(second)
        self.columns += list(first) + list(second) + list(second) + list(first)
        self.values += list(conductance) + list(conductance) + list(-conductance) + list(-conductance)

    def find(self, key, point):
        """The node of the cell of key at point, or None where key has no metal there."""
        if key not in self.layers:
            return None
        xs, ys, index = self.layers[key]
        i = np.searchsorted(xs, round(point[0], 6), side="right") - 1
        j = np.searchsorted(ys, round(point[1], 6), side="right") - 1
        if not (0 <= i < index.shape[0] and 0 <= j < index.shape[1]) or index[i, j] < 0:
            return None
        return int(index[i, j])

    def cell_at(self, key, point):
        node = self.find(key, point)
        if node is None:
            raise GeometryError(f"no metal{key[1]} of {key[0]} at ({point[0]:.3f}, {point[1]:.3f})")
        return node

    def cells_in(self, key, box):
        """(node, area) of every cell of key inside box."""
        xs, ys, index = self.layers[key]
        i0, i1 = np.searchsorted(xs, [round(box[0], 6), round(box[2], 6)])
        j0, j1 = np.searchsorted(ys, [round(box[1], 6), round(box[3], 6)])
        found = []
        for i in range(i0, i1):
            for j in range(j0, j1):
                if index[i, j] >= 0:
                    found.append((int(index[i, j]), (xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j])))
        if not found:
            raise GeometryError(f"no metal{key[1]} of {key[0]} under the box {box}")
        return found

    def terminal(self, key, box):
        """A node joined to the metal under box, as a resistor's contact is."""
        node = self.node()
        cells = self.cells_in(key, box)
        total = sum(area for _, area in cells)
        for cell, area in cells:
            self.join(node, cell, TERMINAL_CONDUCTANCE * area / total)
        return node

    def solve(self, injections, grounds):
        """Node voltages for currents injected (node: A) with the ground nodes held at 0 V. A part of the network that
        carries current and reaches no ground can't be solved."""
        matrix = scipy.sparse.coo_matrix((self.values, (self.rows, self.columns)), shape=(self.count, self.count)).tocsr()
        current = np.zeros(self.count)
        for node, amps in injections.items():
            current[node] += amps
        grounded = np.zeros(self.count, dtype=bool)
        grounded[list(grounds)] = True
        _, labels = scipy.sparse.csgraph.connected_components(matrix != 0, directed=False)
        reached = set(labels[grounded])
        for node, amps in injections.items():
            if labels[node] not in reached:
                raise GeometryError(f"current injected at node {node} reaches no VSS pin")
        keep = np.isin(labels, list(reached)) & ~grounded
        voltage = np.zeros(self.count)
        free = np.nonzero(keep)[0]
        voltage[free] = scipy.sparse.linalg.spsolve(matrix[free][:, free].tocsc(), current[free])
        return voltage


def return_network(drawn, nets, sheets, vias):
    """The network of the emitter nets of A and B and of VSS, with each segment as a resistor between its terminals."""
    network = Network()
    wanted = [nets["A"], nets["B"], "VSS"]
    for net in wanted:
        for level in range(1, METALS + 1):
            cuts = []
            for via_level in (level - 1, level):
                if 1 <= via_level < METALS:
                    cuts += drawn.shapes(net, via_level, via=True)
            extra = list(cuts)
            if level == 1:
                extra += [pin for segment in drawn.segments for pin, name in segment.pins if name == net]
                extra += [window for unit in drawn.units if unit.terminals.get("E") == net for window in unit.windows]
            network.add_metal((net, level), drawn.shapes(net, level), extra, sheets[f"Metal{level}"])
        for level in range(1, METALS):
            for cut in drawn.shapes(net, level, via=True):
                centre = ((cut[0] + cut[2]) / 2, (cut[1] + cut[3]) / 2)
                ends = [network.find((net, end), centre) for end in (level, level + 1)]
                if None not in ends:  # a cut with no metal on one side joins nothing
                    network.join(*ends, 1 / vias[f"Via{level}"])
    return network


def estimate_returns(drawn, nets, sheets, vias, currents, segment_ohms):
    """Mean potential of the emitter windows of A and B above the VSS pins, in V, with each group's current shared
    equally by its windows and R's current let into VSS at the ground ends of its segments."""
    network = return_network(drawn, nets, sheets, vias)
    injections = {}

    def inject(node, amps):
        injections[node] = injections.get(node, 0.0) + amps

    for group in ("A", "B"):
        windows = [window for unit in drawn.units if unit.group == group for window in unit.windows]
        for window in windows:
            centre = ((window[0] + window[2]) / 2, (window[1] + window[3]) / 2)
            inject(network.cell_at((nets[group], 1), centre), currents[group] / len(windows))
    references = [segment for segment in drawn.segments if segment.group == "R"]
    for segment in drawn.segments:
        if segment.group not in GROUPS:
            continue  # already a finding
        boxes = {name: box for box, name in segment.pins}
        ground = network.terminal(("VSS", 1), boxes["VSS"])
        if segment.group in ("A", "B"):
            top = network.terminal((nets[segment.group], 1), boxes[nets[segment.group]])
            network.join(top, ground, 1 / segment_ohms)
        elif segment.group == "R":
            inject(ground, currents["R"] / len(references))
    grounds = set()
    for level, point in drawn.labels.get("VSS", []):
        grounds.add(network.cell_at(("VSS", level), (point.x, point.y)))
    if not grounds:
        raise GeometryError("VSS carries no label, so the returns have no reference")
    voltage = network.solve(injections, grounds)
    found = {}
    for group in ("A", "B"):
        cells = [network.cell_at((nets[group], 1), ((w[0] + w[2]) / 2, (w[1] + w[3]) / 2))
                 for unit in drawn.units if unit.group == group for w in unit.windows]
        found[group] = float(voltage[cells].mean())
    return found, network.count


def sensitivity(record):
    """dD/dV in 1/V for a voltage in series with one group's emitters, 1/(V_RE + n Vt), at each predicted corner."""
    found = {}
    for corner, values in (record.get("prediction") or {}).items():
        try:
            v_re, degeneration = float(values["v_re"]), float(values["degeneration"])
        except (KeyError, TypeError, ValueError) as error:
            raise GeometryError(f"the sizing's prediction at {corner} can't be read ({error!r})") from error
        if not (math.isfinite(v_re) and math.isfinite(degeneration) and v_re > 0 and degeneration > 1):
            raise GeometryError(f"the sizing's prediction at {corner} has V_RE {v_re} and degeneration {degeneration}")
        found[corner] = 1 / (v_re + v_re / (degeneration - 1))
    if not found:
        raise GeometryError("the sizing predicts no corner")
    return found


def return_error(voltages, slopes, nets=None, limit=RETURN_LIMIT_PCT):
    """D in % from the difference of A's and B's return voltages at the corner where it is largest in size, a higher
    return on A making A carry less, with a finding where it passes limit."""
    difference = voltages["A"] - voltages["B"]
    corner = max(slopes, key=lambda name: (slopes[name], name))
    error = -100 * difference * slopes[corner]
    finding = None
    if abs(error) > limit:
        names = nets or {"A": "A's emitters", "B": "B's emitters"}
        finding = Finding("returns", f"the returns of {names['A']} (A) and {names['B']} (B) differ by "
                                     f"{1e6 * difference:.1f} uV, {error:+.4f} % of D at {corner} (limit {limit:g} %)")
    return corner, error, finding


def read_sizing(path):
    try:
        record = json.loads(Path(path).read_text())
        mirror = record["mirror"]
        current, ohms = float(mirror["input_current"]), float(mirror["segment_ohms"])
    except OSError as error:
        raise GeometryError(f"{path}: can't be read ({error.strerror or error})") from error
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise GeometryError(f"{path}: not a sizing record ({error!r})") from error
    if not (math.isfinite(current) and math.isfinite(ohms) and current > 0 and ohms > 0):
        raise GeometryError(f"{path}: input current {current} A and segment {ohms} ohm are not both positive")
    return record, current, ohms


def check(gds, floorplan, sizing_path, pdk_root=None):
    """Report lines and findings of the whole check."""
    try:
        table = kit.layers(pdk_root=pdk_root)
        wires = kit.interconnect(pdk_root=pdk_root)
    except kit.KitError as error:
        raise GeometryError(str(error)) from error
    plan = Plan.read(floorplan)
    record, input_current, segment_ohms = read_sizing(sizing_path)
    drawn = Drawn(gds, table)

    lines, findings = [f"geometry of {gds} against {floorplan}"], []
    nets, found = classify(drawn)
    findings += found
    counts = {group: sum(unit.group == group for unit in drawn.units) for group in GROUPS + ("D",)}
    lines.append(f"units       A {counts['A']}, B {counts['B']}, R {counts['R']}, dummies {counts['D']}; "
                 f"{len(drawn.segments)} segments")

    found = check_congruence(drawn)
    findings += found
    lines.append(f"windows     {len(found)} emitter windows or segment bodies unlike the others")

    taken, found = place(drawn, plan)
    findings += found
    held, found = check_ring(drawn, plan, taken)
    findings += found
    ring_sites = sum(plan.ring(site) for site in itertools.product(range(plan.rows), range(plan.columns)))
    lines.append(f"ring        {held} of {ring_sites} ring sites hold a dummy with C, B and E on VSS")
    count, found = check_neighbours(drawn, plan, taken)
    findings += found
    lines.append(f"neighbours  {count} active units, {len(found)} missing neighbours")
    found = check_plan(drawn, plan, taken)
    findings += found
    lines.append(f"plan        {len(plan.units)} planned units, {len(found)} differences")

    points = {group: [point for unit in drawn.units if unit.group == group for point in unit.centres()]
              for group in GROUPS}
    if all(points.values()):
        (distance, pair), found = compare_centroids(points, "centroids")
        findings += found
        lines.append(f"centroids   largest distance {1000 * distance:.2f} nm, {pair} (limit {1000 * CENTROID_LIMIT:.0f} nm)")
        (difference, what), found = compare_moments(points, "A", "moments")
        findings += found
        lines.append(f"moments     largest difference {100 * difference:.3f} %, {what} (limit {100 * MOMENT_LIMIT:g} %)")
    else:
        findings.append(Finding("moments", "a group has no emitter window, so no centroid or moment is compared"))

    row = {group: [segment.centre for segment in drawn.segments if segment.group == group] for group in ("A", "B")}
    if all(row.values()):
        (distance, pair), found = compare_centroids(row, "row")
        findings += found
        scale = moments(row["A"])[1][0]
        (difference, what), found = compare_moments(row, "A", "row", scale=scale)
        findings += found
        lines.append(f"row         A and B segments: centroids {1000 * distance:.2f} nm apart, second moments "
                     f"{100 * difference:.3f} % apart ({what})")
    else:
        findings.append(Finding("row", "A or B has no degeneration segment"))

    if "A" in nets and "B" in nets and "R" in nets and all(row.values()):
        currents = {"A": input_current / 2, "B": input_current / 2, "R": input_current}
        voltages, nodes = estimate_returns(drawn, nets, wires.sheet, {name: ohms for name, (_, _, ohms) in
                                                                      wires.via.items()}, currents, segment_ohms)
        corner, error, finding = return_error(voltages, sensitivity(record), {"A": "EA", "B": "EB"})
        lines.append(f"returns     A {1000 * voltages['A']:.4f} mV, B {1000 * voltages['B']:.4f} mV above the VSS pins "
                     f"({nodes} nodes); A - B = {1e6 * (voltages['A'] - voltages['B']):.2f} uV, D {error:+.4f} % at "
                     f"{corner} (limit {RETURN_LIMIT_PCT:g} %)")
        findings += [finding] if finding else []
    else:
        findings.append(Finding("returns", "the groups or their segments can't be told apart, so no return is estimated"))

    found = check_guard(drawn)
    findings += found
    lines.append("guard       " + ("closed on p+ active and on Metal1" if not found else f"{len(found)} findings"))
    return lines, findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m scadiv.geometry",
                                     description="geometry check of the mirror's GDS against its floorplan")
    parser.add_argument("gds")
    parser.add_argument("floorplan")
    parser.add_argument("sizing")
    arguments = parser.parse_args(argv)
    try:
        lines, findings = check(arguments.gds, arguments.floorplan, arguments.sizing)
    except GeometryError as error:
        print(f"geometry: can't check: {error}", file=sys.stderr)
        print("GEOMETRY FAIL (the check could not run)")
        return 2
    print("\n".join(lines))
    for finding in findings:
        print(f"FAIL {finding}")
    print("GEOMETRY PASS" if not findings else f"GEOMETRY FAIL ({len(findings)} findings)")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
