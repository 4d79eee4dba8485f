import json

import gdstk
import klayout.db as db
import numpy as np
import pytest

from scadiv import config, geometry, kit, sizing
from scadiv.layout import floorplan, mirror
from scadiv.layout.pcell import PCells
from tests.conftest import ROOT

I_UNIT = 25e-6  # A in each segment: 100 uA over four in A and B, 200 uA over eight in R


def build(folder, pcell_folder, order=mirror.SEGMENT_ORDER):
    """The default chip's mirror drawn from source, with its floorplan and sizing records."""
    result = sizing.size(kit.load(), config.load(ROOT / "configs" / "default.toml").input_current)
    folder.mkdir(parents=True, exist_ok=True)
    saved = mirror.SEGMENT_ORDER
    mirror.SEGMENT_ORDER = order
    try:
        layout = mirror.write(result.mirror, PCells(pcell_folder / "mirror"), folder / "mirror.gds")
    finally:
        mirror.SEGMENT_ORDER = saved
    (folder / "floorplan.json").write_text(json.dumps(layout.plan.as_dict()))
    (folder / "sizing.json").write_text(json.dumps(result.as_dict()))
    return folder, layout


def run(folder, gds=None):
    return geometry.check(str(gds or folder / "mirror.gds"), str(folder / "floorplan.json"), str(folder / "sizing.json"))


@pytest.fixture(scope="module")
def intact(tmp_path_factory, pcell_folder):
    return build(tmp_path_factory.mktemp("geometry") / "intact", pcell_folder)


@pytest.fixture(scope="module")
def unequal(tmp_path_factory, pcell_folder):
    # B's segments at the two ends of the row, A's moved inwards, both centroids on the centre line
    return build(tmp_path_factory.mktemp("geometry") / "unequal", pcell_folder, "BBRRAARRRRAARRBB")


def edited(folder, name, change):
    """A copy of the intact GDS with change(layout, top) applied."""
    layout = db.Layout()
    layout.read(str(folder / "mirror.gds"))
    change(layout, layout.top_cell())
    path = folder.parent / f"{name}.gds"
    layout.write(str(path))
    return path


def instance_at(layout, top, x, y):
    window = layout.layer(33, 0)
    for instance in top.each_inst():
        region = db.Region(layout.cell(instance.cell_index).begin_shapes_rec(window))
        if not region.is_empty():
            centre = region.transformed(instance.cplx_trans).bbox().center()
            if abs(centre.x * layout.dbu - x) < 0.5 and abs(centre.y * layout.dbu - y) < 0.5:
                return instance
    raise AssertionError(f"no unit at ({x}, {y})")


def remove_site(row, column):
    return lambda layout, top: instance_at(layout, top, column * floorplan.PITCH_X, row * floorplan.PITCH_Y).delete()


def move_site(row, column, nm):
    return lambda layout, top: instance_at(layout, top, column * floorplan.PITCH_X,
                                           row * floorplan.PITCH_Y).transform(db.Trans(nm, 0))


def remove_top_guard(layout, top):
    """Every shape of the top side of the guard ring, on every layer."""
    array_top = (floorplan.ROWS + 1) * floorplan.PITCH_Y
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            box = shape.bbox()
            if not shape.is_text() and box.bottom * layout.dbu > array_top and box.width() * layout.dbu > 100:
                top.shapes(index).erase(shape)


def rules(findings):
    return {finding.rule for finding in findings}


def test_the_intact_mirror_passes(intact):
    lines, findings = run(intact[0])
    assert findings == []
    assert any(line.startswith("ring        68 of 68") for line in lines)
    assert any(line.startswith("guard       closed") for line in lines)


def test_an_edge_dummy_removed(intact):
    lines, findings = run(intact[0], edited(intact[0], "edge", remove_site(0, 7)))
    texts = [str(finding) for finding in findings]
    assert "ring: the ring site at row 0, column 7 holds no unit" in texts
    assert sum("lacks its neighbour at row 0, column 7" in text for text in texts) == 3


def test_a_corner_dummy_removed(intact):
    _, findings = run(intact[0], edited(intact[0], "corner", remove_site(9, 25)))
    texts = [str(finding) for finding in findings]
    assert "ring: the ring site at row 9, column 25 holds no unit" in texts
    # the corner touches one active unit, and only diagonally
    assert [text for text in texts if text.startswith("neighbours")] == [
        "neighbours: the A unit at row 8, column 24 lacks its neighbour at row 9, column 25"]


