"""The compliance bench of the core: power-up transients whose levels start the held DC sweeps and the commutating
transient, and a held transient where a sweep fails (benches/compliance_*.sp)."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from scadiv import spice

BENCHES = Path(__file__).resolve().parent.parent / "benches"
FIRST = 2.5
STEP = 0.1
LEVELS = 16

# the held transient: power-up, then a level every dwell, each ramped in 10 ns
UP = 5e-6
DWELL = 4e-6
RAMP = 1e-8

# I3 + I4 of a held point may lie this far from IIN. It lies 0.3 % below on the schematic at typical, where the base
# currents take their share, and about 1 % above on the extracted core at every corner; the collapsed bias gives a
# tenth of IIN or less
GUARD = 0.02

COLUMNS = ("v(out3)", "v(out4)", "i3", "i4", "vce_a", "vce_b", "vce_r", "vce_replica")
VCE = COLUMNS[4:]
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
                         r"no such vector|Unable to open|^Undefined parameter", re.M)


class BenchError(RuntimeError):
    pass


def read_raw(path):
    """{vector name: values} of an ngspice ASCII rawfile with real values."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path} is not an ngspice ASCII rawfile") from None
    if not values or len(values) % (count + 1):
        raise BenchError(f"{path} holds {len(values)} values, not whole points of {count} vectors")
    try:
        table = np.array(values, dtype=float).reshape(-1, count + 1)[:, 1:]
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def levels(vectors, instance="xcore"):
    """The last level of every named net of the instance. Device-internal nodes are left out, and so are the pieces
    that extraction splits off a net (NET__*), because nodesets on them stalled the operating point of the R-C core."""
    found = {}
    for name, values in vectors.items():
        match = re.fullmatch(rf"v\(({instance}\.[^#)]+)\)|({instance}\.[^#()]+)", name)
        if match and "__" not in (match[1] or match[2]):
            found[match[1] or match[2]] = float(values[-1])
    if not found:
        raise BenchError(f"the power-up run holds no net of {instance}")
    if not all(map(math.isfinite, found.values())):
        raise BenchError("the power-up run ended with a level that is not finite")
    return found


def flat(nodes, instance="xcore"):
    """Whether the cells inside the instance are flattened, as signoff's extraction names their nets (xcore.xbias_cr)."""
    return f"{instance}.xbias.cr" not in nodes


def body(name, flattened):
    """A bench deck less its title, its inner nets renamed where the netlist is extracted."""
    text = (BENCHES / name).read_text().split("\n", 1)[1]
    return re.sub(r"(?i)\b(xcore\.x\w+)\.", r"\1_", text) if flattened else text


def read_held(path, wanted=COLUMNS):
    """The columns of a held sweep's wrdata file, one row a point; lines that start with # are notes."""
    return spice.read_columns(path, wanted, BenchError)


def staircase_sources(output):
    """V3 and V4 of the held transient: the swept output steps down from a step above the first level, one level every
    dwell after the power-up, and the other stays at vout."""
    points = [(0.0, FIRST + STEP)]
    for level in range(1, LEVELS + 1):
        end = UP + level * DWELL
        points += [(end, FIRST + STEP * (2 - level)), (end + RAMP, FIRST + STEP * (1 - level))]
    wave = " ".join(f"{time:.9g} {value:.6g}" for time, value in points)
    other = 7 - output
    return f"V{output} OUT{output} 0 PWL({wave})\nV{other} OUT{other} 0 {{vout}}\n"


def read_staircase(path):
    """The held transient's columns at the end of each level, the leading one first."""
    columns = read_held(path, ("time", *COLUMNS))
    time = columns.pop("time")
    if len(time) < 2 or not (np.diff(time) > 0).all():
        raise BenchError(f"{path}: the time column does not increase")
    ends = UP + DWELL * np.arange(1, LEVELS + 2)
    if time[-1] < ends[-1] * (1 - 1e-9):
        raise BenchError(f"{path} stops at {time[-1] * 1e6:.3f} us, before the last level ends at {ends[-1] * 1e6:.3f} us")
    return {name: np.interp(ends, time, values) for name, values in columns.items()}


def guard(total, iin, where):
    """I3 + I4 must be IIN less what the base currents take, and a DC sweep can land on the collapsed bias instead."""
    if not abs(total / iin - 1) <= GUARD:
        raise BenchError(f"{where}: I3 + I4 is {total * 1e6:.3f} uA against IIN {iin * 1e6:.3f} uA, more than "
                         f"{GUARD:.0%} apart, so the bias is not at its working point")


def held(columns, output, iin, first=FIRST):
    """Slope and VCE range of one held sweep, whose stepped output is OUT3 or OUT4; the leading point above the first
    level is dropped."""
    voltage = columns[f"v(out{output})"]
    wanted = first - STEP * np.arange(LEVELS)
    kept = np.flatnonzero(voltage <= first + STEP / 2)
    if len(kept) != LEVELS or not np.allclose(voltage[kept], wanted, atol=1e-6):
        raise BenchError(f"the OUT{output} sweep holds {', '.join(f'{level:.2f}' for level in voltage)} V, "
                         f"not the {LEVELS} levels from {first} V down in {STEP} V steps")
    for index in kept:
        guard(columns["i3"][index] + columns["i4"][index], iin, f"OUT{output} at {voltage[index]:.2f} V")

    current = columns[f"i{output}"][kept]
    offset = current - current[0]
    slope = float(np.max(np.abs(np.diff(offset))) / (STEP * current[0]) * 1e6)
    vce = np.concatenate([columns[name][kept] for name in VCE])
    return slope, float(vce.max()), float(vce.min())


