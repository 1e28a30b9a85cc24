import sys

import klayout.db as db

# Magic rebuilds the resistor and implant layers of a generator's cell from
# GDS only where they meet in one cell, so DRC and extraction read a flat copy.
source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
top = layout.cell("lna_core")
if top is None:
    sys.exit(f"{source} holds no cell lna_core")
top.flatten(True)
for index in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]:
    layout.delete_cell(index)
layout.write(target)
