import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from scadiv import compliance, config, kit, loop, netlist, sizing, spice
from scadiv.compliance import BenchError
from scadiv.layout import floorplan
from tests.conftest import ROOT

IIN = 200e-6
# the bench's grid: ac dec 20 10 1g
FREQUENCY = np.logspace(1, 9, 161)
AC_NAMES = ("v(a3)", "v(gl3)", "i(vp3)")


# tian

def injections(transconductance, output, load, reverse=0.0):
    """The voltage run's v_a and v_b and the current run's probe current of a loop whose regulator drives node a with
    -G v_b into Yo, whose gate node b has YL to ground and draws reverse * v_a."""

    def solve(voltage, current):
        # unknowns v_a, v_b and i_probe (a to b); rows: node a, node b, the series source
        matrix = np.array([[output, transconductance, 1], [reverse, load, -1], [1, -1, 0]], dtype=complex)
        return np.linalg.solve(matrix, np.array([0, current, voltage], dtype=complex))

    driving, loaded, _ = solve(1, 0)
    _, _, probe = solve(0, 1)
    return driving, loaded, probe


def admittances(s):
    return 2e-3, 4e-6 + s * 1.5e-12, 1e-7 + s * 0.8e-12


@pytest.mark.parametrize("s", [2j * math.pi * 10, 2j * math.pi * 1e5, 2j * math.pi * 3e7, 2j * math.pi * 1e9,
                               -2e6 + 5e7j, 1e5 - 3e6j])
def test_tian_gives_the_unilateral_loop_gain(s):
    transconductance, output, load = admittances(s)
    found = loop.tian(*injections(transconductance, output, load))
    assert found == pytest.approx(transconductance / (output + load), rel=1e-9)


@pytest.mark.parametrize("s", [2j * math.pi * 1e3, 2j * math.pi * 1e7, -2e6 + 5e7j])
def test_tian_of_a_bilateral_loop(s):
    # with the reverse term Gr the voltage run gives T_v = (G + YL) / (Yo + Gr) and the current run
    # T_i = (Yo + G) / (YL + Gr), so T = (T_v T_i - 1) / (T_v + T_i + 2) = (G - Gr) / (Yo + YL + 2 Gr). this is not
    # the return ratio G / (Yo + YL), but 1 + T vanishes where Yo + YL + G + Gr does, at the closed loop's poles
    transconductance, output, load = admittances(s)
    reverse = 2e-5 + s * 0.3e-12
    found = loop.tian(*injections(transconductance, output, load, reverse))
    assert found == pytest.approx((transconductance - reverse) / (output + load + 2 * reverse), rel=1e-9)
    assert abs(found / (transconductance / (output + load)) - 1) > 1e-3


# margins

