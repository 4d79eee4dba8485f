from collections import Counter

import gdstk
import pytest

from scadiv import sizing
from scadiv.layout import mos, steering
from scadiv.layout.draw import Box
from scadiv.layout.pcell import PCells
from tests.conftest import top_cell


@pytest.fixture(scope="module")
def built(tmp_path_factory, pcell_folder):
    folder = tmp_path_factory.mktemp("steering")
    sizes, _ = sizing.steering_and_bias(200e-6)
    layout = steering.write(sizes, PCells(pcell_folder / "steering"), folder / "steering.gds")
    top = top_cell(folder / "steering.gds", "steering")
    return layout, top


def test_every_port_is_labelled(built):
    _, top = built
    labels = {label.text: (label.layer, label.texttype) for label in top.labels}
    assert labels == {"CA": (30, 25), "CB": (50, 25), "SWA": (50, 25), "SWB": (30, 25), "G1": (50, 25),
                      "G2": (30, 25), "VS": (50, 25), "IB": (50, 25), "A3": (50, 25), "A4": (50, 25), "GL3": (30, 25),
                      "GL4": (30, 25), "OUT3": (10, 25), "OUT4": (10, 25), "VDD": (50, 25), "VSS": (8, 25)}


def test_every_device_is_placed_once(built):
    _, top = built
    kinds = Counter(reference.cell.name.split("_")[0] for reference in top.references)
    # four switches, four cascodes, two regulators of eleven with three NWells each, and the three bias devices; each
    # regulator's two sinks are drawn a finger at a time
    fingers = sizing.REGULATOR.sink.ng
    assert kinds == {"nmosHV": 4 + 4 + 2 * (3 + 2 * fingers) + 2, "pmosHV": 2 * 6 + 1, "ntap1": 2 * 3}


def test_the_halves_mirror_each_other(built):
    layout, _ = built
    pairs = [("XL3", "XL4"), ("XU3", "XU4"), ("XSA3", "XSB4"), ("XSB3", "XSA4"), ("XBN", "XBC")]
    pairs += [(f"XR3.{name}", f"XR4.{name}") for name in ("XT", "XPV", "XPS", "XNV", "XNS", "XCV", "XCS", "XLV", "XLS",
                                                           "XK", "XC")]
    for left, right in pairs:
        a, b = layout.devices[left], layout.devices[right]
        assert a.active.x0 == pytest.approx(-b.active.x1) and a.active.y0 == pytest.approx(b.active.y0), (left, right)
        assert a.gate.x0 == pytest.approx(-b.gate.x1) and a.gate.y0 == pytest.approx(b.gate.y0), (left, right)


def wells(top):
    return [Box(*polygon.bounding_box()[0], *polygon.bounding_box()[1]) for polygon in top.polygons
            if (polygon.layer, polygon.datatype) == steering.NWELL]


def inside(inner, outer, margin=0.0):
    return (inner.x0 - outer.x0 >= margin - 1e-6 and outer.x1 - inner.x1 >= margin - 1e-6
            and inner.y0 - outer.y0 >= margin - 1e-6 and outer.y1 - inner.y1 >= margin - 1e-6)


def test_the_wells_and_their_ties_mirror_each_other(built):
    _, top = built
    boxes = {(box.x0, box.y0, box.x1, box.y1) for box in wells(top)}
    assert boxes == {(-x1, y0, -x0, y1) for x0, y0, x1, y1 in boxes}
    ties = {tuple(round(value, 3) for corner in reference.bounding_box() for value in corner)
            for reference in top.references if reference.cell.name.startswith("ntap1")}
    assert ties == {(-x1, y0, -x0, y1) for x0, y0, x1, y1 in ties}


