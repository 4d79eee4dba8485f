import argparse
import json
import sys
from pathlib import Path

from scadiv import config, kit, mc, netlist, sizing
from scadiv.layout import bias, clock, core, divider, mirror, steering
from scadiv.layout.pcell import PCellError, PCells


def sizing_path(build, chip):
    return Path(build) / chip.name / "sizing.json"


def read_sizing(path):
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise sizing.SizingError(f"{path} can't be read ({error.strerror or error}); run scadiv size first") from error
    except json.JSONDecodeError as error:
        raise sizing.SizingError(f"{path} is not JSON ({error})") from error
    if not isinstance(record, dict) or not isinstance(record.get("mirror"), dict):
        raise sizing.SizingError(f"{path} holds no mirror sizing")
    return record


def report(chip, result, trade):
    mirror_sizing = result.mirror
    lines = [f"{chip.name}: mirror sized for a three-sigma D of {result.target_3sigma_pct:g} % at V_RE = "
             f"{mirror_sizing.v_re:g} V and 2I = {mirror_sizing.input_current * 1e6:g} uA", ""]
    rows = [
        ("k, npn13G2 of Nx = 1 in each of A and B", f"{mirror_sizing.units}"),
        (f"R, npn13G2 of Nx = {mirror_sizing.reference_nx}", f"{2 * mirror_sizing.units // mirror_sizing.reference_nx}"),
        ("rppd segment w", f"{mirror_sizing.segment_w:g} um"),
        ("rppd segment l, each leg", f"{mirror_sizing.segment_l:g} um"),
        ("rppd segment b", f"{mirror_sizing.segment_bends}"),
        ("rppd segment resistance", f"{mirror_sizing.segment_ohms:.1f} ohm"),
        ("segments in each of A and B", f"{mirror_sizing.segments}"),
        ("mirror area estimate", f"{result.area_um2:.0f} um2 of {sizing.MIRROR_AREA_BUDGET:.0f}"),
    ]
    width = max(len(name) for name, _ in rows)
    lines += [f"{name:<{width}}  {value}" for name, value in rows] + [""]

    lines.append(f"{'corner':<10}  {'V_RE':>8}  {'1+V_RE/nVt':>10}  {'sigma_R':>8}  {'sigma(D)':>8}  {'3 sigma':>8}")
    for name, value in result.predictions.items():
        mark = "  worst" if name == result.worst_corner else ""
        lines.append(f"{name:<10}  {value.v_re:>6.4f} V  {value.degeneration:>10.3f}  {value.sigma_r_pct:>6.4f} %  "
                     f"{value.sigma_d_pct:>6.4f} %  {3 * value.sigma_d_pct:>6.4f} %{mark}")
    lines += ["",
              f"static_d margin at {result.worst_corner}: {result.d_margin_pct:.4f} % (limit {sizing.D_LIMIT_PCT:g} %)",
              f"compliance margin at {sizing.COMPLIANCE_CORNER}: {1000 * result.compliance_margin:.1f} mV (lowest "
              f"output {result.lowest_output:.4f} V against {sizing.LOWEST_OUTPUT:g} V)"]
    for row in result.fails:
        lines.append(f"fails: {row}")

    lines += ["", "trade over V_RE at the same target:",
              f"{'V_RE':>6}  {'k':>4}  {'w':>5}  {'l':>7}  {'b':>3}  {'3 sigma':>8}  {'compliance':>10}  fails"]
    for point in trade:
        sizes = point.mirror
        lines.append(f"{sizes.v_re:>6.2f}  {sizes.units:>4}  {sizes.segment_w:>5g}  {sizes.segment_l:>7g}  "
                     f"{sizes.segment_bends:>3}  {point.three_sigma_pct:>6.4f} %  {1000 * point.compliance_margin:>7.1f} mV"
                     f"  {' '.join(point.fails) or '-'}")
    return lines


def size(arguments):
    chip = config.load(arguments.config)
    facts = kit.load(chip.kit)
    result = sizing.size(facts, chip.input_current, arguments.target, arguments.v_re)
    trade = sizing.trade(facts, chip.input_current, arguments.target)

    path = sizing_path(arguments.build, chip)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result.as_dict(), indent=2) + "\n")
    print("\n".join(report(chip, result, trade)))
    print(f"\nwritten to {path}")
    return 1 if result.fails else 0


