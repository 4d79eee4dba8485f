import numpy as np
import pytest

from scadiv import compliance
from scadiv.compliance import BenchError
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases"
IIN = 200e-6


def sweep(output, slope_ppm=0.0, total=IIN, vce=(0.5, 0.7)):
    """A held sweep whose stepped output's current rises linearly by slope_ppm per volt as the output falls."""
    stepped = 2.6 - 0.1 * np.arange(17)
    other = np.full(17, 1.75)
    current = total / 2 * (1 + slope_ppm * 1e-6 * (2.5 - stepped))
    columns = {"v(out3)": stepped if output == 3 else other, "v(out4)": other if output == 3 else stepped,
               "i3": current if output == 3 else total - current, "i4": total - current if output == 3 else current}
    # the leading point, which is dropped, lies outside the range
    columns.update({name: np.concatenate([[vce[0] - 0.1], np.linspace(*vce, 16)]) for name in compliance.VCE})
    return columns


def commutating(slope=150.0, total=IIN, vce=(0.45, 0.72)):
    return {"slope_commutating": slope, "total_commutating": total, "vce_max_commutating": vce[1],
            "vce_min_commutating": vce[0]}


def write(path, columns):
    names = ["v-sweep", *compliance.COLUMNS]
    rows = np.column_stack([columns["v(out3)"], *(columns[name] for name in compliance.COLUMNS)])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.15e}" for value in row) for row in rows) + "\n")
    return path


def test_a_linear_sweep_gives_its_slope():
    # hand calculation: I rises by 40 ppm of I(2.5 V) per volt, so each 0.1 V step moves it by 4 ppm
    slope, high, low = compliance.held(sweep(3, 40.0), 3, IIN)
    assert slope == pytest.approx(40.0, rel=1e-6)
    assert (high, low) == pytest.approx((0.7, 0.5))


def test_the_leading_point_is_dropped():
    columns = sweep(4, 10.0)
    columns["i4"][0] *= 1.01
    assert compliance.held(columns, 4, IIN)[0] == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("larger", [3, 4])
def test_the_larger_slope_of_either_output_counts(larger):
    sweeps = {3: sweep(3, 70.0 if larger == 3 else 20.0), 4: sweep(4, 70.0 if larger == 4 else 20.0)}
    assert compliance.held_figures(sweeps, IIN)["slope_held"] == pytest.approx(70.0, rel=1e-6)


@pytest.mark.parametrize("held_slope, commutating_slope", [(30.0, 120.0), (120.0, 30.0)])
def test_ppm_per_v_is_the_larger_part(held_slope, commutating_slope):
    held = compliance.held_figures({3: sweep(3, held_slope), 4: sweep(4)}, IIN)
    assert compliance.figures(held, commutating(commutating_slope), IIN)["ppm_per_v"] == pytest.approx(120.0)


@pytest.mark.parametrize("held_range, commutating_range", [((0.50, 0.90), (0.42, 0.70)), ((0.42, 0.70), (0.50, 0.90))])
def test_the_vce_range_spans_both_parts(held_range, commutating_range):
    held = compliance.held_figures({3: sweep(3, vce=held_range), 4: sweep(4)}, IIN)
    found = compliance.figures(held, commutating(vce=commutating_range), IIN)
    assert (found["vce_min_v"], found["vce_max_v"]) == pytest.approx((0.42, 0.90))


def test_a_collapsed_point_fails():
    # the OUT3 sweep of the extracted core with one point at the collapsed bias of finding DR12
    columns = compliance.read_held(CASES / "compliance_held_collapsed.data")
    with pytest.raises(BenchError, match="OUT3 at 1.80 V: I3 \\+ I4 is 38.700 uA .*not at its working point"):
        compliance.held(columns, 3, IIN)


def test_the_extracted_core_passes_the_guard():
    sweeps = {output: compliance.read_held(CASES / f"compliance_held_out{output}.data") for output in (3, 4)}
    found = compliance.held_figures(sweeps, IIN)
    assert 0 < found["slope_held"] < 100
    assert 0.4 < found["vce_min_held"] < found["vce_max_held"] < 1.5


@pytest.mark.parametrize("error, fails", [(0.0199, False), (0.0201, True), (-0.0199, False), (-0.0201, True)])
def test_the_guard_limit(error, fails):
    if fails:
        with pytest.raises(BenchError, match="more than 2% apart"):
            compliance.guard(IIN * (1 + error), IIN, "point")
    else:
        compliance.guard(IIN * (1 + error), IIN, "point")


