"""The loop bench of the core: each regulation loop broken at the core's ports between a regulator's output and its
lower cascode's gate (benches/loop.sp), from the levels of a power-up run."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from scadiv import compliance, spice
from scadiv.compliance import BenchError

LOWEST = 1.0
HIGHEST = 2.5

# the power-up run names the nets (flattened or not) and gives the current that the loop deck's own operating point must
# reach; the shared IB node of the regulators settles with a time constant of about 1 us, and at 5 us IB still lay 60 mV
# below its final level on the R-C core at typical
UP = 12e-6

# the loop deck's I3 + I4 against the power-up run's at its end: the trapezoidal transient operating point that ngspice
# fell back on was 0.33 % off at typical, where the Gear one lies within 3e-7 at every point (doc/core.rst, "Solver")
AGREE = 5e-4



def read_ac(path):
    """{name: complex values} and the frequencies of a file that wrdata wrote from an ac plot with wr_vecnames, where
    each vector takes a real and an imaginary column under its name."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    except (OSError, UnicodeDecodeError) as fault:
        raise BenchError(f"cannot read {path}: {fault.strerror if isinstance(fault, OSError) else fault}") from None
    if len(lines) < 3:
        raise BenchError(f"{path} holds fewer than 2 frequencies")
    names = [name.lower() for name in lines[0].split()]
    if names[0] != "frequency" or len(names) % 2 != 1 or names[1::2] != names[2::2]:
        raise BenchError(f"{path} is not an ac file of complex vectors: {' '.join(names)}")
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path} has rows of other lengths than its {len(names)} columns")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    if not np.isfinite(data).all():
        raise BenchError(f"{path} holds a value that is not finite")
    frequency = data[:, 0]
    if not (np.diff(frequency) > 0).all() or not frequency[0] > 0:
        raise BenchError(f"{path}: the frequencies do not rise from above zero")
    return frequency, {names[index]: data[:, index] + 1j * data[:, index + 1] for index in range(1, len(names), 2)}


def tian(forward, returned, probe_current):
    """The loop gain T from the two injections at a break between the driving side (the regulator's output) and the
    loaded side (the gate). forward: the voltage run's (driving side, loaded side) voltages; probe_current: the current
    run's current through the series probe from the driving to the loaded side, with 1 A injected into the loaded
    side. T_v = -v_driving / v_loaded, T_i = -i_probe / (i_probe + 1), and T = (T_v T_i - 1) / (T_v + T_i + 2)."""
    voltage = -forward / returned
    current = -probe_current / (probe_current + 1)
    return (voltage * current - 1) / (voltage + current + 2)


def margins(frequency, gain):
    """Loop gain at the lowest frequency in dB, the first unity crossing in Hz and the least phase margin over every
    crossing, in degrees. The loop must be negative feedback at the lowest frequency and cross unity in the range."""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if not abs(phase[0]) < 90:
        raise BenchError(f"the loop gain's phase is {phase[0]:.1f} degrees at {frequency[0]:g} Hz, so the loop is not "
                         "negative feedback there")
    if magnitude[0] <= 0:
        raise BenchError(f"the loop gain is {magnitude[0]:.2f} dB at {frequency[0]:g} Hz, under unity")
    crossings = np.flatnonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))
    if not len(crossings):
        raise BenchError(f"the loop gain stays above unity up to {frequency[-1]:g} Hz")
    found = []
    for index in crossings:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        where = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
        found.append((where, 180 + phase[index] + share * (phase[index + 1] - phase[index])))
    return float(magnitude[0]), float(found[0][0]), float(min(margin for _, margin in found))


def loop_figures(voltage_run, current_run, output):
    """Gain, unity frequency and phase margin of the loop of OUT3 or OUT4 from its two ac files."""
    frequency, forward = read_ac(voltage_run)
    other, returned = read_ac(current_run)
    if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-9):
        raise BenchError(f"{voltage_run} and {current_run} are not on the same frequencies")
    names = (f"v(a{output})", f"v(gl{output})", f"i(vp{output})")
    for found, path in ((forward, voltage_run), (returned, current_run)):
        missing = [name for name in names if name not in found]
        if missing:
            raise BenchError(f"{path} has no {', '.join(missing)}")
    gain = tian(forward[names[0]], forward[names[1]], returned[names[2]])
    return margins(frequency, gain)


