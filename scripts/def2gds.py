# klayout -zz -r scripts/def2gds.py -rd routed=DEF -rd gds=GDS -rd lefs="..." -rd map=MAP -rd cells="..."
import sys

import pya

options = pya.LoadLayoutOptions()
config = options.lefdef_config
config.map_file = map
config.lef_files = lefs.split()
config.read_lef_with_def = False
config.dbu = 0.001

layout = pya.Layout()
layout.dbu = 0.001
layout.read(routed, options)
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"error: {routed} gives {len(tops)} top cells")
top = tops[0]

# CELLS FROM GDS
# The LEF abstracts give way to the drawn cells of the same names; vias stay.
for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA"):
        cell.clear()
for path in cells.split():
    layout.read(path)

merged = pya.Layout()
merged.dbu = layout.dbu
merged.create_cell(top.name).copy_tree(top)
empty = [cell.name for cell in merged.each_cell() if cell.is_empty()]
if empty:
    sys.exit(f"error: no drawn cell for {', '.join(sorted(empty))}")
merged.write(gds)
print(f"{gds}: {top.name} with {merged.cells() - 1} cells below it")