def two_poles(gain, first, second, frequency=FREQUENCY):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_poles_by_hand(gain, first, second):
    """Gain at 10 Hz in dB, unity frequency and phase margin. |T| = 1 is a quadratic in u = f^2:
    u^2 / (f1 f2)^2 + u (1 / f1^2 + 1 / f2^2) + 1 - A0^2 = 0."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return 20 * math.log10(abs(two_poles(gain, first, second, 10.0))), unity, margin


@pytest.mark.parametrize("gain, first, second", [(1e4, 100, 1.48e6), (1e4, 100, 1.52e6), (1e4, 100, 3e5),
                                                 (3e3, 30, 2e6), (1e5, 10, 1e8)])
def test_margins_of_a_two_pole_loop(gain, first, second):
    found = loop.margins(FREQUENCY, two_poles(gain, first, second))
    low, unity, margin = two_poles_by_hand(gain, first, second)
    assert found[0] == pytest.approx(low, abs=1e-9)
    assert found[1] == pytest.approx(unity, rel=0.01)
    assert found[2] == pytest.approx(margin, abs=0.2)


@pytest.mark.parametrize("second, passes", [(1.48e6, False), (1.52e6, True)])
def test_margins_just_below_and_above_60_degrees_stay_on_their_side(second, passes):
    margin = two_poles_by_hand(1e4, 100, second)[2]
    assert abs(margin - 60) < 0.5 and (margin > 60) == passes
    assert (loop.margins(FREQUENCY, two_poles(1e4, 100, second))[2] > 60) == passes


@pytest.mark.parametrize("gain, reason", [
    (two_poles(1e4, 1e8, 1e9), "stays above unity up to 1e\\+09 Hz"),
    (two_poles(0.5, 1e4, 1e6), "-6.02 dB at 10 Hz, under unity"),
    (two_poles(-1e4, 1e4, 1e6), "phase is 179.9 degrees at 10 Hz, so the loop is not negative feedback"),
])
def test_a_loop_without_a_proper_crossing_fails(gain, reason):
    with pytest.raises(BenchError, match=reason):
        loop.margins(FREQUENCY, gain)


def resonant(frequency, centre, zero_q, pole_q):
    s = 1j * frequency / centre
    return 1e4 / (1 + 1j * frequency / 100) * (s * s + s / zero_q + 1) / (s * s + s / pole_q + 1)


def crossing_margins(*shape):
    fine = np.logspace(1, 9, 80001)
    level = np.log(np.abs(resonant(fine, *shape)))
    found = []
    for index in np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:])):
        where = brentq(lambda f: math.log(abs(resonant(f, *shape))), fine[index], fine[index + 1], xtol=1e-9)
        found.append(180 + math.degrees(np.angle(resonant(where, *shape))))
    return found


# a peak above the unity frequency lifts the gain back over unity and takes the worse crossing last; a trap below it
# dips the gain under unity and takes it first
@pytest.mark.parametrize("shape, worse", [((5e6, 0.5, 4.0), -1), ((2e5, 4.0, 0.5), 0)])
def test_the_least_margin_of_every_crossing_counts(shape, worse):
    margins = crossing_margins(*shape)
    assert len(margins) == 3 and margins[worse] == min(margins)
    assert sorted(margins)[1] - min(margins) > 40
    assert loop.margins(FREQUENCY, resonant(FREQUENCY, *shape))[2] == pytest.approx(min(margins), abs=1.0)


# figures

@pytest.mark.parametrize("worse", [3, 4])
def test_the_worse_loop_sets_the_figures(worse):
    loops = {output: (62.0, 3e6, 55.0) if output == worse else (80.0, 5e6, 68.0) for output in (3, 4)}
    found = loop.figures(loops)
    assert found == pytest.approx({"phase_margin_deg": 55.0, "gain_db": 62.0, "unity_mhz": 3.0})


def test_a_missing_output_fails():
    with pytest.raises(BenchError, match="a loop of \\[3\\] where OUT3 and OUT4 are needed"):
        loop.figures({3: (80.0, 5e6, 68.0)})


# read_ac

def ac_text(frequency, vectors):
    """A file laid out as ngspice's wrdata writes complex vectors with wr_vecnames and wr_singlescale."""
    names = ["frequency"] + [name for name in vectors for _ in range(2)]
    columns = [frequency] + [part for values in vectors.values() for part in (values.real, values.imag)]
    rows = [" ".join(f"{value: .15e}" for value in row) + " " for row in np.column_stack(columns)]
    return "".join(f" {name:<22}" for name in names) + "\n" + "\n".join(rows) + "\n"


def ac_vectors():
    frequency = FREQUENCY[:5]
    return frequency, {name: (index + 1) * np.exp(-1j * frequency / 40) for index, name in enumerate(AC_NAMES)}


def test_an_ac_file_reads_back(tmp_path):
    frequency, vectors = ac_vectors()
    path = tmp_path / "loop3_voltage.data"
    path.write_text(ac_text(frequency, vectors))
    assert path.read_text().startswith(" frequency              v(a3)                  v(a3)")
    found_frequency, found = loop.read_ac(path)
    assert found_frequency == pytest.approx(frequency, rel=1e-14)
    assert list(found) == list(AC_NAMES)
    for name in AC_NAMES:
        assert found[name] == pytest.approx(vectors[name], rel=1e-14)


