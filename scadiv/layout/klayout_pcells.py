# run inside klayout -zz: makes each requested SG13_dev PCell as a flat GDS
import contextlib
import io
import json
import re

import pya

KEYS = {"device", "params", "cell", "out"}


# klayout ends a -r script that raises SystemExit with status 0 and prints nothing, so failures are raised as
# ordinary exceptions, which klayout prints as "ERROR: ..." before it exits with status 1
class PCellFailure(RuntimeError):
    pass


def read_requests(path):
    with open(path) as handle:
        requests = json.load(handle)
    if not isinstance(requests, list) or not requests:
        raise PCellFailure(f"{path} holds no list of PCell requests")
    for request in requests:
        if not isinstance(request, dict) or set(request) != KEYS or not isinstance(request["params"], dict):
            raise PCellFailure(f"{path} holds a malformed PCell request: {request!r}")
    return requests


def produce(layout, library, device, params):
    declaration = library.layout().pcell_declaration(device)
    if declaration is None:
        raise PCellFailure(f"SG13_dev has no PCell {device}")
    known = {parameter.name for parameter in declaration.get_parameters()}
    unknown = sorted(set(params) - known)
    if unknown:
        raise PCellFailure(f"SG13_dev {device} has no parameter {', '.join(unknown)} "
                           f"(it has {', '.join(sorted(known))})")

    # the kit's PCell wrapper catches any exception in produce and only prints the traceback to stdout,
    # so stdout is captured here and any error in it is raised again
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        variant = layout.create_cell(device, "SG13_dev", params)
    text = re.sub(r"\x1b\[[0-9;]*m", "", printed.getvalue())
    if "ERROR" in text or "Traceback" in text:
        raise PCellFailure(f"SG13_dev {device} {params} failed:\n{text.strip()}")
    if variant is None:
        raise PCellFailure(f"SG13_dev {device} {params} was not made")
    if variant.bbox().empty():
        raise PCellFailure(f"SG13_dev {device} {params} came out empty")
    return variant


def write(layout, variant, name, path):
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(-1, True)

    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.clear_cells()
    options.add_cell(top.cell_index())
    layout.write(path, options)


requests = read_requests(jobs)  # noqa: F821 (set by klayout -rd)

# the kit loads SG13_dev from its autorun macro, and a failure there is only printed
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise PCellFailure("the SG13_dev library was not loaded (see the kit's errors above)")

for request in requests:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    variant = produce(layout, library, request["device"], request["params"])
    write(layout, variant, request["cell"], request["out"])