def test_a_guard_ring_side_removed(intact):
    _, findings = run(intact[0], edited(intact[0], "guard", remove_top_guard))
    texts = [str(finding) for finding in findings]
    assert "guard: the guard ring is not closed on Activ and pSD around the array" in texts
    assert "guard: the guard ring is not closed on Metal1 around the array" in texts


@pytest.mark.parametrize("nm, fails", [(20, True), (3, True), (2, False)])
def test_a_unit_moved(intact, nm, fails):
    # 3 nm is just past the half grid of 2.5 nm that a unit may lie off its site, 2 nm just inside
    _, findings = run(intact[0], edited(intact[0], f"moved{nm}", move_site(4, 3, nm)))
    texts = [str(finding) for finding in findings]
    assert (f"sites: the B unit at ({3 * floorplan.PITCH_X + nm / 1000:.3f}, {4 * floorplan.PITCH_Y:.3f}) lies "
            f"{nm:.1f} nm off its site (row 4, column 3)" in texts) == fails
    assert len(texts) == (1 if fails else 0)


def test_segments_moved_to_the_row_ends(unequal):
    lines, findings = run(unequal[0])
    assert rules(findings) == {"row", "returns"}
    returns = next(finding for finding in findings if finding.rule == "returns")
    assert "EA (A) and EB (B)" in returns.text


def private_copy(layout, top, instance, name):
    """The instance's cell copied, so that an edit reaches this instance alone."""
    copy = layout.create_cell(name)
    copy.copy_shapes(layout.cell(instance.cell_index))
    instance.cell_index = copy.cell_index()
    return copy


def erase(cell, layer, near=None):
    index = cell.layout().layer(*layer)
    for shape in list(cell.shapes(index).each()):
        if near is None or near(shape.bbox()):
            cell.shapes(index).erase(shape)


def test_a_dummy_collector_without_contact(intact):
    def change(layout, top):
        cell = private_copy(layout, top, instance_at(layout, top, 7 * floorplan.PITCH_X, 0), "no_contact")
        erase(cell, (6, 0), lambda box: box.center().y > 0)  # the collector's Cont bar, above the emitter
    _, findings = run(intact[0], edited(intact[0], "no_contact", change))
    texts = [str(finding) for finding in findings]
    assert "units: the unit at (40.600, 0.000): collector pin has no contact" in texts
    assert any(text.startswith("ring: the ring site at row 0, column 7 holds a unit") for text in texts)


def test_an_emitter_cut_from_its_plate(intact):
    # the first of the four emitters of an R unit loses the Via1 cuts up to the emitter plate
    def change(layout, top):
        cell = private_copy(layout, top, instance_at(layout, top, 13.5 * floorplan.PITCH_X, floorplan.PITCH_Y), "cut")
        erase(cell, (19, 0), lambda box: abs(box.center().x) < 400)
    _, findings = run(intact[0], edited(intact[0], "cut", change))
    assert "units: the unit at (78.300, 6.210): emitter windows lie on more than one net or off Metal1" in map(str, findings)


def test_a_wider_emitter_window(intact):
    def change(layout, top):
        cell = private_copy(layout, top, instance_at(layout, top, 5 * floorplan.PITCH_X, 2 * floorplan.PITCH_Y), "wide")
        index = layout.layer(33, 0)
        for shape in list(cell.shapes(index).each()):
            shape.box = shape.bbox().enlarged(35, 0)
    _, findings = run(intact[0], edited(intact[0], "wide", change))
    assert [str(finding) for finding in findings] == [
        "windows: the unit at (29.000, 12.420) has an emitter window of 0.14 by 0.9 um, the others 0.07 by 0.9 um"]


def test_a_segment_without_contact(intact):
    def change(layout, top):
        polyres = layout.layer(128, 0)
        segments = [instance for instance in top.each_inst()
                    if not db.Region(layout.cell(instance.cell_index).begin_shapes_rec(polyres)).is_empty()]
        first = min(segments, key=lambda instance: instance.bbox().left)
        erase(private_copy(layout, top, first, "open"), (6, 0))
    _, findings = run(intact[0], edited(intact[0], "open", change))
    assert "segments" in rules(findings) and "returns" in rules(findings)


