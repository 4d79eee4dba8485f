from collections import Counter

import pytest

from scadiv import config, kit, sizing
from scadiv.layout import bias, core, mirror, steering
from scadiv.layout.pcell import PCells
from tests.conftest import ROOT, top_cell


@pytest.fixture(scope="module")
def parts(pcell_folder):
    first = sizing.size(kit.load(), config.load(ROOT / "configs" / "default.toml").input_current).mirror
    pcells = PCells(pcell_folder / "core")
    steering_sizes, bias_sizes = sizing.steering_and_bias(first.input_current)
    mirror_layout = mirror.MirrorLayout(first, pcells)
    mirror_layout.build()
    steering_layout = steering.SteeringLayout(steering_sizes, pcells)
    steering_layout.build()
    bias_layout = bias.BiasLayout(bias_sizes, pcells)
    bias_layout.build()
    return mirror_layout, steering_layout, bias_layout


@pytest.fixture(scope="module")
def built(parts, tmp_path_factory):
    path = tmp_path_factory.mktemp("core") / "core.gds"
    layout = core.write(*parts, path)
    top = top_cell(path, "core")
    return layout, top


def test_every_port_is_labelled_in_the_top_cell(built):
    _, top = built
    labels = {label.text: (label.layer, label.texttype) for label in top.labels}
    assert labels == {"SWA": (50, 25), "SWB": (30, 25), "OUT3": (10, 25), "OUT4": (10, 25), "IIN": (67, 25),
                      "VDD": (50, 25), "VSS": (8, 25), "A3": (50, 25), "A4": (50, 25), "GL3": (30, 25),
                      "GL4": (30, 25)}


def test_the_regulators_outputs_stay_apart_from_the_lower_gates(built):
    layout, _ = built
    pins = {net: layout.in_steering(layout.steering.pins[net][1]) for net in ("A3", "A4", "GL3", "GL4")}
    for output, gate in (("A3", "GL3"), ("A4", "GL4")):
        a, g = pins[output], pins[gate]
        assert a.y0 > g.y1 or a.y1 < g.y0 or a.x0 > g.x1 or a.x1 < g.x0


def test_the_three_subcells_are_placed_once_each(built):
    _, top = built
    assert Counter(reference.cell.name for reference in top.references) == {"mirror": 1, "steering": 1, "bias": 1}


def test_the_collector_risers_mirror_each_other_about_the_centre_line(built):
    layout, top = built
    guard = layout.mirror.guard_box
    centre = (guard.x0 + guard.x1) / 2
    risers = sorted(round(((x0 + x1) / 2 - centre), 3) for (x0, y0), (x1, y1) in
                    (polygon.bounding_box() for polygon in top.get_polygons(layer=67, datatype=0, depth=0))
                    if y1 > layout.steering_at[1] + layout.steering.ring.y0)
    # CA and CB risers into the steering, and the G1 and G2 risers either side of the centre line; VS, IB and VDD rise
    # from the bias to their rows beside the steering and again from there, right of them
    line = layout.steering.pins["CA"][1]
    central = [x for x in risers if abs(x) <= max(-line.x0, line.x1)]
    assert len(central) == 4 and len(risers) == 10
    assert central[0] == -central[-1]
    assert central[1] == -central[2] == -core.G_OFFSET


def test_the_steering_is_no_wider_than_the_mirror(built):
    layout, _ = built
    ring = layout.in_steering(layout.steering.ring)
    guard = layout.mirror.guard_box.grown(mirror.GUARD_WIDTH)
    assert guard.x0 <= ring.x0 and ring.x1 <= guard.x1


def test_the_bias_widens_the_core_by_at_most_50_um(built):
    layout, top = built
    (_, _), (x1, _) = top.bounding_box()
    assert x1 - layout.mirror.guard_box.grown(mirror.GUARD_WIDTH).x1 <= 50.0


def test_the_column_over_the_bias_is_free_right_of_the_supply_risers(built):
    layout, top = built
    ring = layout.in_steering(layout.steering.ring)
    edge = ring.x1 + core.SUPPLY_SPACE + len(core.SUPPLIES) * core.ROW_PITCH
    _, high = layout.row(2 + len(core.SUPPLIES))
    drawn = [polygon.bounding_box() for polygon in top.polygons]
    assert drawn and not [box for box in drawn if box[1][0] > edge and box[1][1] > high + 1e-6]


def test_a_bias_taller_than_the_guard_is_refused(parts, tmp_path):
    mirror_layout, steering_layout, bias_layout = parts
    tall = bias.BiasLayout(bias_layout.sizes, bias_layout.pcells)
    tall.build()
    guard = mirror_layout.guard_box.grown(mirror.GUARD_WIDTH)
    tall.ring = tall.ring.grown(0, guard.height / 2)
    with pytest.raises(ValueError, match="below the mirror's guard ring"):
        core.CoreLayout(mirror_layout, steering_layout, tall).build()
