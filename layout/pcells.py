# Kit PCell export
#
# Run as: klayout -zz -r layout/pcells.py -rd cells=LIST.json -rd out=FOLDER
# with KLAYOUT_PATH pointing at the kit's klayout folder. LIST.json maps a cell
# name to {"pcell": ..., "params": {...}}; every cell is written flat to its
# own FOLDER/NAME.gds.

import json
import os

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcells: library SG13_dev not found, check KLAYOUT_PATH")

with open(cells) as handle:  # noqa: F821 (set by -rd)
    wanted = json.load(handle)
os.makedirs(out, exist_ok=True)  # noqa: F821

# one fresh layout a cell, so variants never share a database
for name, entry in sorted(wanted.items()):
    declaration = library.layout().pcell_declaration(entry["pcell"])
    if declaration is None:
        raise SystemExit(f"pcells: no PCell {entry['pcell']} in SG13_dev")
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    variant = layout.add_pcell_variant(library, declaration.id(), entry["params"])
    top.insert(pya.CellInstArray(variant, pya.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        raise SystemExit(f"pcells: {name} came out empty")
    layout.write(os.path.join(out, name + ".gds"))  # noqa: F821
    print(f"pcells: {name} {entry['pcell']} {entry['params']} {top.dbbox()}")