def garble(change):
    return change(ac_text(*ac_vectors()).splitlines())


def with_row(lines, index, row):
    return "\n".join(lines[:index] + [row] + lines[index + 1:]) + "\n"


def with_field(lines, index, column, text):
    fields = lines[index].split()
    return with_row(lines, index, " ".join(fields[:column] + [text] + fields[column + 1:]))


def short_row(lines):
    return with_row(lines, 2, lines[2].rsplit(None, 1)[0])


@pytest.mark.parametrize("content, reason", [
    ("", "fewer than 2 frequencies"),
    (garble(lambda lines: "\n".join(lines[:2]) + "\n"), "fewer than 2 frequencies"),
    (garble(lambda lines: with_field(lines, 3, 4, "1.0e+0x")), "not a number"),
    (garble(lambda lines: "\n".join([lines[0]] + [line.rsplit(None, 1)[0] for line in lines[1:]]) + "\n"),
     "rows of other lengths than its 7 columns"),
    (garble(lambda lines: with_row(lines, 0, " frequency v(a3) v(gl3) v(a3) v(gl3) i(vp3) i(vp3)")),
     "not an ac file of complex vectors"),
    (garble(lambda lines: with_row(lines, 0, " frequency v(a3) v(a3) v(gl3) v(gl3) i(vp3)")),
     "not an ac file of complex vectors"),
    (garble(lambda lines: "\n".join([lines[0], lines[2], lines[1]] + lines[3:]) + "\n"), "do not rise"),
    (garble(lambda lines: "\n".join(lines[:3] + [lines[2]] + lines[3:]) + "\n"), "do not rise"),
    (garble(lambda lines: with_field(lines, 1, 0, "0")), "do not rise from above zero"),
    (garble(lambda lines: with_field(lines, 2, 3, "nan")), "not finite"),
])
def test_a_garbled_ac_file_fails(tmp_path, content, reason):
    path = tmp_path / "loop3_voltage.data"
    path.write_text(content)
    with pytest.raises(BenchError, match=reason):
        loop.read_ac(path)


def test_a_single_short_row_fails(tmp_path):
    path = tmp_path / "loop3_voltage.data"
    path.write_text(garble(short_row))
    with pytest.raises(BenchError):
        loop.read_ac(path)


def test_a_single_short_row_is_named_as_such(tmp_path):
    path = tmp_path / "loop3_voltage.data"
    path.write_text(garble(short_row))
    with pytest.raises(BenchError, match="rows of other lengths"):
        loop.read_ac(path)


def test_a_missing_ac_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read .*none.data: No such file"):
        loop.read_ac(tmp_path / "none.data")


# the operating point

def test_the_power_up_current_is_the_sum_of_both_outputs():
    vectors = {"i(v3)": np.array([0.0, -100e-6]), "i(v4)": np.array([0.0, -102e-6])}
    assert loop.powered(vectors) == pytest.approx(202e-6, rel=1e-12)


@pytest.mark.parametrize("vectors, reason", [({"i(v3)": np.array([-1e-4])}, r"holds no i\(v4\)"),
                                             ({"i(v4)": np.array([-1e-4])}, r"holds no i\(v3\)"),
                                             ({"i(v3)": np.array([np.nan]), "i(v4)": np.array([-1e-4])},
                                              "not finite")])
def test_a_power_up_run_without_both_currents_fails(vectors, reason):
    with pytest.raises(BenchError, match=reason):
        loop.powered(vectors)


@pytest.mark.parametrize("share, passes", [(0.99 * loop.AGREE, True), (1.01 * loop.AGREE, False),
                                           (-0.99 * loop.AGREE, True), (-1.01 * loop.AGREE, False),
                                           (0.0033, False), (-0.0033, False)])