def test_a_collapsed_commutating_run_fails():
    held = compliance.held_figures({3: sweep(3), 4: sweep(4)}, IIN)
    with pytest.raises(BenchError, match="commutating, first level"):
        compliance.figures(held, commutating(total=40e-6), IIN)


def test_a_missing_commutating_figure_fails():
    held = compliance.held_figures({3: sweep(3), 4: sweep(4)}, IIN)
    printed = commutating()
    del printed["vce_min_commutating"]
    with pytest.raises(BenchError, match="printed no vce_min_commutating"):
        compliance.figures(held, printed, IIN)


def test_a_missing_level_fails():
    columns = {name: values[:-1] for name, values in sweep(3).items()}
    with pytest.raises(BenchError, match="not the 16 levels"):
        compliance.held(columns, 3, IIN)


def test_a_missing_sweep_fails():
    with pytest.raises(BenchError, match="OUT3 and OUT4 are needed"):
        compliance.held_figures({3: sweep(3)}, IIN)


def test_a_written_sweep_reads_back(tmp_path):
    columns = compliance.read_held(write(tmp_path / "held.data", sweep(3, 25.0)))
    assert compliance.held(columns, 3, IIN)[0] == pytest.approx(25.0, rel=1e-6)


@pytest.mark.parametrize("content, reason", [
    ("", "is empty"),
    ("v-sweep v(out3) v(out4) i3 i4\n1 1 1 1 1\n", "has no column vce_a"),
    ("v-sweep " + " ".join(compliance.COLUMNS) + "\n" + "1 " * 8 + "\n", "8 fields where the header names 9"),
    ("v-sweep " + " ".join(compliance.COLUMNS) + "\n" + "1 " * 8 + "x\n", "not a number"),
    ("v-sweep " + " ".join(compliance.COLUMNS) + "\n" + "1 " * 8 + "nan\n", "not finite"),
])
def test_a_garbled_sweep_fails(tmp_path, content, reason):
    path = tmp_path / "held.data"
    path.write_text(content)
    with pytest.raises(BenchError, match=reason):
        compliance.read_held(path)


def test_a_missing_sweep_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        compliance.read_held(tmp_path / "none.data")


RAW = """Title: * compliance, power-up
Date: Tue Dec 22 15:46:56  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xcore.g1)\tvoltage
\t2\tv(xcore.xbias_cr)\tvoltage
\t3\tv(xcore.net_1__2)\tvoltage
\t4\tv(xcore.x0.nsg13_hv_nmos#di)\tvoltage
Values:
 0\t2.99e-06
\t1.6
\t0.78
\t0.5
\t0.1
 1\t3.0e-06
\t1.678
\t0.787
\t0.51
\t0.11
"""


def test_levels_come_from_the_last_point_of_named_nets(tmp_path):
    path = tmp_path / "powerup.raw"
    path.write_text(RAW)
    found = compliance.levels(compliance.read_raw(path))
    assert found == {"xcore.g1": 1.678, "xcore.xbias_cr": 0.787}
    assert compliance.flat(found)


@pytest.mark.parametrize("content, reason", [
    ("", "not an ngspice ASCII rawfile"),
    (RAW.replace("\t0.11\n", ""), "not whole points"),
    (RAW.replace("\t1.678", "\tabc"), "not a number"),
])
def test_a_garbled_raw_fails(tmp_path, content, reason):
    path = tmp_path / "powerup.raw"
    path.write_text(content)
    with pytest.raises(BenchError, match=reason):
        compliance.read_raw(path)


def test_a_raw_without_the_core_fails(tmp_path):
    path = tmp_path / "powerup.raw"
    path.write_text(RAW.replace("xcore", "xother"))
    with pytest.raises(BenchError, match="no net of xcore"):
        compliance.levels(compliance.read_raw(path))


def test_inner_nets_follow_the_netlist():
    assert "v(xcore.xmirror.ea)" in compliance.body("compliance_held.sp", False)
    flattened = compliance.body("compliance_held.sp", True)
    assert "v(xcore.xmirror_ea)" in flattened and "xmirror.ea" not in flattened