def test_guard_sides_that_meet_at_a_point(intact):
    def change(layout, top):
        index = layout.layer(1, 0)
        shapes = list(top.shapes(index).each())
        upper = max(shapes, key=lambda shape: shape.bbox().bottom)
        left = min(shapes, key=lambda shape: shape.bbox().left if shape.bbox().height() > shape.bbox().width() else 1e12)
        upper.box = db.Box(left.bbox().right, upper.bbox().bottom, upper.bbox().right, upper.bbox().top)
    _, findings = run(intact[0], edited(intact[0], "point", change))
    assert [str(finding) for finding in findings] == [
        "guard: the guard ring is not closed on Activ and pSD around the array"]


def test_slanted_metal_in_a_return_is_refused(intact):
    def change(layout, top):
        points = [db.DPoint(72.0, -1.0), db.DPoint(73.0, -1.0), db.DPoint(72.5, 0.0)]  # out of the bottom of B's Metal4 comb
        top.shapes(layout.layer(50, 0)).insert(db.DPolygon(points))
    with pytest.raises(geometry.GeometryError, match="slanted edges"):
        run(intact[0], edited(intact[0], "slanted", change))


def test_a_label_on_two_nets_is_refused(intact):
    def change(layout, top):
        top.shapes(layout.layer(8, 0)).insert(db.DBox(60.0, -30.0, 61.0, -29.0))
        top.shapes(layout.layer(8, 25)).insert(db.DText("VSS", 60.5, -29.5))
    with pytest.raises(geometry.GeometryError, match="the label VSS sits on two pieces"):
        run(intact[0], edited(intact[0], "label", change))


@pytest.mark.parametrize("name, change, message", [
    ("sizing.json", lambda record: record["mirror"].update(input_current=float("nan")), "not both positive"),
    ("sizing.json", lambda record: record["mirror"].update(segment_ohms=0.0), "not both positive"),
    ("sizing.json", lambda record: record["prediction"]["fast_hot"].update(v_re=float("nan")), "V_RE nan"),
    ("floorplan.json", lambda record: record["units"].append(record["units"][0]), "lists a site twice"),
    ("floorplan.json", lambda record: record.update(pitch_x=float("nan")), "not a finite"),
], ids=["current-nan", "ohms-zero", "v_re-nan", "site-twice", "pitch-nan"])
def test_an_unusable_value(intact, tmp_path, name, change, message):
    for other in ("mirror.gds", "floorplan.json", "sizing.json"):
        (tmp_path / other).write_bytes((intact[0] / other).read_bytes())
    record = json.loads((tmp_path / name).read_text())
    change(record)
    (tmp_path / name).write_text(json.dumps(record))
    with pytest.raises(geometry.GeometryError, match=message):
        run(tmp_path)