def test_the_operating_point_must_agree_with_the_power_up_run(share, passes):
    # the last pair is the trapezoidal transient operating point's 0.33 % at typical
    reference = 202.05e-6
    if passes:
        loop.agree(reference * (1 + share), reference, "here")
        loop.agree(reference, reference * (1 + share), "here")
    else:
        with pytest.raises(BenchError, match="apart"):
            loop.agree(reference * (1 + share), reference, "here")
        with pytest.raises(BenchError, match="apart"):
            loop.agree(reference, reference * (1 + share), "here")


LOOP_LOG = "i3 = 1.009757930905062e-04\ni4 = 1.010769487101918e-04\n"


@pytest.mark.parametrize("log, reason", [
    (LOOP_LOG, "did not come from its transient operating point"),
    ("Note: Transient op finished successfully\n" + LOOP_LOG.replace("1.0097", "0.9757"), "apart"),
    ("Note: Transient op finished successfully\ni3 = 1e-4\n", "printed no i4")])
def test_a_loop_operating_point_that_is_not_the_transient_one_fails(monkeypatch, tmp_path, log, reason):
    # the power-up run's end is the Gear operating point at typical on the compacted steering; the second log's I3 is
    # the trapezoidal transient operating point's, 3.4 % low
    vectors = {"v(xcore.xbias_cr)": np.array([1.2]), "i(v3)": np.array([-1.009757860520758e-4]),
               "i(v4)": np.array([-1.010769416606432e-4])}
    monkeypatch.setattr(compliance, "ngspice", lambda folder, name, text: log)
    monkeypatch.setattr(compliance, "read_raw", lambda path: vectors)
    with pytest.raises(BenchError, match=reason):
        loop.measure(tmp_path, "header.spice", "cells.spice", IIN, 1.0)


# main

SETTINGS = {"SIGNOFF_DIR": "run", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
            "SIGNOFF_IIN": "200e-6", "SIGNOFF_VLOOP": "1.75"}


@pytest.mark.parametrize("name, said", [("SIGNOFF_VLOOP", "no level"), ("SIGNOFF_IIN", "no iin"),
                                        ("SIGNOFF_NETLIST", "no netlist")])
def test_a_missing_setting_fails(monkeypatch, capsys, name, said):
    for key, value in SETTINGS.items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv(name)
    assert loop.main([]) == 1
    assert f"loop: {said} given or set by signoff" in capsys.readouterr().err


