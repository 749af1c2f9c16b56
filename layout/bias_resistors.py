# Bias resistors from the kit's PCells

import os
import sys
import pya

gds = os.environ.get("RESISTOR_GDS", "build/layout/bias_resistors.gds")
library = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path.insert(0, library)
sys.path.insert(0, os.path.join(library, "pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402, registers SG13_dev

# Schematic sizes of RC and RF
resistors = {
    "bias_rc": {"w": "0.5u", "l": "40u", "b": 0},
    "bias_rf": {"w": "0.5u", "l": "12u", "b": 1},
}

layout = pya.Layout()
layout.dbu = 0.001
for name, params in resistors.items():
    print(f"bias_resistors: rppd {name} w={params['w']} l={params['l']} b={params['b']}")
    pcell = layout.create_cell("rppd", "SG13_dev", params)
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    cell.flatten(True)

# Keep only the two flat cells
for cell in list(layout.each_cell()):
    if cell.name not in resistors:
        layout.delete_cell(cell.cell_index())

os.makedirs(os.path.dirname(gds), exist_ok=True)
layout.write(gds)
print(f"bias_resistors: wrote {gds}")
