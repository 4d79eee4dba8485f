from pathlib import Path

import pytest

from scadiv import spice

ROOT = Path(__file__).resolve().parent.parent
IIN = 200e-6

# a stand-in core: S3 and S4 follow their outputs by set slopes, and the outputs sink set currents
STAND_IN = """.subckt steering OUT3 OUT4 VSS
ES3 S3 VSS OUT3 VSS {slope3}
ES4 S4 VSS OUT4 VSS {slope4}
I3 OUT3 VSS {current3}
I4 OUT4 VSS {current4}
.ends steering
.subckt core SWA SWB IIN OUT3 OUT4 VDD VSS A3 A4 GL3 GL4
Xsteering OUT3 OUT4 VSS steering
RIN IIN VSS 1k
.ends core
"""


def run(tmp_path, slope3, slope4, current3=IIN / 2, current4=IIN / 2):
    title, body = (ROOT / "benches" / "hold.sp").read_text().split("\n", 1)
    deck = "\n".join([title, f".param vdd=3.3 iin={IIN}",
                      STAND_IN.format(slope3=slope3, slope4=slope4, current3=current3, current4=current4), body])
    return spice.run(tmp_path / "run", deck, 120)


# hand value: S moves by slope x 1 V per volt of its output, so 0.3e-3 is 0.3 mV/V
@pytest.mark.parametrize("slope3, slope4", [(0.3e-3, 0.1e-3), (0.1e-3, 0.3e-3), (-0.3e-3, 0.1e-3)])
def test_the_larger_movement_of_either_output_is_printed(tmp_path, slope3, slope4):
    done = run(tmp_path, slope3, slope4)
    assert not done.failed, done.output[-1500:]
    assert spice.figures(done.output)["s3_mv_per_v"] == pytest.approx(0.3, rel=1e-4)


@pytest.mark.parametrize("share, fails", [(0.9801, False), (0.9799, True), (1.0199, False), (1.0201, True)])
def test_the_guard_at_the_held_points(tmp_path, share, fails):
    done = run(tmp_path, 0.1e-3, 0.1e-3, current3=IIN / 2 * share, current4=IIN / 2 * share)
    if fails:
        assert done.failed and "bias is not at its working point" in done.output
        assert "s3_mv_per_v" not in spice.figures(done.output)
    else:
        assert not done.failed, done.output[-1500:]
        assert spice.figures(done.output)["s3_mv_per_v"] == pytest.approx(0.1, rel=1e-4)


def test_a_core_without_the_sense_node_fails(tmp_path):
    title, body = (ROOT / "benches" / "hold.sp").read_text().split("\n", 1)
    stand_in = STAND_IN.replace("ES3 S3 VSS", "ES3 SX VSS").format(slope3=1e-4, slope4=1e-4, current3=IIN / 2,
                                                                 current4=IIN / 2)
    done = spice.run(tmp_path / "run", "\n".join([title, f".param vdd=3.3 iin={IIN}", stand_in, body]), 120)
    assert done.failed or "s3_mv_per_v" not in spice.figures(done.output)