@pytest.mark.parametrize("side", ["3", "4"])
def test_the_clamp_sits_alone_in_a_well_tied_to_the_output(built, side):
    layout, top = built
    clamp = layout.devices[f"XR{side}.XK"].active
    boxes = wells(top)
    own = [box for box in boxes if inside(clamp, box)]
    assert len(own) == 1
    well = own[0]
    assert inside(clamp, well, steering.WELL_OVER)
    others = [device.active for name, device in layout.devices.items() if name != f"XR{side}.XK"]
    assert not any(inside(active, well) for active in others)
    for box in boxes:
        if box is not well:
            gap = max(box.x0 - well.x1, well.x0 - box.x1, box.y0 - well.y1, well.y0 - box.y1)
            assert gap >= steering.WELL_SPACE - 1e-6

    ties = [Box(*reference.bounding_box()[0], *reference.bounding_box()[1]) for reference in top.references
            if reference.cell.name.startswith("ntap1")]
    assert len([tie for tie in ties if inside(tie, well)]) == 1
    tie = next(tie for tie in ties if inside(tie, well))
    nets = [terminal.net for row in layout.terminals.values() for terminal in row
            if terminal.level == 1 and inside(terminal.pad, tie)]
    assert nets == [f"A{side}"]


def test_the_regulators_own_tracks_mirror_each_other(built):
    layout, _ = built
    for net in steering.OWN:
        a, b = layout.tracks[f"{net}3"], layout.tracks[f"{net}4"]
        assert (a.x0, a.y0, a.x1, a.y1) == pytest.approx((-b.x1, b.y0, -b.x0, b.y1)), net
    left = sorted((terminal.x, terminal.net) for row in layout.terminals.values() for terminal in row
                  if terminal.net[:-1] in steering.OWN and terminal.net.endswith("3"))
    right = sorted((-terminal.x, terminal.net[:-1] + "3") for row in layout.terminals.values() for terminal in row
                   if terminal.net[:-1] in steering.OWN and terminal.net.endswith("4"))
    assert left == right


def test_g1_is_the_lowest_track(built):
    layout, _ = built
    assert layout.tracks["G1"].y0 == min(track.y0 for track in layout.tracks.values())


def test_the_lower_gates_are_apart_from_each_other_and_from_g1(built):
    layout, _ = built
    (_, gl3), (_, gl4) = layout.pins["GL3"], layout.pins["GL4"]
    assert gl3.x1 < 0 < gl4.x0
    assert gl3.y1 < layout.tracks["G1"].y0


def test_a_misplaced_bus_is_refused(built, pcell_folder):
    sizes, _ = sizing.steering_and_bias(200e-6)
    layout = steering.SteeringLayout(sizes, PCells(pcell_folder / "steering"))
    original = layout.place

    def shifted(name, fet, x, y, tap):
        return original(name, fet, x, y + (0.5 if name == "XU4" else 0.0), tap)

    layout.place = shifted
    with pytest.raises(ValueError, match="XL4's drain bus and XU4's source bus"):
        layout.build()


def test_a_flipped_device_is_the_mirror_image_of_the_plain_one(pcell_folder):
    sizes, _ = sizing.steering_and_bias(200e-6)
    finger = sizes.regulator.sink
    pcells = PCells(pcell_folder / "steering")
    cell = gdstk.Cell("flipped")
    plain = mos.place(cell, pcells, "nmosHV", finger.w, finger.l, 1, 0, 0)
    flipped = mos.place(cell, pcells, "nmosHV", finger.w, finger.l, 1, 0, 0, flip=True)
    axis = plain.active.y0 + plain.active.y1
    assert (flipped.active.x0, flipped.active.y0, flipped.active.x1, flipped.active.y1) == pytest.approx(
        (plain.active.x0, plain.active.y0, plain.active.x1, plain.active.y1))
    for name in ("source", "drain", "gate"):
        a, b = getattr(plain, name), getattr(flipped, name)
        assert (b.x0, b.y0, b.x1, b.y1) == pytest.approx((a.x0, axis - a.y1, a.x1, axis - a.y0)), name
    assert flipped.drain.y1 < flipped.active.y0 < flipped.active.y1 < flipped.source.y0



@pytest.mark.parametrize("current", [100e-6, 400e-6])
def test_the_steering_is_drawn_at_other_currents(pcell_folder, tmp_path, current):
    sizes, _ = sizing.steering_and_bias(current)
    layout = steering.write(sizes, PCells(pcell_folder / "steering"), tmp_path / "steering.gds")
    # XCV clear of the upper cascode, and G1 still the lowest track
    notch, upper = layout.devices["XR3.XCV"].active, layout.devices["XU3"].active
    assert notch.x1 + 2 * steering.OVERHANG["nmos"] + steering.GAP <= upper.x0 + 1e-6
    assert layout.tracks["G1"].y0 == min(track.y0 for track in layout.tracks.values())
