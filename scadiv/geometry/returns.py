import json
import math
from pathlib import Path

import numpy as np
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg

from scadiv.geometry.plan import GROUPS, Finding
from scadiv.geometry.reading import METALS, GeometryError

RETURN_LIMIT_PCT = 0.03  # % of D
TERMINAL_CONDUCTANCE = 1e3  # S, from a resistor's terminal metal into its body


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


def estimate_returns(drawn, nets, sheets, vias, currents, segment_ohms, feeds=None):
    """Mean potential of the emitter windows of A and B above the VSS pins, in V, with each group's current shared
    equally by its windows and R's current let into VSS at the ground ends of its segments. The pins are the mirror's
    own VSS labels, or feeds, (level, point) in the mirror's coordinates, where the cell above feeds VSS."""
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
    for level, point in drawn.labels.get("VSS", []) if feeds is None else feeds:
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
