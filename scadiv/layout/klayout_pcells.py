# run inside klayout -zz: makes each requested SG13_dev PCell as a flat GDS
import json

import pya

with open(jobs) as handle:  # noqa: F821 (set by klayout -rd)
    requests = json.load(handle)

for request in requests:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(request["device"], "SG13_dev", request["params"])
    if variant is None:
        raise SystemExit(f"SG13_dev has no PCell {request['device']}")

    top = layout.create_cell(request["cell"])
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(-1, True)

    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.clear_cells()
    options.add_cell(top.cell_index())
    layout.write(request["out"], options)
