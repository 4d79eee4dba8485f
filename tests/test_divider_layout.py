from collections import Counter

import gdstk
import pytest

from scadiv import config, kit, sizing
from scadiv.layout import bias, clock, core, divider, mirror, steering
from scadiv.layout.pcell import PCells
from tests.conftest import ROOT, top_cell


@pytest.fixture(scope="module")
def built(pcell_folder, tmp_path_factory):
    first = sizing.size(kit.load(), config.load(ROOT / "configs" / "default.toml").input_current).mirror
    pcells = PCells(pcell_folder / "divider")
    steering_sizes, bias_sizes = sizing.steering_and_bias(first.input_current)
    parts = []
    for layout in (mirror.MirrorLayout(first, pcells), steering.SteeringLayout(steering_sizes, pcells),
                   bias.BiasLayout(bias_sizes, pcells)):
        layout.build()
        parts.append(layout)
    folder = tmp_path_factory.mktemp("divider")
    core_layout = core.write(*parts, folder / "core.gds")
    clock_layout = clock.write(sizing.BINDING_CLOCK, pcells, folder / "clock.gds")
    layout = divider.write(core_layout, clock_layout, folder / "divider.gds")
    return layout, top_cell(folder / "divider.gds", "divider")


def test_every_port_is_labelled_in_the_top_cell(built):
    _, top = built
    labels = {label.text: (label.layer, label.texttype) for label in top.labels}
    assert labels == {"CLK": (50, 25), "EN": (50, 25), "VDDL": (50, 25), "IIN": (67, 25), "OUT3": (10, 25),
                      "OUT4": (10, 25), "VDD": (50, 25), "VSS": (10, 25)}


def test_vss_is_fed_on_the_mirrors_centre_line(built):
    layout, top = built
    guard = layout.core.mirror.guard_box
    (vss,) = [label for label in top.labels if label.text == "VSS"]
    assert vss.origin[0] == pytest.approx((guard.x0 + guard.x1) / 2, abs=0.005)
    assert guard.y0 - mirror.GUARD_WIDTH < vss.origin[1] < guard.y0


def test_the_core_and_the_clock_are_placed_once_each(built):
    _, top = built
    assert Counter(reference.cell.name for reference in top.references) == {"core": 1, "clock": 1}


def test_the_clock_stays_within_the_cores_width(built):
    layout, top = built
    (core_x0, _), (core_x1, _) = layout.core.cell.bounding_box()
    (clock_x0, _), (clock_x1, _) = next(reference for reference in top.references
                                        if reference.cell.name == "clock").bounding_box()
    assert core_x0 <= clock_x0 and clock_x1 <= core_x1


def test_the_clock_is_beside_the_steering_inside_the_cores_box(built):
    layout, top = built
    core = layout.core
    steering, bias = core.in_steering(core.steering.ring), core.in_bias(core.bias.ring)
    clock = layout.in_clock(layout.clock.ring)
    assert clock.x0 - steering.x1 >= divider.CLOCK_GAP - 1e-6
    assert clock.y0 - bias.y1 >= divider.CLOCK_GAP - 1e-6
    assert clock.y1 <= steering.y1
    assert top.bounding_box() == core.cell.bounding_box()


def runs_and_vias(top):
    runs = top.get_polygons(layer=126, datatype=0, depth=0)
    vias = [polygon.bounding_box() for polygon in top.get_polygons(layer=125, datatype=0, depth=0)]
    return runs, vias


def test_each_topmetal_run_keeps_its_space_and_ends_on_two_vias(built):
    _, top = built
    runs, vias = runs_and_vias(top)
    assert len(runs) == 3 and len(vias) == 6
    for polygon in runs:
        # an arm narrower than the rule's 1.64 um vanishes when shrunk by half of it
        assert len(gdstk.offset(polygon, -0.815)) == 1
        centres = [((a + c) / 2, (b + d) / 2) for (a, b), (c, d) in vias]
        assert sum(polygon.contain_all(centre) for centre in centres) == 2
    for index, polygon in enumerate(runs):
        for other in runs[index + 1:]:
            assert not gdstk.boolean(gdstk.offset(polygon, 0.815), gdstk.offset(other, 0.815), "and")


def test_a_run_turns_at_most_once(built):
    _, top = built
    runs, _ = runs_and_vias(top)
    assert all(len(polygon.points) <= 6 for polygon in runs)


def test_the_clock_goes_over_the_steering_where_the_core_leaves_no_room(built, monkeypatch):
    layout, _ = built
    monkeypatch.setattr(divider.DividerLayout, "beside", lambda self: [])
    fallback = divider.DividerLayout(layout.core, layout.clock)
    top = fallback.build()
    steering = layout.core.in_steering(layout.core.steering.ring)
    clock = fallback.in_clock(layout.clock.ring)
    assert clock.y0 - steering.y1 == pytest.approx(divider.CLOCK_GAP)
    runs, vias = runs_and_vias(top)
    assert len(runs) == 3 and len(vias) == 6


def test_a_clock_with_no_room_to_land_is_refused(built, monkeypatch):
    layout, _ = built
    monkeypatch.setattr(divider, "OFFSETS", ())
    with pytest.raises(ValueError, match="the clock finds no place beside or over the steering"):
        divider.DividerLayout(layout.core, layout.clock).build()
