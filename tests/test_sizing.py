import pytest

from scadiv import config, sizing
from tests.conftest import ROOT


# resistances that the kit's rppd PCell prints on its own layout (the "rppd r=" text)
@pytest.mark.parametrize("w, l, bends, printed", [(2.0, 20.0, 1, 5523.858), (2.0, 17.46, 3, 10000.277), (2.0, 20.0, 3, 11317.127)])
def test_segment_resistance_matches_the_pcell(w, l, bends, printed):
    assert sizing.segment_resistance(w, l, bends) == pytest.approx(printed, abs=0.01)


def test_segment_length_inverts_the_resistance():
    length = sizing.segment_length(10000.0, 2.0, 3)
    assert length == pytest.approx(17.46, abs=0.005)
    assert sizing.segment_resistance(2.0, length, 3) == pytest.approx(10000.0, rel=1e-3)


def test_first_sizing_of_the_default_chip():
    chip = config.load(ROOT / "configs" / "default.toml")
    first = sizing.first_sizing(chip)
    assert (first.units, first.reference_nx, first.segments) == (64, 4, 4)

    # four segments in parallel carry I = 100 uA at V_RE = 0.25 V
    group_ohms = first.segment_ohms / first.segments
    assert group_ohms * chip.input_current / 2 == pytest.approx(0.25, rel=1e-3)
