import pytest

from scadiv import crossings

CORE = """.subckt steering CA CB SWA SWB G1 G2 VS IB A3 A4 GL3 GL4 OUT3 OUT4 VDD VSS
XL3 M3 GL3 S3 VSS sg13_hv_nmos w=40u l=1u ng=4
XL4 M4 GL4 S4 VSS sg13_hv_nmos w=40u l=1u ng=4
XR3 VS S3 A3 G1 IB VBP VDD VSS regulator
XR4 VS S4 A4 G1 IB VBP VDD VSS regulator
.ends steering
"""


def test_budget_against_a_hand_calculation():
    # 3 mV: 4 x 0.3 pF x 3 mV x 1 MHz / 100 uA = 36 ppm, and 4 x 3 mV x 0.3 ns x 1 MHz / (2 kohm x 100 uA) = 18 ppm
    charge, bridge = crossings.budget_ppm(3e-3, 0.3e-9)
    assert charge == pytest.approx(36.0) and bridge == pytest.approx(18.0)


def test_the_offset_sits_at_one_regulator_input_only():
    text = crossings.offset_core(CORE, 3e-3)
    assert "XR3 VS S3X A3 G1" in text and "XR4 VS S4 A4 G1" in text
    assert "VOFFSET S3X S3 0.003\n.ends steering" in text


def test_a_core_without_its_regulator_is_refused():
    with pytest.raises(crossings.CrossingError):
        crossings.offset_core(CORE.replace("XR3", "XQ3"), 3e-3)


def test_the_deck_carries_the_crossing():
    text = crossings.deck("* title\nXcore A B core\n", "core.spice", crossings.CROSSINGS["ss_hot"], {"overlap": "0.3n"})
    lines = text.splitlines()
    assert lines[0] == "* title" and ".temp 125.0" in lines
    assert any(line.endswith("cornerMOShv.lib\" mos_ss") for line in lines)
    assert any(line.endswith("cornerRES.lib\" res_wcs") for line in lines)
    assert any(line.startswith(".param vdd=3.0 ") and "overlap=0.3n" in line for line in lines)


def test_a_missing_figure_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* prints nothing\n.control\necho done\n.endc\n.end\n")
    netlist = tmp_path / "core.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(crossings.CrossingError, match="printed no ppm_per_v"):
        crossings.run(bench, netlist, crossings.CROSSINGS["typical"], tmp_path / "run", wanted=("ppm_per_v",))
