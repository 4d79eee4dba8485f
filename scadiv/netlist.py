from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).with_name("templates")


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True, lstrip_blocks=True,
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def mirror(sizing, floorplan, source):
    return environment().get_template("mirror.spice.j2").render(
        source=source, units=sizing.units, references=len(floorplan.group("R")), reference_nx=sizing.reference_nx,
        dummies=len(floorplan.group("D")), segments=sizing.segments, segment_ohms=sizing.segment_ohms,
        segment_w=sizing.segment_w, segment_l=f"{sizing.segment_l:g}", segment_bends=sizing.segment_bends)