def figures(loops):
    """The worse loop's figures from {output: (gain, unity, margin)} of both outputs."""
    if sorted(loops) != [3, 4]:
        raise BenchError(f"a loop of {sorted(loops)} where OUT3 and OUT4 are needed")
    return {"phase_margin_deg": min(margin for _, _, margin in loops.values()),
            "gain_db": min(gain for gain, _, _ in loops.values()),
            "unity_mhz": min(unity for _, unity, _ in loops.values()) / 1e6}


def powered(vectors):
    """I3 + I4 at the end of the power-up run."""
    missing = [name for name in ("i(v3)", "i(v4)") if name not in vectors]
    if missing:
        raise BenchError(f"the power-up run holds no {', '.join(missing)}")
    total = -float(vectors["i(v3)"][-1]) - float(vectors["i(v4)"][-1])
    if not math.isfinite(total):
        raise BenchError("the power-up run ended with an output current that is not finite")
    return total


def agree(total, reference, where):
    """The operating point's I3 + I4 must lie within AGREE of the power-up run's."""
    if not abs(total / reference - 1) <= AGREE:
        raise BenchError(f"{where}: I3 + I4 is {total * 1e6:.4f} uA against {reference * 1e6:.4f} uA at the end of the "
                         f"power-up run, more than {AGREE:.2%} apart")


def measure(folder, header, netlist, iin, level):
    """Runs the power-up and the loop deck in the folder and returns the figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    compliance.ngspice(folder, "powerup", compliance.deck("* loop, power-up", header, netlist,
                                                          compliance.body("compliance_powerup.sp", False),
                                                          {"level3": level, "level4": level, "up": UP}))
    vectors = compliance.read_raw(folder / "powerup.raw")
    found = compliance.levels(vectors)
    reference = powered(vectors)
    flattened = compliance.flat(found)
    nodesets = folder / "levels.spice"
    nodesets.write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in sorted(found.items())))

    log = compliance.ngspice(folder, "loop", compliance.deck("* loop", header, netlist,
                                                             compliance.body("loop.sp", flattened),
                                                             {"vloop": level},
                                                             nodesets))
    printed = spice.figures(log)
    missing = [name for name in ("i3", "i4") if name not in printed]
    if missing:
        raise BenchError(f"the loop deck printed no {', '.join(missing)}")
    if "Transient op finished successfully" not in log:
        raise BenchError("the loop deck's operating point did not come from its transient operating point")
    where = f"the loop's operating point at {level:.2f} V"
    compliance.guard(printed["i3"] + printed["i4"], iin, where)
    agree(printed["i3"] + printed["i4"], reference, where)

    loops = {output: loop_figures(folder / f"loop{output}_voltage.data", folder / f"loop{output}_current.data", output)
             for output in (3, 4)}
    return figures(loops)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m scadiv.loop",
                                     description="the core's loop bench, as signoff runs it with a command")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder ($SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models and parameters")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cells, the core among them")
    parser.add_argument("--iin", type=float, default=os.environ.get("SIGNOFF_IIN"), help="IIN of the corner, A")
    parser.add_argument("--level", type=float, default=os.environ.get("SIGNOFF_VLOOP"),
                        help="level of both outputs, V ($SIGNOFF_VLOOP)")
    arguments = parser.parse_args(argv)
    missing = [name for name in ("folder", "header", "netlist", "iin", "level") if getattr(arguments, name) is None]
    if missing:
        print(f"loop: no {', '.join(missing)} given or set by signoff", file=sys.stderr)
        return 1
    if not (math.isfinite(arguments.level) and LOWEST - 1e-9 <= arguments.level <= HIGHEST + 1e-9):
        print(f"loop: the level {arguments.level} V lies outside {LOWEST} to {HIGHEST} V", file=sys.stderr)
        return 1
    return compliance.report("loop", lambda: measure(arguments.folder, arguments.header, arguments.netlist,
                                                      float(arguments.iin), arguments.level))


if __name__ == "__main__":
    sys.exit(main())
