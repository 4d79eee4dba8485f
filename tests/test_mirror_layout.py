from collections import Counter

import pytest

from scadiv import config, kit, netlist, sizing
from scadiv.layout import mirror
from scadiv.layout.pcell import PCells
from tests.conftest import ROOT, top_cell


@pytest.fixture(scope="module")
def built(tmp_path_factory, pcell_folder):
    folder = tmp_path_factory.mktemp("mirror")
    first = sizing.size(kit.load(), config.load(ROOT / "configs" / "default.toml").input_current).mirror
    layout = mirror.write(first, PCells(pcell_folder / "mirror"), folder / "mirror.gds")
    top = top_cell(folder / "mirror.gds", "mirror")
    return first, layout, top


def test_ports_are_labelled_on_metal(built):
    _, _, top = built
    labels = {(label.text, label.layer, label.texttype) for label in top.labels}
    assert {("IIN", 67, 25), ("CA", 67, 25), ("CB", 67, 25), ("VSS", 8, 25)} <= labels


def test_devices_are_placed_once_each(built):
    first, layout, top = built
    kinds = Counter(reference.cell.name for reference in top.references)
    names = layout.unit_cells
    assert kinds[names[1]] == 2 * first.units + len(layout.plan.group("D"))
    assert kinds[names[first.reference_nx]] == 2 * first.units // first.reference_nx
    assert kinds[layout.segment_cell] == 4 * first.segments


def test_emitters_are_point_symmetric(built):
    _, layout, top = built
    windows = [polygon.bounding_box() for polygon in top.get_polygons(layer=33, datatype=0)]
    points = {(round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)) for (x0, y0), (x1, y1) in windows}
    assert len(points) == 2 * 64 + 4 * 32 + len(layout.plan.group("D"))
    centre = layout.plan.centre
    assert all((round(2 * centre[0] - x, 3), round(2 * centre[1] - y, 3)) in points for x, y in points)


def test_segments_of_a_and_b_are_mirror_images(built):
    _, layout, _ = built
    segments = layout.segments()
    middle = layout.plan.centre[0]
    for segment in segments:
        image = min(segments, key=lambda other: abs(other.x - (2 * middle - segment.x)))
        assert image.x == pytest.approx(2 * middle - segment.x, abs=1e-6)
        assert image.group == {"A": "B", "B": "A"}.get(segment.group, segment.group)
        assert image.flipped != segment.flipped
    for name in "AB":
        xs = [segment.x for segment in segments if segment.group == name]
        assert sum(xs) / len(xs) == pytest.approx(middle, abs=0.01)


def test_the_netlist_repeats_instances_and_names_the_ports(built):
    first, layout, _ = built
    text = netlist.mirror(first, layout.plan, "configs/default.toml")
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert ".subckt mirror IIN CA CB VSS" in text
    assert not any(word.lower().startswith("m=") for line in lines for word in line)
    nodes = Counter((line[1], line[3], line[5]) for line in lines if line[5] == "npn13G2")
    assert nodes[("CA", "EA", "npn13G2")] == 64 and nodes[("CB", "EB", "npn13G2")] == 64
    assert nodes[("IIN", "ER", "npn13G2")] == 32
    resistors = Counter(line[1] for line in lines if line[4] == "rppd")
    assert resistors == {"EA": 4, "EB": 4, "ER": 8}