def held_figures(sweeps, iin):
    """The largest slope and the VCE range over both held sweeps, {output: columns}."""
    if sorted(sweeps) != [3, 4]:
        raise BenchError(f"held sweeps of {sorted(sweeps)} where OUT3 and OUT4 are needed")
    found = [held(columns, output, iin) for output, columns in sorted(sweeps.items())]
    return {"slope_held": max(slope for slope, _, _ in found), "vce_max_held": max(high for _, high, _ in found),
            "vce_min_held": min(low for _, _, low in found)}


def figures(held_found, commutating, iin):
    """The bench's figures from the held ones and the commutating run's printed ones."""
    wanted = ("slope_commutating", "total_commutating", "vce_max_commutating", "vce_min_commutating")
    missing = [name for name in wanted if name not in commutating]
    if missing:
        raise BenchError(f"the commutating run printed no {', '.join(missing)}")
    guard(commutating["total_commutating"], iin, "commutating, first level")
    return {
        "slope_held": held_found["slope_held"],
        "slope_commutating": commutating["slope_commutating"],
        "ppm_per_v": max(held_found["slope_held"], commutating["slope_commutating"]),
        "vce_max_v": max(held_found["vce_max_held"], commutating["vce_max_commutating"]),
        "vce_min_v": min(held_found["vce_min_held"], commutating["vce_min_commutating"]),
    }


def ngspice(folder, name, text):
    """Runs one deck in the folder; its output is kept beside it as NAME.log. Besides an error line, an aborted or
    stalled analysis fails the run."""
    try:
        done = spice.batch(folder, name, text, f"{name}.log")
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    errors = [match.group(0).strip() for match in SPICE_ERROR.finditer(done.output)]
    if done.failed or errors:
        raise BenchError(f"ngspice failed on {name}.sp ({'; '.join(errors[:2]) or f'exit {done.returncode}'}), "
                         f"see {folder / name}.log")
    return done.output


def deck(title, header, netlist, text, parameters, nodesets=None):
    lines = [title, f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"']
    if nodesets:
        lines.append(f'.include "{nodesets.name}"')
    if parameters:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in parameters.items()))
    return "\n".join(lines) + "\n" + text


def sweep(folder, header, netlist, output, start, nodesets, flattened, iin):
    """One held sweep: a DC sweep from the power-up levels, and where that fails, a transient that holds each level."""
    name = f"held_out{output}"
    try:
        log = ngspice(folder, name, deck(f"* compliance, held, OUT{output} swept", header, netlist,
                                         body("compliance_held.sp", flattened), start | {"swept": output}, nodesets))
        if "Transient op started" in log:
            raise BenchError(f"{name}: a point converged only through ngspice's transient operating point, which it "
                             "keeps unrefined")
        (folder / "held.data").replace(folder / f"{name}.data")
        columns = read_held(folder / f"{name}.data")
        held(columns, output, iin)
        return columns
    except BenchError as error:
        reason = str(error)

    name = f"staircase_out{output}"
    print(f"compliance: the OUT{output} DC sweep failed ({reason}), so its levels come from a transient", file=sys.stderr)
    ngspice(folder, name, deck(f"* compliance, held in a transient, OUT{output} swept", header, netlist,
                               staircase_sources(output) + body("compliance_staircase.sp", flattened),
                               {"t_up": UP, "dwell": DWELL}))
    (folder / "staircase.data").replace(folder / f"{name}.data")
    return read_staircase(folder / f"{name}.data")


def measure(folder, header, netlist, iin):
    """Runs the decks in the folder and returns the figures. Each held sweep starts from the levels of a power-up run
    with the outputs where the sweep starts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = {3: {"level3": FIRST + STEP, "level4": "{vout}"}, 4: {"level3": "{vout}", "level4": FIRST + STEP}}

    sweeps, nodesets, flattened = {}, {}, False
    for output in (3, 4):
        name = f"powerup_out{output}"
        ngspice(folder, name, deck(f"* compliance, power-up for OUT{output}", header, netlist,
                                   body("compliance_powerup.sp", False), start[output] | {"up": UP}))
        (folder / "powerup.raw").replace(folder / f"{name}.raw")
        found = levels(read_raw(folder / f"{name}.raw"))
        flattened = flat(found)
        nodesets[output] = folder / f"levels_out{output}.spice"
        nodesets[output].write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in sorted(found.items())))

        sweeps[output] = sweep(folder, header, netlist, output, start[output], nodesets[output], flattened, iin)
    held_found = held_figures(sweeps, iin)

    log = ngspice(folder, "commutating", deck("* compliance, commutating", header, netlist,
                                              body("compliance_commutating.sp", flattened), {}, nodesets[3]))
    return figures(held_found, spice.figures(log), iin)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m scadiv.compliance",
                                     description="the core's compliance bench, as signoff runs it with a command")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder ($SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models and parameters")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cells, the core among them")
    parser.add_argument("--iin", type=float, default=os.environ.get("SIGNOFF_IIN"), help="IIN of the corner, A")
    arguments = parser.parse_args(argv)
    missing = [name for name in ("folder", "header", "netlist", "iin") if getattr(arguments, name) is None]
    if missing:
        print(f"compliance: no {', '.join(missing)} given or set by signoff", file=sys.stderr)
        return 1
    return report("compliance", lambda: measure(arguments.folder, arguments.header, arguments.netlist,
                                                 float(arguments.iin)))


def report(program, run):
    """Prints the figures that run returns as name = value, or the bench's error; the exit status for signoff."""
    try:
        found = run()
    except BenchError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
