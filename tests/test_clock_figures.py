import subprocess
import sys

import pytest

from scadiv import clock_figures, spice
from tests.conftest import ROOT

BENCH = ROOT / "benches" / "clock.sp"
STANDIN = ROOT / "tests" / "cases" / "clock_standin.spice"
VDD = 3.3

# a linear 100 ps ramp from 0 to VDD crosses LEVEL this much later (falling) or earlier (rising) than its 50 % point,
# so every overlap and every high time at LEVEL is longer by it than at VDD/2
SHIFT_NS = 0.1 * (1 - 2 * clock_figures.LEVEL / VDD)


def bench(folder, fchop=20e6, deck=None, checked=True, **parameters):
    """The clock bench on the stand-in cell at typical; returns its wrdata file."""
    title, *body = (deck or BENCH.read_text()).splitlines()
    models = spice.kit_folder() / "models"
    header = [f'.lib "{models / "cornerMOShv.lib"}" mos_tt', ".temp 27", f'.include "{STANDIN}"',
              f".param vdd={VDD} vddl=1.2 fchop={fchop}"]
    header += [f".param {name}={value}" for name, value in parameters.items()]
    done = spice.run(folder, "\n".join([title, *header, *body]) + "\n", 300)
    assert not (checked and done.failed), done.output[-2000:]
    return folder / "clock.data"


def figures(path, *options):
    done = subprocess.run([sys.executable, "-m", "scadiv.clock_figures", str(path), *options], cwd=ROOT,
                          capture_output=True, text=True)
    return done.returncode, spice.figures(done.stdout), done.stdout, done.stderr


def refused(path):
    code, _, stdout, stderr = figures(path)
    assert code != 0 and stdout == "" and len(stderr.strip().splitlines()) == 1, stdout + stderr
    return stderr


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return bench(tmp_path_factory.mktemp("plain"), skew="0.2n")


def test_known_overlap(plain):
    code, found, _, stderr = figures(plain, "--level", str(VDD / 2))
    assert code == 0, stderr
    assert found["overlap_min_ns"] == pytest.approx(0.30, abs=0.01)
    assert found["overlap_max_ns"] == pytest.approx(0.30, abs=0.01)
    assert found["commutations"] == 8  # both directions over the eight measured CLK periods

    _, found, _, _ = figures(plain)
    assert found["overlap_min_ns"] == pytest.approx(0.30 + SHIFT_NS, abs=1e-3)


def test_supply_currents_and_static_gates(plain):
    _, found, _, _ = figures(plain)
    assert found["ivdd_ua"] == pytest.approx(100, rel=1e-6)
    assert found["ivddl_ua"] == pytest.approx(20, rel=1e-6)
    assert found["swa_static_v"] == pytest.approx(VDD, abs=1e-6)
    assert found["swb_static_v"] == pytest.approx(0, abs=1e-6)


def test_exchanged_gates_flip_the_phase_error(plain, tmp_path):
    header, rest = plain.read_text().split("\n", 1)
    exchanged = tmp_path / "exchanged.data"
    exchanged.write_text(header.replace("v(swa)", "v(hold)").replace("v(swb)", "v(swa)").replace("v(hold)", "v(swb)")
                         + "\n" + rest)
    _, found, _, _ = figures(plain)
    _, swapped, _, _ = figures(exchanged)
    assert found["phase_error"] > 1e-4
    assert swapped["phase_error"] == pytest.approx(-found["phase_error"], rel=1e-9)
    assert swapped["overlap_min_ns"] == pytest.approx(found["overlap_min_ns"], abs=1e-6)


