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


def _width(fet):
    return f"{fet.width:g}"


def steering(sizes, source):
    return environment().get_template("steering.spice.j2").render(
        source=source, width=_width, switch=sizes.switch, lower=sizes.lower, upper=sizes.upper,
        regulator=sizes.regulator)


def bias(sizes, source):
    return environment().get_template("bias.spice.j2").render(source=source, width=_width, bias=sizes)


def clock(sizes, source):
    return environment().get_template("clock.spice.j2").render(source=source, width=_width, clock=sizes)


def core(mirror_text, steering_text, bias_text, source):
    return environment().get_template("core.spice.j2").render(source=source, mirror=mirror_text,
                                                             steering=steering_text, bias=bias_text)


def divider(core_text, clock_text, source):
    return environment().get_template("divider.spice.j2").render(source=source, core=core_text, clock=clock_text)
