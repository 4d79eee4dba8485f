import pytest

from scadiv import sizing
from scadiv.layout import steering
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
    assert labels == {"CA": (30, 25), "CB": (50, 25), "SWA": (50, 25), "SWB": (30, 25), "G1": (30, 25),
                      "G2": (30, 25), "OUT3": (10, 25), "OUT4": (10, 25), "VSS": (8, 25)}


def test_the_halves_mirror_each_other(built):
    layout, _ = built
    for left, right in (("XL3", "XL4"), ("XU3", "XU4"), ("XSA3", "XSB4"), ("XSB3", "XSA4")):
        a, b = layout.devices[left].active, layout.devices[right].active
        assert a.x0 == pytest.approx(-b.x1) and a.y0 == pytest.approx(b.y0), (left, right)


def test_a_misplaced_bus_is_refused(built, pcell_folder):
    sizes, _ = sizing.steering_and_bias(200e-6)
    layout = steering.SteeringLayout(sizes, PCells(pcell_folder / "steering"))
    original = layout.place

    def shifted(name, fet, x, y, tap):
        return original(name, fet, x, y + (0.5 if name == "XU4" else 0.0), tap)

    layout.place = shifted
    with pytest.raises(ValueError, match="XL4's drain bus and XU4's source bus"):
        layout.build()