def test_phase_error_against_a_hand_calculation(tmp_path):
    # at 2 MHz CLK each gate leads for T = 250 ns; with a skew of 0.2 ns and both overlaps 0.3 ns at VDD/2, SWA is high
    # for 250.5 ns and SWB for 250.1 ns there, and both 3.94 ps longer at LEVEL: 0.4 / 500.6079 = 7.9903e-4
    path = bench(tmp_path / "run", fchop=2e6, skew="0.2n")
    high_a = 250.5 + SHIFT_NS
    high_b = 250.1 + SHIFT_NS
    hand = (high_a - high_b) / (high_a + high_b)
    _, found, _, _ = figures(path)
    assert found["phase_error"] == pytest.approx(hand, rel=0.01)


# a negative overlap is a gap between the gates, which the row must see as well
@pytest.mark.parametrize("first, second", [("0.2n", "0.4n"), ("0.4n", "0.2n"), ("-0.2n", "0.3n")])
def test_unequal_overlaps_give_the_smallest_and_largest(tmp_path, first, second):
    path = bench(tmp_path / "run", overlap_ab=first, overlap_ba=second)
    _, found, _, _ = figures(path, "--level", str(VDD / 2))
    low, high = sorted(float(value[:-1]) for value in (first, second))
    assert found["overlap_min_ns"] == pytest.approx(low, abs=1e-3)
    assert found["overlap_max_ns"] == pytest.approx(high, abs=1e-3)


def test_overlaps_outside_the_row_are_reported_outside(tmp_path):
    path = bench(tmp_path / "run", overlap_ab="0.095n", overlap_ba="0.505n")
    _, found, _, _ = figures(path, "--level", str(VDD / 2))
    assert found["overlap_min_ns"] < 0.1 and found["overlap_max_ns"] > 0.5


@pytest.mark.parametrize("held, commutations", [({"high_b": 0}, 4), ({"low_a": "{vdd}"}, 4),
                                                 ({"high_a": 1.2, "low_a": 0}, 4)])
def test_a_gate_that_never_toggles_prints_only_too_few_commutations(tmp_path, held, commutations):
    """A stuck gate must fail the toggle row on a figure, so its count of commutations is printed, and no overlap or
    phase figure, never a zero overlap."""
    path = bench(tmp_path / "run", **held)
    code, found, stdout, stderr = figures(path)
    assert code == 0 and "never crosses" in stderr, stdout + stderr
    assert found == {"commutations": commutations}
    assert commutations < clock_figures.MIN_PERIODS


def test_a_missing_output_node_fails(tmp_path):
    # ngspice reports the unknown vector but writes no file, and still exits 0
    deck = BENCH.read_text().replace("v(swb) ivddl", "v(swc) ivddl")
    path = bench(tmp_path / "run", deck=deck, checked=False)
    assert "cannot read" in refused(path)


@pytest.mark.parametrize("column", ["v(swb)", "ivdd", "v(clk)"])
def test_a_missing_column_fails(plain, tmp_path, column):
    lines = plain.read_text().splitlines()
    index = lines[0].split().index(column)
    cut = tmp_path / "cut.data"
    cut.write_text("\n".join(" ".join(line.split()[:index] + line.split()[index + 1:]) for line in lines) + "\n")
    assert "no column" in refused(cut)


@pytest.mark.parametrize("damage", ["truncated", "text", "nan", "empty"])
def test_a_garbled_file_fails(plain, tmp_path, damage):
    lines = plain.read_text().splitlines()
    middle = len(lines) // 2
    if damage == "truncated":
        lines[middle] = lines[middle][:30]
    elif damage == "text":
        lines[middle] = lines[middle].replace("e-", "x-", 1)
    elif damage == "nan":
        fields = lines[middle].split()
        lines[middle] = " ".join(fields[:3] + ["nan"] + fields[4:])
    else:
        lines = []
    garbled = tmp_path / "garbled.data"
    garbled.write_text("\n".join(lines))
    refused(garbled)


def test_too_few_periods_fail(tmp_path):
    deck = BENCH.read_text().replace(".csparam", ".param periods=5\n.csparam", 1)
    path = bench(tmp_path / "run", deck=deck)
    assert "whole CLK periods" in refused(path)