def test_the_command_exits_1_without_its_settings(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {key: value for key, value in SETTINGS.items() if key != "SIGNOFF_HEADER"}
    environment["PYTHONPATH"] = str(ROOT)
    done = subprocess.run([sys.executable, "-m", "scadiv.loop"], cwd=tmp_path, env=environment, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 1
    assert "loop: no header given or set by signoff" in done.stderr


@pytest.mark.parametrize("level", ["0.9", "0.99", "2.51", "2.6", "nan"])
def test_a_level_outside_the_range_fails(tmp_path, capsys, level):
    folder = tmp_path / "run"
    arguments = ["--folder", str(folder), "--header", "header.spice", "--netlist", "cells.spice", "--iin", "200e-6",
                 "--level", level]
    assert loop.main(arguments) == 1
    assert "lies outside 1.0 to 2.5 V" in capsys.readouterr().err
    assert not folder.exists()


@pytest.mark.parametrize("level", ["1.0", "2.5"])
def test_the_figures_are_printed(monkeypatch, capsys, level):
    calls = []

    def measured(*arguments):
        calls.append(arguments)
        return {"phase_margin_deg": 67.9, "gain_db": 80.3, "unity_mhz": 4.84}

    monkeypatch.setattr(loop, "measure", measured)
    settings = SETTINGS | {"SIGNOFF_VLOOP": level}
    for key, value in settings.items():
        monkeypatch.setenv(key, value)
    assert loop.main([]) == 0
    assert calls == [("run", "header.spice", "cells.spice", 200e-6, float(level))]
    assert capsys.readouterr().out.splitlines() == ["phase_margin_deg = 67.9", "gain_db = 80.3", "unity_mhz = 4.84"]


def test_a_failed_bench_exits_1(monkeypatch, capsys):
    def measured(*arguments):
        raise BenchError("the loop gain stays above unity up to 1e+09 Hz")

    monkeypatch.setattr(loop, "measure", measured)
    for key, value in SETTINGS.items():
        monkeypatch.setenv(key, value)
    assert loop.main([]) == 1
    assert "loop: the loop gain stays above unity" in capsys.readouterr().err


# the core at typical

@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    """The core's schematic as make all writes it, a header as signoff gives it at typical, and one bench run with both
    outputs at 1.0 V."""
    folder = tmp_path_factory.mktemp("loop")
    source = "configs/default.toml"
    result = sizing.size(kit.load(), config.load(ROOT / source).input_current)
    plan = floorplan.mirror_array(result.mirror.units, result.mirror.reference_nx)
    core = folder / "core.spice"
    core.write_text(netlist.core(netlist.mirror(result.mirror, plan, source), netlist.steering(result.steering, source),
                                 netlist.bias(result.bias, source), source))

    models = spice.kit_folder() / "models"
    header = folder / "header.spice"
    header.write_text("\n".join([f'.lib "{models / library}" {section}' for library, section in (
        ("cornerMOShv.lib", "mos_tt"), ("cornerHBT.lib", "hbt_typ"), ("cornerRES.lib", "res_typ"),
        ("cornerCAP.lib", "cap_typ"))] + [".temp 27", ".param vdd=3.3 vddl=1.2 iin=200e-6 fchop=1e6 vout=1.75"]) + "\n")

    run = folder / "run"
    run.mkdir()
    shutil.copy(spice.kit_folder() / ".spiceinit", run / ".spiceinit")
    # the schematic's operating points converge from levels taken at 5 us; the R-C core needs the bench's 12 us
    up, loop.UP = loop.UP, 5e-6
    try:
        found = loop.measure(run, header, core, IIN, 1.0)
    finally:
        loop.UP = up
    print(f"loop bench at typical, 1.0 V: {found}")
    return found, run, header, core


def test_the_loop_bench_at_typical_meets_its_rows(typical_run):
    found = typical_run[0]
    assert 55 < found["phase_margin_deg"] < 80
    assert found["gain_db"] > 60


BROKEN = """* loop 3 broken at the regulator's sense input
.include "{header}"
.include "core_broken.spice"
.include "levels.spice"

Xcore SWA SWB IIN OUT3 OUT4 VDD VSS GL3 GL4 GL3 GL4 S3 S3X core

Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Iin VDD IIN {{iin}}
V3 OUT3 0 1.0
V4 OUT4 0 1.0
Vswa SWA 0 {{vdd}}
Vswb SWB 0 0

* the inductor closes the loop for the operating point, the capacitor drives the sense input alone
Lb S3X S3 1e9
Cb S3X DRIVE 1
Vac DRIVE 0 0 ac 1

.option reltol=1e-5

.control
set numdgt=15
set wr_vecnames
set wr_singlescale
op
let s3_broken = v(s3)
print s3_broken
ac dec 20 10 1g
wrdata broken.data v(s3) v(s3x)
.endc

.end
"""


def test_the_tian_loop_gain_agrees_with_an_open_loop_break_at_the_sense_input(typical_run, tmp_path):
    # the break leaves the gate capacitance of the regulator's pair off S3; its pole lies far above the unity frequency
    _, run, header, core = typical_run
    folder = tmp_path / "broken"
    text = core.read_text()
    for old, new in (("XR3 VS S3 A3", "XR3 VS S3X A3"),
                     ("GL3 GL4 OUT3 OUT4 VDD VSS\n", "GL3 GL4 OUT3 OUT4 VDD VSS S3 S3X\n"),
                     (" OUT3 OUT4 VDD VSS steering\n", " OUT3 OUT4 VDD VSS S3 S3X steering\n"),
                     ("VDD VSS A3 A4 GL3 GL4\n", "VDD VSS A3 A4 GL3 GL4 S3 S3X\n")):
        assert text.count(old) == 1, old
        text = text.replace(old, new)

    # S3 is a port of the core now, so its power-up level goes on the outer net
    levels = (run / "levels.spice").read_text()
    assert levels.count("v(xcore.xsteering.s3)=") == 1
    folder.mkdir()
    shutil.copy(spice.kit_folder() / ".spiceinit", folder / ".spiceinit")
    (folder / "core_broken.spice").write_text(text)
    (folder / "levels.spice").write_text(levels.replace("v(xcore.xsteering.s3)=", "v(s3)="))
    done = spice.batch(folder, "broken", BROKEN.format(header=header), "broken.log", 300)
    assert not done.failed and "Transient op started" not in done.output, done.output[-2000:]

    printed = spice.figures((run / "loop.log").read_text())
    assert spice.figures(done.output)["s3_broken"] == pytest.approx(printed["s3"], abs=1e-6)

    frequency, vectors = loop.read_ac(folder / "broken.data")
    broken = loop.margins(frequency, -vectors["v(s3)"] / vectors["v(s3x)"])
    tian = loop.loop_figures(run / "loop3_voltage.data", run / "loop3_current.data", 3)
    print(f"loop 3 at typical, 1.0 V: Tian {tian[2]:.2f} deg, {tian[0]:.2f} dB; "
          f"broken at the sense input {broken[2]:.2f} deg, {broken[0]:.2f} dB")
    assert broken[2] == pytest.approx(tian[2], abs=5.0)
    assert broken[0] == pytest.approx(tian[0], abs=1.0)


def test_the_held_movement_agrees_with_two_operating_points_with_the_regulator_bypassed(typical_run, tmp_path):
    # a second simulation of the hold bench's figure: with the regulated core's own S3 near 0.02 mV/V the difference of
    # two operating points is lost in their tolerances, so the comparison runs with XL3's gate on G1, as in the planted
    # fault
    _, run, header, core = typical_run
    folder = tmp_path / "bypassed"
    folder.mkdir()
    text = core.read_text()
    assert text.count("XL3 M3 GL3 S3 VSS") == 1
    (folder / "core_bypassed.spice").write_text(text.replace("XL3 M3 GL3 S3 VSS", "XL3 M3 G1 S3 VSS"))
    shutil.copy(spice.kit_folder() / ".spiceinit", folder / ".spiceinit")
    shutil.copy(run / "levels.spice", folder / "levels.spice")

    title, body = (ROOT / "benches" / "hold.sp").read_text().split("\n", 1)
    deck = f'{title}\n.include "{header}"\n.include "core_bypassed.spice"\n{body}'
    done = spice.batch(folder, "hold", deck, "hold.log", 300)
    assert not done.failed, done.output[-2000:]
    transient = spice.figures(done.output)["s3_mv_per_v"]

    points = f"""* held step of OUT3 with XL3's gate on G1 by two operating points
.include "{header}"
.include "core_bypassed.spice"
.include "levels.spice"
Xcore SWA SWB IIN OUT3 OUT4 VDD VSS GL3 GL4 GL3 GL4 core
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Iin VDD IIN {{iin}}
V3 OUT3 0 1.0
V4 OUT4 0 1.0
Vswa SWA 0 {{vdd}}
Vswb SWB 0 0
.option reltol=1e-6 abstol=1e-14 vntol=1e-9
.control
op
let s3_low = v(xcore.xsteering.s3)
print s3_low
alter v3 = 1.1
op
let s3_high = v(xcore.xsteering.s3)
print s3_high
.endc
.end
"""
    done = spice.batch(folder, "points", points, "points.log", 300)
    assert not done.failed, done.output[-2000:]
    printed = spice.figures(done.output)
    secant = abs(printed["s3_high"] - printed["s3_low"]) / 0.1 * 1e3
    print(f"held movement of S3 with XL3 on G1 at typical: {secant:.3f} mV/V between two operating points, "
          f"{transient:.3f} mV/V from the hold bench's transient")
    assert secant > 1.0
    assert transient == pytest.approx(secant, rel=0.05)
