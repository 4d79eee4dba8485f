import os
import subprocess
import sys
from collections import Counter

import pytest

from scadiv import netlist, sizing
from scadiv.layout import channel, clock
from scadiv.layout.channel import Terminal
from scadiv.layout.draw import Box
from scadiv.layout.pcell import PCells
from tests.conftest import ROOT, top_cell

GROUPS = {"sg13_lv_pmos": (clock.THIN_PMOS, "VDDL"), "sg13_hv_pmos": (clock.THICK_PMOS, "VDD"),
          "sg13_lv_nmos": (clock.THIN_NMOS, "VSS"), "sg13_hv_nmos": (clock.THICK_NMOS, "VSS")}


@pytest.fixture(scope="module")
def built(tmp_path_factory, pcell_folder):
    folder = tmp_path_factory.mktemp("clock")
    layout = clock.write(sizing.BINDING_CLOCK, PCells(pcell_folder / "clock"), folder / "clock.gds")
    top = top_cell(folder / "clock.gds", "clock")
    return layout, top


def test_every_port_is_labelled(built):
    _, top = built
    labels = {label.text: (label.layer, label.texttype) for label in top.labels}
    assert labels == {"CLK": (50, 25), "EN": (50, 25), "SWA": (50, 25), "SWB": (50, 25), "VDDL": (50, 25),
                      "VDD": (50, 25), "VSS": (8, 25)}


def test_every_device_is_placed_once(built):
    layout, top = built
    kinds = Counter(reference.cell.name.split("_")[0] for reference in top.references)
    assert kinds == {"nmos": 19, "pmos": 19, "nmosHV": 10, "pmosHV": 10, "ntap1": 4}
    assert len(layout.devices) == 58


def test_the_device_tables_follow_the_schematic():
    text = netlist.clock(sizing.BINDING_CLOCK, str(ROOT / "configs/default.toml"))
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, drain, gate, source, bulk, model = line.split()[:6]
            found[name] = (drain, gate, source, bulk, model)
    drawn = {}
    for model, (entries, bulk) in GROUPS.items():
        for entry in entries:
            if entry is not clock.TIE:
                name, _, drain, gate, source = entry
                drawn[name] = (drain, gate, source, bulk, model)
    assert drawn == found


def test_the_clock_fits_its_column(built):
    _, top = built
    (x0, y0), (x1, y1) = top.bounding_box()
    assert x1 - x0 <= 50.0
    assert (x1 - x0) * (y1 - y0) <= 1850.0


def test_each_shared_net_rises_from_the_upper_channel_to_the_lower(built):
    layout, top = built
    upper, lower = layout.channels
    assert set(layout.risers) == set(upper) & set(lower) == {"SWA", "SWB", "LA", "LB", "PH1", "PH1B", "PH2", "PH2B"}
    vias = [polygon.bounding_box() for polygon in top.get_polygons(layer=66, datatype=0, depth=0)]
    risers = sorted(layout.risers.values(), key=lambda riser: riser.x0)
    for net, riser in layout.risers.items():
        assert riser.y0 <= lower[net].y0 and riser.y1 == upper[net].y1
        for track in (upper[net], lower[net]):
            assert any(riser.x0 <= (a + c) / 2 <= riser.x1 and track.y0 < (b + d) / 2 < track.y1
                       for (a, b), (c, d) in vias)
    assert all(right.x0 - left.x1 >= 0.21 for left, right in zip(risers, risers[1:]))


def test_the_drivers_rise_alike(built):
    layout, _ = built
    devices, risers = layout.devices, layout.risers
    pitch = devices["XDBN"].active.x0 - devices["XDAN"].active.x0
    assert risers["SWB"].x0 - risers["SWA"].x0 == pytest.approx(pitch)
    assert risers["LB"].x0 - risers["LA"].x0 == pytest.approx(pitch)


def test_the_two_phases_carry_the_same_wire(built):
    layout, _ = built
    for pair in clock.PAIRS:
        lengths = [sum(tracks[net].width for tracks in layout.channels if net in tracks) for net in pair]
        assert lengths[0] == pytest.approx(lengths[1], abs=clock.MOVE)
        if pair[0] in layout.risers:
            assert layout.risers[pair[0]].height == pytest.approx(layout.risers[pair[1]].height)


def test_the_tracks_are_apart(built):
    layout, _ = built
    tracks = sorted((track for tracks in layout.channels for track in tracks.values()),
                    key=lambda track: (track.y0, track.x0))
    for index, track in enumerate(tracks):
        for other in tracks[index + 1:]:
            apart_x = max(other.x0 - track.x1, track.x0 - other.x1)
            apart_y = max(other.y0 - track.y1, track.y0 - other.y1)
            assert apart_x >= 0.21 - 1e-6 or apart_y >= 0.21 - 1e-6


def test_a_top_stub_over_a_bottom_stub_puts_its_net_higher():
    pad = Box(0, 0, 0.5, 0.5)
    terminals = {"top": [Terminal("A", 3, pad, 0.0), Terminal("A", 3, pad, 3.0)],
                 "bottom": [Terminal("B", 3, pad, 0.3), Terminal("B", 3, pad, 2.0)]}
    assert channel.pack(terminals, 0.3, 0.3) == [["A"], ["B"]]


PACK_NETS = """
from scadiv.layout.channel import Terminal, pack
from scadiv.layout.draw import Box
pad = Box(0, 0, 0.5, 0.5)
terminals = {"top": [Terminal(net, 3, pad, x) for net in ("VS", "IB", "VDD", "G1", "G2") for x in (0.0, 9.0)],
             "bottom": []}
print(pack(terminals, 0.3, 0.3))
"""


def test_nets_of_one_reach_take_the_same_tracks_under_any_hash_seed():
    # the steering's VS, IB and VDD tracks changed places between two builds while ties followed the set's order
    outputs = {subprocess.run([sys.executable, "-c", PACK_NETS], cwd=ROOT,
                              env=dict(os.environ, PYTHONHASHSEED=str(seed)), capture_output=True, text=True,
                              check=True).stdout for seed in range(1, 9)}
    assert outputs == {"[['G1'], ['G2'], ['IB'], ['VDD'], ['VS']]\n"}


def test_stubs_that_block_each_other_are_refused():
    pad = Box(0, 0, 0.5, 0.5)
    terminals = {"top": [Terminal("A", 3, pad, 0.0), Terminal("B", 3, pad, 5.0)],
                 "bottom": [Terminal("B", 3, pad, 0.2), Terminal("A", 3, pad, 5.2)]}
    assert channel.blocked(terminals)
    with pytest.raises(ValueError, match="the stubs of A, B block each other"):
        channel.pack(terminals, 0.3, 0.3)


def test_a_row_with_no_room_to_move_is_refused(pcell_folder, monkeypatch):
    monkeypatch.setattr(clock, "MOVES", 0)
    layout = clock.ClockLayout(sizing.BINDING_CLOCK, PCells(pcell_folder / "clock"))
    with pytest.raises(ValueError, match="no place for XRIN"):
        layout.build()
