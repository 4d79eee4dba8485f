import argparse
import json
import sys
from pathlib import Path

from scadiv import config, netlist, sizing
from scadiv.layout import mirror
from scadiv.layout.pcell import PCellError, PCells


def build(arguments):
    chip = config.load(arguments.config)
    folder = Path(arguments.build) / chip.name
    mirror_sizing = sizing.first_sizing(chip)

    folder.mkdir(parents=True, exist_ok=True)
    layout = mirror.write(mirror_sizing, PCells(Path(arguments.build) / "pcells"), folder / "mirror.gds")
    (folder / "mirror.spice").write_text(netlist.mirror(mirror_sizing, layout.plan, arguments.config))
    (folder / "sizing.json").write_text(json.dumps({"mirror": mirror_sizing.as_dict()}, indent=2) + "\n")
    (x0, y0), (x1, y1) = layout.cell.bounding_box()
    print(f"{chip.name}: mirror {x1 - x0:.2f} x {y1 - y0:.2f} um in {folder}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scadiv")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="netlists and layouts of one chip")
    command.add_argument("config")
    command.add_argument("--build", default="build", help="output folder (default build)")
    command.set_defaults(run=build)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (config.ConfigError, PCellError) as error:
        print(f"scadiv: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