def build(arguments):
    chip = config.load(arguments.config)
    record = read_sizing(sizing_path(arguments.build, chip))
    mirror_sizing = sizing.MirrorSizing.from_dict(record["mirror"])
    if record.get("fails"):
        raise sizing.SizingError(f"the sizing fails {', '.join(record['fails'])}; nothing is drawn")

    folder = Path(arguments.build) / chip.name
    pcells = PCells(Path(arguments.build) / "pcells")
    layout = mirror.write(mirror_sizing, pcells, folder / "mirror.gds")
    mirror_text = netlist.mirror(mirror_sizing, layout.plan, arguments.config)
    (folder / "mirror.spice").write_text(mirror_text)
    steering_sizes, bias_sizes = sizing.steering_and_bias(mirror_sizing.input_current)
    steering_text = netlist.steering(steering_sizes, arguments.config)
    bias_text = netlist.bias(bias_sizes, arguments.config)
    (folder / "steering.spice").write_text(steering_text)
    steering_layout = steering.write(steering_sizes, pcells, folder / "steering.gds")
    (folder / "bias.spice").write_text(bias_text)
    bias_layout = bias.write(bias_sizes, pcells, folder / "bias.gds")
    core_layout = core.write(layout, steering_layout, bias_layout, folder / "core.gds")
    core_text = netlist.core(mirror_text, steering_text, bias_text, arguments.config)
    (folder / "core.spice").write_text(core_text)
    clock_text = netlist.clock(sizing.BINDING_CLOCK, arguments.config)
    (folder / "clock.spice").write_text(clock_text)
    clock_layout = clock.write(sizing.BINDING_CLOCK, pcells, folder / "clock.gds")
    divider.write(core_layout, clock_layout, folder / "divider.gds")
    (folder / "divider.spice").write_text(netlist.divider(core_text, clock_text, arguments.config))
    (folder / "floorplan.json").write_text(json.dumps(layout.plan.as_dict(), indent=1) + "\n")
    (x0, y0), (x1, y1) = layout.cell.bounding_box()
    print(f"{chip.name}: mirror {x1 - x0:.2f} x {y1 - y0:.2f} um in {folder}")
    return 0


def monte_carlo(arguments):
    chip = config.load(arguments.config)
    folder = Path(arguments.build) / chip.name
    netlist = Path(arguments.netlist) if arguments.netlist else folder / "mirror.spice"
    record = read_sizing(sizing_path(arguments.build, chip)) if arguments.proof else None
    seeds = range(arguments.first_seed, arguments.first_seed + arguments.samples)
    failed = []
    print(f"{netlist}, " + (f"one process with rndseed {arguments.rndseed}" if arguments.rndseed is not None
                             else "one process a seed"))
    print(f"{'corner':<10}  {'samples':>9}  {'ran':>4}  {'mean D':>9}  {'sigma(D)':>9}  {'predicted':>9}  {'ratio':>6}")
    for corner in arguments.corner:
        runs = folder / "mc" / f"{netlist.parent.name}_{netlist.stem}" / corner
        if arguments.rndseed is not None:
            summary = mc.loop(netlist, corner, arguments.rndseed, arguments.samples, runs, chip.input_current)
        else:
            summary = mc.run(netlist, corner, seeds, runs, arguments.jobs, chip.input_current)
        line = (f"{corner:<10}  {summary.seeds.start:>4}-{summary.seeds.stop - 1:<4}  {summary.count:>4}  "
                f"{summary.mean:>7.4f} %  {summary.sigma:>7.4f} %")
        if record is not None:
            predicted = (record.get("prediction") or {}).get(corner, {}).get("sigma_d_pct")
            if predicted is None:
                raise sizing.SizingError(f"the sizing predicts nothing at {corner}")
            ratio, good = mc.proof(summary.sigma, predicted)
            if not good:
                failed.append(corner)
            line += f"  {predicted:>7.4f} %  {ratio:>6.3f}  {'pass' if good else 'FAIL'}"
        print(line, flush=True)
    if record is not None and failed:
        print(f"mc-proof fails: sigma(D) lies more than {mc.PROOF_TOLERANCE:.0%} from the prediction at "
              f"{', '.join(failed)}")
    elif record is not None:
        print(f"mc-proof passes: sigma(D) lies within {mc.PROOF_TOLERANCE:.0%} of the prediction at every corner")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scadiv")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("size", help="size the mirror of one chip and write sizing.json")
    command.add_argument("config")
    command.add_argument("--target", type=float, default=sizing.TARGET_3SIGMA_PCT,
                         help="three-sigma D at the worse corner, percent (default %(default)s)")
    command.add_argument("--v-re", type=float, default=0.25, help="emitter degeneration drop, V (default %(default)s)")
    command.add_argument("--build", default="build", help="output folder (default build)")
    command.set_defaults(run=size)

    command = commands.add_parser("build", help="netlists and layouts of one chip, from its sizing.json")
    command.add_argument("config")
    command.add_argument("--build", default="build", help="output folder (default build)")
    command.set_defaults(run=build)

    command = commands.add_parser("mc", help="fixed-seed Monte Carlo of the mirror schematic")
    command.add_argument("config")
    command.add_argument("--corner", action="append", choices=sorted(mc.CORNERS), required=True)
    command.add_argument("--first-seed", type=int, default=1)
    command.add_argument("--samples", type=int, default=40)
    command.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each (default 2)")
    command.add_argument("--proof", action="store_true", help="compare sigma(D) with the sizing's prediction")
    command.add_argument("--netlist", help="mirror netlist to run, such as an extracted one (default: the schematic)")
    command.add_argument("--rndseed", type=int,
                         help="run every sample in one ngspice process with this rndseed, reset between samples")
    command.add_argument("--build", default="build", help="output folder (default build)")
    command.set_defaults(run=monte_carlo)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (config.ConfigError, kit.KitError, sizing.SizingError, PCellError, mc.MonteCarloError) as error:
        print(f"scadiv: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
