from collections import Counter

import gdstk
import pytest

from scadiv import sizing
from scadiv.layout import bias, draw
from scadiv.layout.draw import Box
from scadiv.layout.pcell import PCells
from tests.conftest import top_cell


@pytest.fixture(scope="module")
def built(tmp_path_factory, pcell_folder):
    folder = tmp_path_factory.mktemp("bias")
    _, sizes = sizing.steering_and_bias(200e-6)
    layout = bias.write(sizes, PCells(pcell_folder / "bias"), folder / "bias.gds")
    top = top_cell(folder / "bias.gds", "bias")
    return sizes, layout, top


def test_every_port_is_labelled(built):
    _, _, top = built
    labels = {label.text: (label.layer, label.texttype) for label in top.labels}
    assert labels == {"IIN": (50, 25), "G1": (50, 25), "G2": (50, 25), "VS": (50, 25), "IB": (50, 25), "VDD": (50, 25),
                      "VSS": (8, 25)}


def test_every_device_is_placed_once(built):
    sizes, _, top = built
    kinds = Counter(reference.cell.name.split("_")[0] for reference in top.references)
    assert kinds == {"npn13G2": sizes.replicas, "nmosHV": 2, "pmosHV": 5, "rppd": 4, "rhigh": 1, "ntap1": 1}


def test_each_net_has_one_track_and_the_tracks_are_apart(built):
    _, layout, _ = built
    assert set(layout.tracks) == {"CR", "IIN", "PG", "VDD", "ER", "G1", "G2", "J", "SU", "VS", "IB", "VSS"}
    # tracks in one row keep the space between their ends, and rows the wide-line space of Metal4
    tracks = list(layout.tracks.values())
    for index, track in enumerate(tracks):
        for other in tracks[index + 1:]:
            if max(other.y0 - track.y1, track.y0 - other.y1) < 0.24:
                assert (track.y0, track.y1) == (other.y0, other.y1)
                assert max(other.x0 - track.x1, track.x0 - other.x1) >= bias.TRACK_SPACE - 1e-6


def test_the_planned_stubs_under_the_channel_are_those_drawn(built):
    _, layout, _ = built
    planned = layout.bottom_stubs(layout.resistors())
    drawn = [(terminal.net, terminal.x) for terminal in layout.terminals["bottom"]]
    assert [net for net, _ in planned] == [net for net, _ in drawn]
    assert [x for _, x in planned] == pytest.approx([x for _, x in drawn], abs=1e-6)


def test_the_bias_is_a_narrow_column(built):
    _, _, top = built
    (x0, y0), (x1, y1) = top.bounding_box()
    assert x1 - x0 <= 50.0 and y1 - y0 <= 75.0


def test_the_pmos_stubs_clear_the_gate_pads_of_the_row_below(built):
    _, layout, _ = built
    upper = [terminal for terminal in layout.terminals["top"] if terminal.pad.y0 > layout.well.y0]
    pads = [terminal.pad for terminal in layout.terminals["top"]
            if terminal.level == 3 and terminal.pad.y1 < layout.well.y0]
    assert upper and pads
    for terminal in upper:
        for pad in pads:
            assert max(pad.x0 - terminal.x, terminal.x - pad.x1) - bias.STUB / 2 >= 0.21 - 1e-6


def test_each_riser_lies_on_its_track_apart_from_the_others(built):
    _, layout, _ = built
    for net, x in layout.risers.items():
        track = layout.tracks[net]
        assert track.x0 <= x - bias.RISER / 2 + 1e-6 and x + bias.RISER / 2 <= track.x1 + 1e-6
    places = sorted(layout.risers.values())
    assert set(layout.risers) == set(bias.PORTS)
    assert all(right - left >= bias.RISER + 0.21 - 1e-6 for left, right in zip(places, places[1:]))


def test_stubs_of_two_nets_closer_than_the_metal3_space_are_refused():
    first = ("G1", Box(0, 0, 0.34, 5))
    for apart in (0.2, 0.0):
        with pytest.raises(ValueError, match="the G1 stub"):
            bias.BiasLayout.check_stubs([first, ("G2", Box(0.34 + apart, 1, 0.68 + apart, 6))])
        with pytest.raises(ValueError, match="the G2 stub"):
            bias.BiasLayout.check_stubs([("G2", Box(0.34 + apart, 1, 0.68 + apart, 6)), first])


def test_stubs_just_at_the_metal3_space_or_of_one_net_pass():
    first = ("G1", Box(0, 0, 0.34, 5))
    bias.BiasLayout.check_stubs([first, ("G2", Box(0.55, 1, 0.89, 6))])
    bias.BiasLayout.check_stubs([first, ("G1", Box(0.2, 1, 0.54, 6))])
    bias.BiasLayout.check_stubs([first, ("G2", Box(0, 5.21, 0.34, 9))])


def test_cuts_stay_on_the_grid_when_their_box_is_centred_off_it():
    cell = gdstk.Cell("cuts")
    draw.contacts(cell, Box(0, 0.0, 0.6, 0.385))
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert x1 - x0 == pytest.approx(draw.CONT_SIZE) and y1 - y0 == pytest.approx(draw.CONT_SIZE)
        assert round(y0 / draw.GRID, 6) == round(y0 / draw.GRID)
