"""Figures of the clock bench (benches/clock.sp) from the waveforms that it writes with wrdata."""

import argparse
import sys

import numpy as np

from scadiv import spice

# the switch source level of 0.8 V plus the 0.785 V threshold that the kit's PSP model gives sg13_hv_nmos at
# VSB = 0.8 V (operating point at mos_tt and 27 C), so a gate above it has its switch on
LEVEL = 1.585

SETTLE_PERIODS = 2
MIN_PERIODS = 8
COLUMNS = ("time", "v(clk)", "v(en)", "v(swa)", "v(swb)", "ivddl", "ivdd")


class FigureError(RuntimeError):
    pass


class Stuck(FigureError):
    """A gate that does not commutate as often as the periods require: only the count of commutations is a figure."""

    def __init__(self, message, commutations):
        super().__init__(message)
        self.commutations = commutations


def read(path):
    """{column name: values} of a wrdata file written with wr_singlescale and wr_vecnames."""
    columns = spice.read_columns(path, COLUMNS, FigureError)
    if len(columns["time"]) < 2:
        raise FigureError(f"{path} holds fewer than two rows")
    if not (np.diff(columns["time"]) > 0).all():
        raise FigureError(f"{path}: the time column does not increase")
    return columns


def crossings(time, values, level):
    """Times at which values cross level, interpolated linearly, as (rising, falling)."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def time_above(time, values, level, start, stop):
    """How long values stay above level between start and stop."""
    rising, falling = crossings(time, values, level)
    edges = sorted([(moment, 1) for moment in rising if start < moment < stop]
                   + [(moment, -1) for moment in falling if start < moment < stop])
    high = np.interp(start, time, values) > level
    total, since = 0.0, start
    for moment, step in edges:
        if high:
            total += moment - since
        high, since = step > 0, moment
    if high:
        total += stop - since
    return total


def average(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))


def overlaps(falling, rising, start, stop, period):
    """Overlap of each commutation whose outgoing gate falls within start to stop: its fall less the incoming rise."""
    found, used = [], set()
    for moment in falling[(falling >= start) & (falling < stop)]:
        if not len(rising):
            raise FigureError(f"no incoming gate rises near the commutation at {moment * 1e9:.3f} ns")
        nearest = int(np.argmin(np.abs(rising - moment)))
        if abs(rising[nearest] - moment) > period / 2 or nearest in used:
            raise FigureError(f"no incoming gate rises near the commutation at {moment * 1e9:.3f} ns")
        used.add(nearest)
        found.append(moment - rising[nearest])
    return found


def figures(columns, level=LEVEL):
    time, clock, enable = columns["time"], columns["v(clk)"], columns["v(en)"]
    gates = {"SWA": columns["v(swa)"], "SWB": columns["v(swb)"]}

    # split at the fall of EN
    logic = (clock.max() + clock.min()) / 2
    if clock.max() - clock.min() < 0.1 or enable[0] < logic:
        raise FigureError("CLK never toggles or EN is not high at the start")
    _, enable_falls = crossings(time, enable, logic)
    if not len(enable_falls):
        raise FigureError("EN never falls, so the run has no part with EN low")
    enable_off = enable_falls[0]
    edges, _ = crossings(time, clock, logic)

    # whole periods with EN high after the settling ones; an even count holds as many SWA as SWB half periods
    running = edges[edges < enable_off][SETTLE_PERIODS:]
    count = max(len(running) - 1, 0)
    count -= count % 2
    if count < MIN_PERIODS:
        raise FigureError(f"only {count} whole CLK periods with EN high after the first {SETTLE_PERIODS}, "
                          f"{MIN_PERIODS} needed")
    start, stop = running[0], running[count]
    period = (stop - start) / count

    # each fall of a gate within the window is one commutation
    found, falls, faults = {}, {}, []
    for name, values in gates.items():
        rising, falling = crossings(time, values, level)
        falls[name] = np.count_nonzero((falling >= start) & (falling < stop))
        if not falls[name] and not np.count_nonzero((rising >= start) & (rising < stop)):
            faults.append(f"{name} never crosses {level:g} V in {count} whole CLK periods")
        elif falls[name] != count // 2:
            faults.append(f"{name} falls through {level:g} V {falls[name]} times in {count} whole CLK periods, "
                          f"{count // 2} expected")
        found[name] = rising, falling
    if faults:
        raise Stuck("; ".join(faults), sum(falls.values()))

    commutations = (overlaps(found["SWA"][1], found["SWB"][0], start, stop, period)
                    + overlaps(found["SWB"][1], found["SWA"][0], start, stop, period))
    high_a = time_above(time, gates["SWA"], level, start, stop)
    high_b = time_above(time, gates["SWB"], level, start, stop)

    # static gates over the last whole period with EN low, one whole period after EN fell
    held = edges[edges > enable_off]
    if len(held) < 3:
        raise FigureError(f"only {max(len(held) - 1, 0)} whole CLK periods with EN low, 2 needed")
    window = (time >= held[-2]) & (time <= held[-1])

    return {
        "commutations": len(commutations),
        "overlap_min_ns": min(commutations) * 1e9,
        "overlap_max_ns": max(commutations) * 1e9,
        "phase_error": (high_a - high_b) / (high_a + high_b),
        "ivddl_ua": average(time, columns["ivddl"], start, stop) * 1e6,
        "ivdd_ua": average(time, columns["ivdd"], start, stop) * 1e6,
        "swa_static_v": float(gates["SWA"][window].min()),
        "swb_static_v": float(gates["SWB"][window].max()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m scadiv.clock_figures",
                                     description="figures of the clock bench from its wrdata file")
    parser.add_argument("file", help="the bench's wrdata file (clock.data in the run folder)")
    parser.add_argument("--level", type=float, default=LEVEL, help=f"gate level of a switch that is on, V ({LEVEL:g})")
    arguments = parser.parse_args(argv)
    try:
        found = figures(read(arguments.file), arguments.level)
    except Stuck as error:
        # the toggle row fails on this count; the overlap and phase figures stay unprinted, so their rows fail too
        print(f"clock_figures: {error}; only the commutations are printed", file=sys.stderr)
        print(f"commutations = {error.commutations}")
        return 0
    except FigureError as error:
        print(f"clock_figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