def test_missing_settings_fail(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_IIN"):
        monkeypatch.delenv(name, raising=False)
    assert compliance.main([]) == 1
    assert "no folder, header, netlist, iin" in capsys.readouterr().err


def staircase(output, slope_ppm=0.0, total=IIN):
    """A held transient's waveform: the sweep's values at the end of each level, with points between them that hold
    the value of the level before."""
    levels = sweep(output, slope_ppm, total)
    ends = compliance.UP + compliance.DWELL * np.arange(1, 18)
    times = np.concatenate([[0.0], np.ravel(np.column_stack([ends - compliance.DWELL / 2, ends]))])
    columns = {"time": times}
    for name, values in levels.items():
        columns[name] = np.concatenate([[values[0]], np.ravel(np.column_stack([values, values]))])
    return columns


def fake_ngspice(outcomes, calls):
    """An ngspice stand-in: each run takes the next outcome, the held sweep or transient that it writes or an error."""

    def run(folder, name, text):
        calls.append((name, text))
        outcome = outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        columns, log = outcome
        if "time" in columns:
            names = ["time", *compliance.COLUMNS]
            rows = np.column_stack([columns[name] for name in names])
            (folder / "staircase.data").write_text(" ".join(names) + "\n" + "\n".join(
                " ".join(f"{value:.15e}" for value in row) for row in rows) + "\n")
        else:
            write(folder / "held.data", columns)
        return log

    return run


def held_sweep(tmp_path, monkeypatch, outcomes):
    calls = []
    monkeypatch.setattr(compliance, "ngspice", fake_ngspice(outcomes, calls))
    columns = compliance.sweep(tmp_path, "header.spice", "cells.spice", 3, {"level3": 2.6, "level4": "{vout}"},
                               tmp_path / "levels_out3.spice", True, IIN)
    return columns, calls


def test_a_converged_sweep_needs_no_transient(tmp_path, monkeypatch):
    columns, calls = held_sweep(tmp_path, monkeypatch, [(sweep(3, 12.0), "")])
    assert [name for name, _ in calls] == ["held_out3"]
    assert compliance.held(columns, 3, IIN)[0] == pytest.approx(12.0, rel=1e-6)


def test_a_failed_sweep_is_held_in_a_transient(tmp_path, monkeypatch, capsys):
    columns, calls = held_sweep(tmp_path, monkeypatch, [BenchError("ngspice failed"), (staircase(3, 12.0), "")])
    assert [name for name, _ in calls] == ["held_out3", "staircase_out3"]
    assert "V3 OUT3 0 PWL(0 2.6 9e-06 2.6 9.01e-06 2.5 " in calls[1][1] and "V4 OUT4 0 {vout}" in calls[1][1]
    assert "failed (ngspice failed), so its levels come from a transient" in capsys.readouterr().err
    assert compliance.held(columns, 3, IIN)[0] == pytest.approx(12.0, rel=1e-6)


def test_a_collapsed_sweep_is_held_in_a_transient(tmp_path, monkeypatch):
    _, calls = held_sweep(tmp_path, monkeypatch, [(sweep(3, total=40e-6), ""), (staircase(3), "")])
    assert [name for name, _ in calls] == ["held_out3", "staircase_out3"]


def test_a_sweep_that_needed_the_transient_operating_point_is_refused(tmp_path, monkeypatch, capsys):
    _, calls = held_sweep(tmp_path, monkeypatch, [(sweep(3), "Note: Transient op started\n"), (staircase(3), "")])
    assert len(calls) == 2
    assert "transient operating point" in capsys.readouterr().err


def test_a_collapsed_transient_fails(tmp_path, monkeypatch):
    columns, _ = held_sweep(tmp_path, monkeypatch, [BenchError("ngspice failed"), (staircase(3, total=40e-6), "")])
    with pytest.raises(BenchError, match="not at its working point"):
        compliance.held(columns, 3, IIN)


def test_a_short_transient_fails(tmp_path, monkeypatch):
    short = {name: values[:-4] for name, values in staircase(3).items()}
    with pytest.raises(BenchError, match="before the last level ends at 73.000 us"):
        held_sweep(tmp_path, monkeypatch, [BenchError("ngspice failed"), (short, "")])


@pytest.mark.parametrize("output", [3, 4])
def test_the_transient_steps_the_swept_output(output):
    sources = compliance.staircase_sources(output).splitlines()
    swept = next(line for line in sources if line.startswith(f"V{output} "))
    values = [float(word) for word in swept.split("(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == pytest.approx(2.6) and levels[-1] == pytest.approx(1.0)
    assert len(set(round(level, 6) for level in levels)) == 17
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert f"V{7 - output} OUT{7 - output} 0 {{vout}}" in sources
