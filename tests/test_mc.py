import math

import pytest

from scadiv import mc
from scadiv.corners import CORNERS
from tests.conftest import ROOT

BENCH = ROOT / "benches" / "mirror_mismatch.sp"
STANDIN = ROOT / "tests" / "cases" / "mirror_standin_drawn.spice"


def test_sigma_against_a_hand_calculation():
    # D of 0.1, 0.3, 0.2 and 0.6 %: mean 0.3 %, squares about it 0.04 + 0 + 0.01 + 0.09 = 0.14, over n - 1 = 3
    summary = mc.Summary("typical", range(1, 5), (0.1, 0.3, 0.2, 0.6))
    assert summary.mean == pytest.approx(0.3)
    assert summary.sigma == pytest.approx(math.sqrt(0.14 / 3))
    assert summary.count == 4


@pytest.mark.parametrize("output, expected", [
    ("d_pct = 1.234e-01\n", 0.1234),
    ("gain = 1\nd_pct = -2.5e-02\n", -0.025),
    ("no figure here\n", None),
    ("d_pct = 1\nd_pct = 2\n", None),
    ("d_pct = 1.2.3\n", None),
    ("d_pct = nan\n", None),
])
def test_figure_of_one_run(output, expected):
    assert mc.figure(output) == expected


@pytest.mark.parametrize("measured, passed", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_proof_just_either_side_of_30_percent(measured, passed):
    ratio, good = mc.proof(measured, 1.0)
    assert ratio == pytest.approx(measured)
    assert good is passed


@pytest.mark.parametrize("measured, predicted", [(0, 1), (1, 0), (float("nan"), 1), (1, None)])
def test_proof_refuses_a_missing_or_garbled_figure(measured, predicted):
    with pytest.raises(mc.MonteCarloError):
        mc.proof(measured, predicted)


def test_deck_carries_the_corner_and_the_seed():
    text = mc.deck(BENCH.read_text(), STANDIN, CORNERS["fast_hot"], 17, 200e-6)
    lines = text.splitlines()
    assert lines[0] == BENCH.read_text().splitlines()[0]
    assert ".option seed=17" in lines and ".temp 125.0" in lines
    assert any(line.endswith("cornerHBT.lib\" hbt_bcs_mismatch") for line in lines)
    assert any(line.endswith("cornerRES.lib\" res_bcs_mismatch") for line in lines)
    assert ".param vdd=3.6 iin=0.0002" in lines


def test_fixed_seeds_repeat(tmp_path):
    first = mc.run(STANDIN, "typical", range(1, 13), tmp_path / "first", jobs=2, bench=BENCH)
    second = mc.run(STANDIN, "typical", range(1, 13), tmp_path / "second", jobs=2, bench=BENCH)
    assert first.values == second.values
    assert len(set(first.values)) == 12
    assert 0.1 < first.sigma < 0.3


def test_a_failed_sample_gives_no_figure(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text("* no mirror subcircuit in here\n")
    with pytest.raises(mc.MonteCarloError, match="4 of 4 samples failed"):
        mc.run(broken, "typical", range(1, 5), tmp_path / "runs", bench=BENCH)


@pytest.mark.parametrize("netlist, corner, seeds", [
    ("missing.spice", "typical", range(1, 5)),
    (STANDIN, "nominal", range(1, 5)),
    (STANDIN, "typical", range(1, 2)),
])
def test_a_run_that_cannot_start(tmp_path, netlist, corner, seeds):
    with pytest.raises(mc.MonteCarloError):
        mc.run(tmp_path / netlist if netlist == "missing.spice" else netlist, corner, seeds, tmp_path, bench=BENCH)


# the loop form: one process, rndseed set once, reset between samples
def test_the_loop_draws_anew_for_each_sample(tmp_path):
    summary = mc.loop(STANDIN, "typical", 20261221, 6, tmp_path / "loop", bench=BENCH)
    assert summary.count == 6 and len(set(summary.values)) == 6
    again = mc.loop(STANDIN, "typical", 20261221, 6, tmp_path / "again", bench=BENCH)
    assert again.values == summary.values


def test_the_loop_deck_sets_rndseed_once_and_no_seed():
    text = mc.loop_deck(BENCH.read_text(), STANDIN, CORNERS["fast_hot"], 20261221, 300, 200e-6)
    lines = text.splitlines()
    assert lines.count("set rndseed=20261221") == 1 and "repeat 300" in lines
    assert not any(line.startswith(".option seed") for line in lines)
    assert lines.index("destroy all") < lines.index("op") < lines.index("end")
    assert any(line.endswith("cornerMOShv.lib\" mos_ff_mismatch") for line in lines)


@pytest.mark.parametrize("output, expected", [
    (f"{mc.LOOP_MARK}\nd_pct = 0.1\n{mc.LOOP_MARK}\nd_pct = -0.2\n", [0.1, -0.2]),
    (f"{mc.LOOP_MARK}\nd_pct = 0.1\n{mc.LOOP_MARK}\nError: no such vector ia\n", [0.1, None]),
    (f"{mc.LOOP_MARK}\nd_pct = nan\n{mc.LOOP_MARK}\nd_pct = 0.3\n", [None, 0.3]),
], ids=["both", "second-failed", "first-nan"])
def test_loop_figures(output, expected):
    assert mc.loop_figures(output, 2) == expected


def test_a_loop_that_printed_fewer_samples_is_refused():
    with pytest.raises(mc.MonteCarloError, match="printed 1 samples, not 2"):
        mc.loop_figures(f"{mc.LOOP_MARK}\nd_pct = 0.1\n", 2)


def test_a_failed_loop_sample_gives_no_figure(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text("* no mirror subcircuit in here\n")
    with pytest.raises(mc.MonteCarloError):
        mc.loop(broken, "typical", 20261221, 3, tmp_path / "runs", bench=BENCH)


# the operating point that failed at review
DEFAULT = ROOT / "tests" / "cases" / "mirror_default.spice"


def test_fast_hot_seed_48_runs_with_the_nodeset(tmp_path):
    """The schematic of the default chip lost its operating point at fast_hot seed 48 without the bench's nodeset
    ('timestep too small', IIN at nan). With it, the sample runs and gives the value of its neighbours' draw."""
    bench = BENCH.read_text()
    assert ".nodeset v(IIN)=0.9" in bench.splitlines()
    value, why = mc.sample(bench, DEFAULT, CORNERS["fast_hot"], 48, tmp_path / "with", 200e-6)
    assert value is not None, why
    assert abs(value) < 1.0

    stripped = "\n".join(line for line in bench.splitlines() if not line.startswith(".nodeset"))
    value, why = mc.sample(stripped, DEFAULT, CORNERS["fast_hot"], 48, tmp_path / "without", 200e-6)
    assert value is None  # the case as it was seen, kept so that a change of ngspice or kit that mends it shows
