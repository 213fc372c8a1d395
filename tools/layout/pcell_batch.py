# runs inside klayout -zz: one flat gds per requested kit pcell
import json
import os

import pya

requests = json.loads(open(os.environ["PCELL_REQUESTS"]).read())
for request in requests:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(request["kind"], "SG13_dev", request["params"])
    if device is None:
        raise SystemExit(f"no pcell {request['kind']} in SG13_dev")
    top = layout.create_cell(request["name"])
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(top.cell_index())
    layout.write(request["path"], options)
