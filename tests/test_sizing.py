import math
import tomllib

import gdstk
import pytest

from scadiv import kit, sizing
from scadiv.corners import CORNERS
from scadiv.layout import mirror
from scadiv.layout.pcell import PCells
from tests.conftest import ROOT


@pytest.fixture(scope="module")
def facts():
    return kit.load()


@pytest.fixture(scope="module")
def default(facts):
    return sizing.size(facts, 200e-6)


def test_single_unit_pair_against_a_hand_calculation(facts):
    # one npn13G2 in each group over one rppd of w 1 um, l 40 um at V_RE = 0.25 V, typical corner
    # model width 1 + 0.006 + 0.006 = 1.012 um, 40 um long, 260 ohm per square, 35 ohm um at each end
    body = 260 * 40 / 1.012  # 10276.68 ohm
    ohms = body + 2 * 35 / 1.0  # 10346.68 ohm
    input_current = 2 * 0.25 / ohms

    # n Vt = 1.018 * 1.380649e-23 * 300.15 / 1.602176634e-19 = 26.331 mV, so V_RE/(n Vt) = 9.4945
    loop = 0.25 / 0.026331
    hbt = 0.10 / (1 + loop)  # 0.95288 %

    # sheet, width and length draws of the body, relative: 1.5 %um over sqrt(1.012 * 40), 0.01 um^1.5 over
    # (1.012 sqrt(40)) and over (40 sqrt(1.012)), then diluted by the ends
    sheet = 0.015 / math.sqrt(1.012 * 40)  # 0.23576 %
    width = 0.01 / (1.012 * math.sqrt(40))  # 0.15624 %
    length = 0.01 / (40 * math.sqrt(1.012))  # 0.02485 %
    resistor = math.sqrt(sheet ** 2 + width ** 2 + length ** 2) * body / ohms  # 0.28200 %
    expected = 100 * math.sqrt(2 * (hbt ** 2 + (resistor * loop / (1 + loop)) ** 2))  # 1.3950 %

    assert expected == pytest.approx(1.395, abs=0.001)
    predicted = sizing.predict(facts, input_current, 1, 1.0, 40.0, 0, 1, ("typical",))["typical"]
    assert predicted.v_re == pytest.approx(0.25, rel=1e-6)
    assert predicted.sigma_r_pct == pytest.approx(100 * resistor, rel=2e-3)
    assert predicted.sigma_d_pct == pytest.approx(expected, rel=2e-3)


def test_default_chip(default):
    sizes = default.mirror
    assert (sizes.units, sizes.reference_nx, sizes.segments) == (64, 4, 4)
    assert (sizes.segment_w, sizes.segment_bends) == (2.0, 3)
    assert sizes.segment_l == pytest.approx(17.515)
    assert default.worst_corner == "fast_hot"
    assert default.predictions["typical"].sigma_d_pct == pytest.approx(0.189, abs=0.001)
    assert default.predictions["fast_hot"].sigma_d_pct == pytest.approx(0.247, abs=0.001)
    assert default.three_sigma_pct <= 0.75
    assert default.fails == []


def test_four_segments_carry_the_group_current_at_v_re(default):
    sizes = default.mirror
    assert sizes.segment_ohms / sizes.segments * sizes.input_current / 2 == pytest.approx(0.25, rel=2e-4)
    assert default.predictions["typical"].v_re == pytest.approx(0.25, rel=2e-4)
    assert default.predictions["fast_hot"].v_re == pytest.approx(0.23, abs=0.001)


def test_the_segment_is_legal_for_the_pcell(facts, default):
    sizes = default.mirror
    assert facts.rppd.legal(sizes.segment_w, sizes.segment_l, sizes.segment_bends) is None


def test_least_drawable_k_that_meets_the_target(facts, default):
    # 32 units miss 0.75 % at V_RE = 0.25 V, and meet it at 0.4 V
    short = sizing.predict(facts, 200e-6, 32, 2.0, default.mirror.segment_l, 3, 4)
    assert 3 * short["fast_hot"].sigma_d_pct > 0.75
    assert sizing.size(facts, 200e-6, 0.75, 0.4).mirror.units == 32


def test_resistor_term_within_its_share(facts, default):
    share = sizing.RESISTOR_SHARE * (0.75 / 300) ** 2
    fast_hot = default.predictions["fast_hot"]
    variance = 2 * (fast_hot.sigma_r_pct / 100 * (1 - 1 / fast_hot.degeneration)) ** 2
    assert fast_hot.resistor_variance == pytest.approx(variance)
    assert variance <= share

    # the next narrower width would not hold it
    sizes = default.mirror
    narrower = sizing.resistor_variance(facts, 200e-6, 1.5, facts.rppd.leg_length(sizes.segment_ohms, 1.5, 3), 3)
    assert narrower > share
    # and the resistor term alone is what the hbt-free remainder of the prediction leaves
    hbt = 2 * 0.10 ** 2 / (64 * fast_hot.degeneration ** 2)
    assert hbt + variance == pytest.approx((fast_hot.sigma_d_pct / 100) ** 2)