def test_a_garbled_gds(intact, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes((intact[0] / "mirror.gds").read_bytes()[:5000])
    with pytest.raises(geometry.GeometryError, match="can't be read as GDS"):
        run(intact[0], garbled)


@pytest.mark.parametrize("name", ["mirror.gds", "floorplan.json", "sizing.json"])
def test_a_missing_file(intact, tmp_path, name):
    for other in ("mirror.gds", "floorplan.json", "sizing.json"):
        if other != name:
            (tmp_path / other).write_bytes((intact[0] / other).read_bytes())
    with pytest.raises(geometry.GeometryError, match="no such file|can't be read"):
        run(tmp_path)


@pytest.mark.parametrize("name, text, message", [
    ("floorplan.json", "{", "not JSON"),
    ("floorplan.json", '{"columns": 26}', "not a floorplan"),
    ("sizing.json", '{"mirror": {}}', "not a sizing record"),
])
def test_a_garbled_record(intact, tmp_path, name, text, message):
    for other in ("mirror.gds", "floorplan.json", "sizing.json"):
        (tmp_path / other).write_bytes((intact[0] / other).read_bytes())
    (tmp_path / name).write_text(text)
    with pytest.raises(geometry.GeometryError, match=message):
        run(tmp_path)


def test_the_command_fails_when_it_can_not_run(tmp_path, capsys):
    assert geometry.main([str(tmp_path / "none.gds"), str(tmp_path / "none.json"), str(tmp_path / "none.json")]) == 2
    assert capsys.readouterr().out.strip().endswith("GEOMETRY FAIL (the check could not run)")


# the limits, and the worst of unequal values in both orders
def square(offset=(0.0, 0.0), stretch=1.0):
    return [(x * stretch + offset[0], y + offset[1]) for x, y in [(-1, -1), (1, -1), (-1, 1), (1, 1)]]


@pytest.mark.parametrize("nm, fails", [(11, True), (9, False)])
def test_centroid_limit(nm, fails):
    _, findings = geometry.compare_centroids({"A": square(), "B": square((nm / 1000, 0))}, "centroids")
    assert bool(findings) == fails


@pytest.mark.parametrize("stretch, fails", [(1.0051, True), (1.0049, False)])
def test_moment_limit(stretch, fails):
    # xx grows with the square of the stretch: 1.0051 gives 1.02 %, 1.0049 gives 0.98 %
    _, findings = geometry.compare_moments({"A": square(), "B": square(stretch=stretch)}, "A", "moments")
    assert bool(findings) == fails


@pytest.mark.parametrize("order", [("B", "R"), ("R", "B")])
def test_the_worst_centroid_and_moment_are_named(order):
    shifted = {order[0]: square((0.005, 0)), order[1]: square((0.020, 0))}
    (distance, pair), findings = geometry.compare_centroids({"A": square(), **shifted}, "centroids")
    assert distance == pytest.approx(0.020)
    assert pair == f"A against {order[1]}"
    assert len(findings) == 2  # A against the far group, and the near group against the far one

    stretched = {order[0]: square(stretch=1.002), order[1]: square(stretch=1.02)}
    (difference, what), findings = geometry.compare_moments({"A": square(), **stretched}, "A", "moments")
    assert difference == pytest.approx(1.02 ** 2 - 1)
    assert what == f"{order[1]} against A in xx"
    assert [finding.text.split()[5] for finding in findings] == [order[1]]


@pytest.mark.parametrize("microvolts, fails", [(80.0, True), (78.0, False)])
def test_return_limit(microvolts, fails):
    # at 1/(V_RE + n Vt) = 3.8 per V, 0.03 % of D is 78.9 uV
    slopes = {"fast_hot": 3.8}
    _, error, finding = geometry.return_error({"A": microvolts * 1e-6, "B": 0.0}, slopes)
    assert error == pytest.approx(-100 * microvolts * 1e-6 * 3.8)
    assert (finding is not None) == fails


@pytest.mark.parametrize("higher", ["A", "B"])
def test_the_return_error_has_the_sign_of_the_lower_return(higher):
    voltages = {"A": 0.0, "B": 0.0}
    voltages[higher] = 200e-6
    _, error, finding = geometry.return_error(voltages, {"typical": 3.6, "fast_hot": 3.8})
    assert error == pytest.approx((-1 if higher == "A" else 1) * 100 * 200e-6 * 3.8)
    assert finding is not None


@pytest.mark.parametrize("corners", [("typical", "fast_hot"), ("fast_hot", "typical")])
def test_the_steepest_corner_is_taken(corners):
    slopes = dict(zip(corners, (3.6, 3.8)))
    corner, _, _ = geometry.return_error({"A": 1e-4, "B": 0.0}, slopes)
    assert corner == corners[1]


def test_sensitivity_from_the_prediction():
    # V_RE = 0.25 V and a degeneration factor 1 + V_RE/(n Vt) of 10.5 give n Vt = 26.3 mV
    slopes = geometry.sensitivity({"prediction": {"typical": {"v_re": 0.25, "degeneration": 10.5}}})
    assert slopes["typical"] == pytest.approx(1 / (0.25 + 0.25 / 9.5))
    with pytest.raises(geometry.GeometryError):
        geometry.sensitivity({"prediction": {"typical": {"v_re": 0.25}}})


# the return estimate against a hand calculation from the drawn squares
def by_hand(layout, wires):
    """A - B of the mean potentials at the segments' emitter ends on the metal4 combs, and at their VSS ends on the
    bottom side of the guard ring, each segment carrying I_UNIT. Each comb is a strip of RESISTOR_BUS width fed at its
    metal5 bus; a tap draws its current along the strip from the feed, so two taps on the same side of the feed share
    the strip up to the nearer one. The guard's bottom side is Metal1 of GUARD_WIDTH beside the Metal2 VSS bus, 0.2 um
    narrower, joined along their length, and carries every segment's current to the left."""
    cell = layout.cell_of(layout.segment_cell)
    (x0, _), (x1, _) = cell.bounding_box()
    pins = sorted(mirror._pins(cell)[8], key=lambda box: box.x0)
    taps = []
    for segment in layout.segments():
        middle = (x0 + x1) / 2
        if segment.flipped:
            ends = [segment.x + middle - box.centre[0] for box in pins]
        else:
            ends = [segment.x - middle + box.centre[0] for box in pins]
        taps.append((segment.group, *ends))

    comb = {}
    for group, net, side in (("A", "EA", "left"), ("B", "EB", "right")):
        feed = layout.bus_x(net, side)
        low, high = mirror.RESISTOR_BUS[net]
        ohms_per_um = wires.sheet["Metal4"] / (high - low)
        distances = [top - feed for name, top, _ in taps if name == group]
        potential = [sum(I_UNIT * ohms_per_um * min(abs(d), abs(e)) for e in distances if d * e > 0) for d in distances]
        comb[group] = np.mean(potential)

    ohms_per_um = 1 / (mirror.GUARD_WIDTH / wires.sheet["Metal1"] + (mirror.GUARD_WIDTH - 0.2) / wires.sheet["Metal2"])
    grounds = [ground for _, _, ground in taps]
    vss = {group: np.mean([sum(I_UNIT * ohms_per_um * min(ground, other) for other in grounds)
                           for name, _, ground in taps if name == group]) for group in "AB"}
    return comb["A"] - comb["B"], vss["A"] - vss["B"]


def estimate(folder, scale):
    table, wires = kit.layers(), kit.interconnect()
    drawn = geometry.Drawn(folder / "mirror.gds", table)
    nets, findings = geometry.classify(drawn)
    assert findings == []
    sheets = {name: value * scale.get(name, 1.0) for name, value in wires.sheet.items()}
    vias = {name: ohms for name, (_, _, ohms) in wires.via.items()}
    segment_ohms = json.loads((folder / "sizing.json").read_text())["mirror"]["segment_ohms"]
    voltages, _ = geometry.estimate_returns(drawn, nets, sheets, vias, {"A": 4 * I_UNIT, "B": 4 * I_UNIT, "R": 8 * I_UNIT},
                                            segment_ohms)
    return voltages["A"] - voltages["B"]


def test_returns_against_the_drawn_squares(unequal):
    """The share of each metal in A - B is the change when that metal's sheet resistance is doubled; the segments'
    10 kohm keep the split of the current fixed to far better than the 3 % compared here."""
    folder, layout = unequal
    comb, vss = by_hand(layout, kit.interconnect())
    base = estimate(folder, {})
    metal4 = estimate(folder, {"Metal4": 2.0}) - base
    guard = estimate(folder, {"Metal1": 2.0, "Metal2": 2.0}) - base
    assert comb == pytest.approx(153e-6, rel=0.01)  # the figures of doc/geometry.rst
    assert metal4 == pytest.approx(comb, rel=0.03)
    assert guard == pytest.approx(vss, rel=0.03)


def feed_layout(path, placements=((10.0, 5.0),), label=(15.0, 7.0)):
    """A top cell with the mirror placed at each point and a VSS label on Metal2 text where given."""
    library = gdstk.Library("scadiv", unit=1e-6, precision=1e-9)
    mirror = gdstk.Cell("mirror")
    mirror.add(gdstk.rectangle((0, 0), (20, 4), layer=10, datatype=0))
    top = gdstk.Cell("divider")
    for origin in placements:
        top.add(gdstk.Reference(mirror, origin))
    if label:
        top.add(gdstk.Label("VSS", label, layer=10, texttype=25))
    library.add(top, mirror)
    library.write_gds(str(path))
    return path


def test_the_feed_is_read_in_the_mirrors_coordinates(tmp_path):
    (level, point), = geometry.feed_points(feed_layout(tmp_path / "top.gds"), kit.layers())
    assert level == 2 and (point.x, point.y) == pytest.approx((5.0, 2.0))


@pytest.mark.parametrize("placements, label, message", [
    (((10.0, 5.0),), None, "carries no VSS label"),
    (((10.0, 5.0), (40.0, 5.0)), (15.0, 7.0), "holds 2 instances of mirror"),
    ((), (15.0, 7.0), "the top cells are"),
])
def test_a_feed_that_cant_be_placed_fails(tmp_path, placements, label, message):
    path = feed_layout(tmp_path / "top.gds", placements, label)
    with pytest.raises(geometry.GeometryError, match=message):
        geometry.feed_points(path, kit.layers())


def test_a_missing_feed_layout_fails(tmp_path):
    with pytest.raises(geometry.GeometryError, match="no such file"):
        geometry.feed_points(tmp_path / "none.gds", kit.layers())
