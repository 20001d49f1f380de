import json
import sys

import pya

# KLayout runs this file as `klayout -zz -r klayout_pcells.py -rd requests=FILE -rd out=FILE`, where the kit's
# PCell library is registered. jalquad itself never imports it.
requests = json.loads(open(requests).read())  # noqa: F821
layout = pya.Layout()
layout.technology_name = requests["technology"]
library = pya.Library.library_by_name(requests["library"])


def fail(message):
    # KLayout does not print the message of a SystemExit, so write it before leaving.
    print(f"klayout_pcells: {message}", file=sys.stderr)
    sys.exit(1)


if library is None:
    fail(f"KLayout has no PCell library {requests['library']}")

for name, request in requests["cells"].items():
    if library.layout().pcell_declaration(request["pcell"]) is None:
        fail(f"{requests['library']} has no PCell {request['pcell']}")
    variant = layout.create_cell(request["pcell"], requests["library"], request["parameters"])
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)

layout.write(out)  # noqa: F821