@pytest.mark.parametrize("first, second", [("typical", "fast_hot"), ("fast_hot", "typical")])
def test_worst_corner_in_either_order(first, second):
    predictions = {first: sizing.CornerPrediction(0.25, 10.0, 0.06, 0.20),
                   second: sizing.CornerPrediction(0.23, 7.6, 0.06, 0.25)}
    assert sizing.worst_corner(predictions) == second
    predictions[first] = sizing.CornerPrediction(0.25, 10.0, 0.06, 0.26)
    assert sizing.worst_corner(predictions) == first


def test_sizing_takes_the_worse_corner(default):
    assert default.three_sigma_pct == 3 * max(value.sigma_d_pct for value in default.predictions.values())


# which row fails
def test_compliance_fails_at_a_high_v_re(facts):
    result = sizing.size(facts, 200e-6, 0.75, 0.35)
    assert result.fails == ["compliance"]
    assert result.compliance_margin < 0


def test_static_d_fails_at_a_tight_target(facts):
    result = sizing.size(facts, 200e-6, 0.5, 0.25)
    assert result.fails == ["static_d"]
    assert result.mirror.units == 64 and result.three_sigma_pct > 0.5


def test_a_target_no_resistor_can_share_gives_the_closest_mirror(facts):
    assert sizing.segment_choices(facts, 200e-6, 0.25, sizing.RESISTOR_SHARE * (0.05 / 300) ** 2) == []
    result = sizing.size(facts, 200e-6, 0.05, 0.25)
    assert result.fails == ["static_d"]
    assert result.area_um2 <= sizing.MIRROR_AREA_BUDGET


def test_compliance_margin_just_either_side_of_zero(facts, default):
    sizes = default.mirror
    lowest = sizing.lowest_output(facts, 0.25, sizes.segment_w, sizes.segment_l, sizes.segment_bends)
    assert lowest == pytest.approx(0.955, abs=0.002)
    for shift, fails in ((0.001, ["compliance"]), (-0.001, [])):
        stack = sizing.Stack(lower_vdsat=sizing.Stack().lower_vdsat + sizing.LOWEST_OUTPUT - lowest + shift)
        assert sizing.size(facts, 200e-6, 0.75, 0.25, stack).fails == fails


def test_lowest_output_follows_the_rppd_corner(facts, default):
    sizes = default.mirror
    stack = sizing.Stack()
    scale = facts.rppd.resistance(2.0, sizes.segment_l, 3, "wcs", -40) / facts.rppd.resistance(2.0, sizes.segment_l, 3)
    expected = scale * (0.25 + stack.vce + stack.switch_drop) + stack.lower_vdsat + stack.upper_drop
    assert sizing.lowest_output(facts, 0.25, 2.0, sizes.segment_l, 3) == pytest.approx(expected)
    assert scale == pytest.approx(1.089, abs=0.001)


# refused inputs
@pytest.mark.parametrize("target", [0, -0.75, None, float("nan"), True, "0.75", 1.0001])
def test_a_bad_target_is_refused(facts, target):
    with pytest.raises(sizing.SizingError):
        sizing.size(facts, 200e-6, target)


@pytest.mark.parametrize("v_re", [0.2499, 0.5001, None, -0.3, float("inf")])
def test_v_re_outside_its_band_is_refused(facts, v_re):
    with pytest.raises(sizing.SizingError):
        sizing.size(facts, 200e-6, 0.75, v_re)


@pytest.mark.parametrize("v_re", [0.25, 0.5])
def test_v_re_at_the_ends_of_its_band(facts, v_re):
    assert sizing.size(facts, 200e-6, 0.75, v_re).mirror.v_re == v_re


@pytest.mark.parametrize("current", [None, 0, -200e-6])
def test_a_bad_input_current_is_refused(facts, current):
    with pytest.raises(sizing.SizingError):
        sizing.size(facts, current)


def test_a_target_at_the_limit_is_accepted(facts):
    assert sizing.size(facts, 200e-6, 1.0).fails == []


# record and area
def test_the_record_round_trips(default):
    record = default.as_dict()
    assert sizing.MirrorSizing.from_dict(record["mirror"]) == default.mirror
    del record["mirror"]["segment_bends"]
    with pytest.raises(sizing.SizingError, match="segment_bends"):
        sizing.MirrorSizing.from_dict(record["mirror"])


