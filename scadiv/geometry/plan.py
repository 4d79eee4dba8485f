import itertools
import json
import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

from scadiv.geometry.reading import GeometryError

SITE_TOLERANCE = 0.0025  # um, half the 5 nm grid of the kit
CENTROID_LIMIT = 0.010  # um
MOMENT_LIMIT = 0.01  # relative
GUARD_NECK = 0.15  # um, the narrowest guard ring that counts as joined, the kit's least Activ width

COLLECTOR_NETS = {"CA": "A", "CB": "B", "IIN": "R"}
GROUPS = ("A", "B", "R")


@dataclass
class Finding:
    rule: str
    text: str

    def __str__(self):
        return f"{self.rule}: {self.text}"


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
