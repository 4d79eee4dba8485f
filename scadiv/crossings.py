"""Runs of the core outside CI: the compliance bench at the corners that cross the rppd and transistor corners
(finding DR5), and the ratio bench with an offset at one regulator's input against the plan's budget (finding DR3)."""

import argparse
import shutil
import sys
from pathlib import Path

from scadiv import compliance, spice
from scadiv.corners import CORNERS, Corner

TIMEOUT = 3600
IIN = 200e-6


class CrossingError(RuntimeError):
    pass


# the locked corners and the two that cross the rppd and transistor corners
CROSSINGS = {**CORNERS, **{corner.name: corner for corner in (
    Corner("ff_cold", "ff", "bcs", -40.0, 3.6, 1.32),
    Corner("ss_hot", "ss", "wcs", 125.0, 3.0, 1.08),
)}}

# the plan's budget terms for an S3 to S4 offset, per volt of offset: collector charge 4 C_C f / I, overlap
# 4 t_ov f / (R_b I), with C_C about 0.3 pF for 64 units and R_b about 2 kohm
COLLECTOR_CAPACITANCE = 0.3e-12
BRIDGE_OHMS = 2e3


def budget_ppm(offset, overlap, fchop=1e6, current=100e-6):
    """The two budget terms of an offset between S3 and S4, in ppm."""
    charge = 4 * COLLECTOR_CAPACITANCE * offset * fchop / current * 1e6
    bridge = 4 * offset * overlap * fchop / (BRIDGE_OHMS * current) * 1e6
    return charge, bridge


def offset_core(text, offset):
    """The core with a source of offset volts in series with the sense input of the regulator of OUT3, so that it
    holds S3 that far below VS."""
    old = "XR3 VS S3 A3 "
    if text.count(old) != 1:
        raise CrossingError("the core holds no single regulator XR3 of OUT3 sensing S3")
    return text.replace(old, "XR3 VS S3X A3 ").replace(".ends steering", f"VOFFSET S3X S3 {offset:g}\n.ends steering")


def header(crossing, parameters):
    """Models, temperature and parameters of a crossing."""
    models = spice.kit_folder() / "models"
    values = {"vdd": crossing.vdd, "vddl": crossing.vddl, "iin": IIN, "fchop": 1e6, "vout": 1.75, **parameters}
    lines = [f'.lib "{models / library}" mos_{crossing.mos}' for library in ("cornerMOSlv.lib", "cornerMOShv.lib")]
    lines += [f'.lib "{models}/cornerHBT.lib" hbt_{crossing.library}', f'.lib "{models}/cornerRES.lib" res_{crossing.library}']
    return lines + [f".temp {crossing.temperature}", ".param " + " ".join(f"{key}={value}" for key, value in values.items())]


def deck(bench_text, netlist, crossing, parameters):
    title, *body = bench_text.splitlines()
    lines = [title, *header(crossing, parameters), f'.include "{Path(netlist).resolve()}"']
    return "\n".join(lines + body) + "\n"


def run(bench, netlist, crossing, folder, parameters=None, wanted=()):
    try:
        done = spice.run(folder, deck(Path(bench).read_text(), netlist, crossing, parameters or {}), TIMEOUT)
    except spice.SpiceError as error:
        raise CrossingError(str(error)) from error
    found = spice.figures(done.output)
    missing = [name for name in wanted if name not in found]
    if done.failed or missing:
        raise CrossingError(f"{folder}: the run failed or printed no {', '.join(missing) or 'figure'} "
                            f"(ngspice exit {done.returncode}; {Path(folder) / 'run.log'})")
    return found


def run_compliance(netlist, crossing, folder):
    """The compliance bench, which runs several decks (scadiv.compliance), at a crossing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(header(crossing, {})) + "\n")
    shutil.copy(spice.kit_folder() / ".spiceinit", folder / ".spiceinit")
    try:
        return compliance.measure(folder, folder / "header.spice", netlist, IIN)
    except compliance.BenchError as error:
        raise CrossingError(f"{folder}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m scadiv.crossings")
    parser.add_argument("core", help="the core's netlist")
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--offset", type=float, default=3e-3, help="offset in series with one regulator's input, V")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        print(f"{'crossing':<10}  {'held':>10}  {'commutating':>12}  {'VCE min':>8}  {'VCE max':>8}")
        for name in ("ff_cold", "ss_hot"):
            found = run_compliance(arguments.core, CROSSINGS[name], folder / f"compliance_{name}")
            print(f"{name:<10}  {found['slope_held']:>6.1f} ppm/V  {found['slope_commutating']:>8.1f} ppm/V  "
                  f"{found['vce_min_v']:>6.3f} V  {found['vce_max_v']:>6.3f} V", flush=True)

        shifted = folder / "core_offset.spice"
        shifted.parent.mkdir(parents=True, exist_ok=True)
        shifted.write_text(offset_core(Path(arguments.core).read_text(), arguments.offset))
        overlap = 0.3e-9
        plain = run("benches/ratio.sp", arguments.core, CROSSINGS["typical"], folder / "ratio_plain",
                    {"overlap": overlap}, ("error_ppm",))["error_ppm"]
        offset = run("benches/ratio.sp", shifted, CROSSINGS["typical"], folder / "ratio_offset", {"overlap": overlap},
                     ("error_ppm",))["error_ppm"]
        charge, bridge = budget_ppm(arguments.offset, overlap)
        print(f"\nratio at typical, 0.3 ns overlap: {plain:.3f} ppm plain, {offset:.3f} ppm with "
              f"{1000 * arguments.offset:g} mV at the sense input of XR3; budget {charge:.1f} ppm collector charge + "
              f"{bridge:.1f} ppm overlap = {charge + bridge:.1f} ppm")
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
