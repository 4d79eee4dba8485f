from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

METALS = 5


class GeometryError(RuntimeError):
    """An input that can't be read; the check can't run, which is a failure."""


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


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


class Drawn:
    """The mirror as drawn: its units and segments with the nets of their terminals."""

    def __init__(self, path, layer_table):
        self.path = Path(path)
        self.table = layer_table
        self.layout = read_gds(self.path)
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


def read_gds(path):
    """A layout read from path; a missing file or one that is not GDS can't be checked."""
    if not Path(path).is_file():
        raise GeometryError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GeometryError(f"{path}: can't be read as GDS ({str(error).strip()[:200]})") from error
    return layout


def feed_points(path, layer_table, name="mirror"):
    """The VSS labels of the top cell of a layout that holds the mirror once, as (metal level, point) in the mirror's
    own coordinates: where the cell above feeds the mirror's VSS."""
    path = Path(path)
    layout = read_gds(path)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise GeometryError(f"{path}: the top cells are {[cell.name for cell in tops]}, not one")
    top = tops[0]

    placements = []
    found = top.begin_instances_rec()
    while not found.at_end():
        if found.inst_cell().name == name:
            placements.append(found.dtrans() * found.current_inst_element().inst().dcplx_trans)
        found.next()
    if len(placements) != 1:
        raise GeometryError(f"{path}: {top.name} holds {len(placements)} instances of {name}, not one")
    inverse = placements[0].inverted()

    points = []
    for level in range(1, METALS + 1):
        key = f"Metal{level}.text"
        if key not in layer_table:
            raise GeometryError(f"the kit names no layer {key}")
        index = layout.find_layer(*layer_table[key])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string == "VSS":
                points.append((level, inverse * shape.dtext.position()))
    if not points:
        raise GeometryError(f"{path}: {top.name} carries no VSS label on Metal1 to Metal{METALS}")
    return points
