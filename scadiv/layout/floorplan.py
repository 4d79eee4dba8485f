import itertools
from dataclasses import dataclass, field

import numpy as np

# npn13G2 sites with the substrate rings of neighbours shared
PITCH_X = 5.80
PITCH_Y = 6.21
EMITTER_PITCH = 1.85
ROWS = 8

# the slot search tries every choice in every pair of rows at once, which outgrows memory beyond this
MAX_SLOTS_PER_SIDE = 2


@dataclass(frozen=True)
class Unit:
    group: str  # A, B, R or D (dummy)
    row: int
    column: float  # site index of the emitter centroid
    nx: int

    @property
    def x(self):
        """Emitter centroid, um from the centre of site column 0."""
        return self.column * PITCH_X

    @property
    def y(self):
        return self.row * PITCH_Y

    @property
    def origin_x(self):
        """Where the PCell origin (its first emitter) goes."""
        return self.x - (self.nx - 1) * EMITTER_PITCH / 2

    def emitters(self):
        return [(self.origin_x + n * EMITTER_PITCH, self.y) for n in range(self.nx)]


@dataclass
class Floorplan:
    columns: int
    rows: int
    units: list = field(default_factory=list)
    reference_slots: tuple = ()

    def group(self, name):
        return [unit for unit in self.units if unit.group == name]

    @property
    def centre(self):
        return ((self.columns - 1) * PITCH_X / 2, (self.rows - 1) * PITCH_Y / 2)

    def as_dict(self):
        """The record that the geometry check reads: site (0, 0) is the emitter centroid of the lower left dummy at
        the layout's origin, and a unit's column is that of its emitter centroid."""
        return {"columns": self.columns, "rows": self.rows, "pitch_x": PITCH_X, "pitch_y": PITCH_Y,
                "units": [{"group": unit.group, "row": unit.row, "column": unit.column, "nx": unit.nx}
                          for unit in self.units]}


def _active_row(row, interior, slot_offsets, reference_nx):
    """One row: reference slots two sites wide at +-offset about the row centre, A and B alternating in the rest."""
    middle = interior / 2 + 0.5  # site index of the row centre (interior sites are 1..interior)
    units, taken = [], set()
    for offset in slot_offsets:
        for side in (offset, -offset):
            centre = middle + side
            taken |= {centre - 0.5, centre + 0.5}
            units.append(Unit("R", row, centre, reference_nx))
    for column in range(1, interior + 1):
        if column not in taken:
            units.append(Unit("A" if (row + column) % 2 == 0 else "B", row, column, 1))
    return units


def moments(units):
    """Centroid and second moments (xx, yy, xy) of the emitters, um and um2."""
    points = np.array([point for unit in units for point in unit.emitters()])
    centre = points.mean(axis=0)
    delta = points - centre
    return centre, np.array([(delta[:, 0] ** 2).mean(), (delta[:, 1] ** 2).mean(), (delta[:, 0] * delta[:, 1]).mean()])


def moment_error(units_by_group):
    """Largest relative difference of the second moments of B and R against A; xy is taken relative to sqrt(xx yy)."""
    reference = moments(units_by_group["A"])[1]
    scale = np.sqrt(reference[0] * reference[1])
    worst = 0.0
    for name in ("B", "R"):
        other = moments(units_by_group[name])[1]
        worst = max(worst, abs(other[0] / reference[0] - 1), abs(other[1] / reference[1] - 1), abs(other[2] - reference[2]) / scale)
    return worst


def _choose_slots(rows, interior, slots_per_side, reference_nx):
    """Reference slot offsets for each pair of point-mirrored rows, so that R's second moments match A's and B's."""
    middle_pairs = rows // 2
    largest = interior // 2 - 1
    choices = [combo for combo in itertools.combinations(range(1, largest + 1), slots_per_side)
               if all(b - a >= 2 for a, b in zip(combo, combo[1:]))]

    # moment sums of each row pair for each choice, summed over all pairs by broadcasting
    def sums(pair, choice):
        units = _active_row(pair, interior, choice, reference_nx) + _active_row(rows + 1 - pair, interior, choice, reference_nx)
        out = []
        for name in "ABR":
            points = np.array([point for unit in units if unit.group == name for point in unit.emitters()])
            x = points[:, 0] - (interior + 1) / 2 * PITCH_X
            y = points[:, 1] - (rows + 1) / 2 * PITCH_Y
            out += [len(points), (x * x).sum(), (y * y).sum(), (x * y).sum()]
        return out

    table = np.array([[sums(pair, choice) for choice in choices] for pair in range(1, middle_pairs + 1)])
    total = 0
    for pair in range(middle_pairs):
        shape = [1] * middle_pairs
        shape[pair] = len(choices)
        total = total + table[pair].reshape(*shape, 12)
    groups = [total[..., 4 * n:4 * n + 4] for n in range(3)]
    mean = [group[..., 1:] / group[..., :1] for group in groups]
    scale = np.sqrt(mean[0][..., 0] * mean[0][..., 1])
    error = np.max(np.stack([abs(mean[n][..., 0] / mean[0][..., 0] - 1) for n in (1, 2)]
                            + [abs(mean[n][..., 1] / mean[0][..., 1] - 1) for n in (1, 2)]
                            + [abs(mean[n][..., 2] - mean[0][..., 2]) / scale for n in (1, 2)]), axis=0)
    best = np.unravel_index(np.argmin(error), error.shape)
    return tuple(choices[index] for index in best)


def array_shape(units, reference_nx, rows=ROWS):
    """Sites across the active rows and R slots on each side of a row's centre, or ValueError where the array can't be
    drawn."""
    if reference_nx != 4:
        raise ValueError("the array is drawn for reference instances of Nx = 4, two sites wide")
    per_row = 2 * units / rows
    references = 2 * units / reference_nx
    if units <= 0 or per_row != int(per_row) or per_row % 2 or references % (2 * rows):
        raise ValueError(f"{units} units in each of A and B do not fill {rows} rows")
    slots_per_side = int(references // rows // 2)
    if slots_per_side > MAX_SLOTS_PER_SIDE:
        raise ValueError(f"{units} units need {slots_per_side} R slots a side, and the slot search takes at most "
                         f"{MAX_SLOTS_PER_SIDE}")
    return int(per_row) + 4 * slots_per_side, slots_per_side


def mirror_array(units, reference_nx, rows=ROWS):
    """The mirror's sites: A and B with units Nx = 1 instances each, R with the same emitter count in Nx = reference_nx
    instances, all inside a full ring of dummies."""
    interior, slots_per_side = array_shape(units, reference_nx, rows)
    slots = _choose_slots(rows, interior, slots_per_side, reference_nx)

    plan = Floorplan(columns=interior + 2, rows=rows + 2, reference_slots=slots)
    for row in range(1, rows + 1):
        pair = min(row, rows + 1 - row)
        plan.units += _active_row(row, interior, slots[pair - 1], reference_nx)
    for row in range(rows + 2):
        for column in range(interior + 2):
            if row in (0, rows + 1) or column in (0, interior + 1):
                plan.units.append(Unit("D", row, column, 1))
    return plan