@pytest.mark.parametrize("units, v_re", [(64, 0.25), (32, 0.4)])
def test_area_estimate_against_the_drawn_mirror(facts, tmp_path, pcell_folder, units, v_re):
    result = sizing.size(facts, 200e-6, 0.75, v_re)
    assert result.mirror.units == units
    mirror.write(result.mirror, PCells(pcell_folder / "sizing"), tmp_path / "mirror.gds")
    top = next(cell for cell in gdstk.read_gds(str(tmp_path / "mirror.gds")).top_level() if cell.name == "mirror")
    (x0, y0), (x1, y1) = top.bounding_box()
    assert result.area_um2 == pytest.approx((x1 - x0) * (y1 - y0), rel=0.01)


def test_no_larger_array_fits_the_area_budget(facts, default):
    sizes = default.mirror
    assert sizing.unit_counts() == [32, 64]
    # 96 units would take 24 sites and 3 R slots a side in each row, 38 columns with the dummies
    width = 38 * 5.80 + sizing.EDGE_X
    height = 10 * 6.21 + sizing.EDGE_Y + sizes.segment_l + sizes.segment_w + sizing.SEGMENT_HEAD
    assert width * height > sizing.MIRROR_AREA_BUDGET


def test_corners_follow_the_specification():
    locked = tomllib.loads((ROOT / "signoff" / "divider.limits.toml").read_text())["corner"]
    assert [corner["name"] for corner in locked] == list(CORNERS)
    for corner in locked:
        ours = CORNERS[corner["name"]]
        assert (ours.mos, ours.temperature, ours.vdd, ours.vddl) == (corner["process"], corner["temp"], corner["vdd"],
                                                                     corner["params"]["vddl"])
        assert corner.get("res", "typ") == corner.get("hbt", "typ") == ours.library


def test_limits_follow_the_specification():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "divider.limits.toml").read_text())["spec"]}
    assert rows["static_d"]["max"] == sizing.D_LIMIT_PCT
    assert tuple(rows["static_d"]["corners"]) == sizing.D_CORNERS


@pytest.mark.parametrize("order", [1, -1])
def test_least_area_and_least_sigma_in_either_order(facts, monkeypatch, order):
    segments = sizing.segment_choices
    counts = sizing.unit_counts
    monkeypatch.setattr(sizing, "segment_choices", lambda *arguments: segments(*arguments)[::order])
    monkeypatch.setattr(sizing, "unit_counts", lambda: counts()[::order])
    chosen = sizing.size(facts, 200e-6).mirror
    assert (chosen.units, chosen.segment_w, chosen.segment_bends) == (64, 2.0, 3)
    units, segment, _, _ = sizing.closest(facts, 200e-6, 0.25)
    assert (units, segment) == (64, (2.0, 17.515, 3))


# steering and bias at constant current density
def test_steering_and_bias_at_the_binding_point():
    steering, bias = sizing.steering_and_bias(200e-6)
    assert steering == sizing.BINDING_STEERING and bias == sizing.BINDING_BIAS
    assert steering.regulator == sizing.REGULATOR  # each lower cascode has its regulator


def test_steering_and_bias_scale_with_the_input_current():
    steering, bias = sizing.steering_and_bias(400e-6)
    assert steering.switch.ng == 2 * sizing.BINDING_STEERING.switch.ng
    assert steering.lower.w == sizing.BINDING_STEERING.lower.w  # fingers are added, not widened
    assert bias.replicas == 2 * sizing.BINDING_BIAS.replicas
    assert bias.top_resistor.w == 2 * sizing.BINDING_BIAS.top_resistor.w  # half the resistance at the same density
    assert bias.top_resistor.l == sizing.BINDING_BIAS.top_resistor.l
    assert bias.injector_resistor == sizing.BINDING_BIAS.injector_resistor  # the start-up is not scaled
    assert steering.regulator == sizing.REGULATOR and bias.regulator_source == sizing.BINDING_BIAS.regulator_source


@pytest.mark.parametrize("current", [250e-6, 0.0, -200e-6])
def test_a_current_that_does_not_scale_in_whole_parts(current):
    with pytest.raises(sizing.SizingError):
        sizing.steering_and_bias(current)


def test_the_record_carries_steering_and_bias():
    record = sizing.size(kit.load(), 200e-6).as_dict()
    assert record["steering"]["lower"] == {"w": 10.0, "l": 1.0, "ng": 8}
    assert record["steering"]["regulator"]["pair"] == {"w": 20.0, "l": 2.0, "ng": 4}
    assert record["bias"]["replicas"] == 4
