# Template layer edges of a cell's GDS

# Prints, for each template layer, the bounding box of the merged shapes in
# nm, and whether the nitride poly cut covers the hd band at both sides.
#   python template_layers.py GDS CELL

import sys
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44),
    "areaid": (81, 4), "boundary": (235, 4), "npc": (95, 20),
}

path, name = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(path)
cell = layout.cell(name)
if cell is None:
    sys.exit(f"no cell {name} in {path}")
edge = layout.find_layer(235, 4)
if edge is None:
    edge = layout.find_layer(81, 4)
width = db.Region(cell.begin_shapes_rec(edge)).bbox().right
for label, (number, datatype) in LAYERS.items():
    index = layout.find_layer(number, datatype)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    box = region.bbox()
    print(label, box.left, box.bottom, box.right, box.top)
npc_index = layout.find_layer(95, 20)
npc = db.Region() if npc_index is None else db.Region(cell.begin_shapes_rec(npc_index)).merged()
left = db.Region(db.Box(0, 975, 10, 1345))
right = db.Region(db.Box(width - 10, 975, width, 1345))
print("npc_band", int((left - npc).is_empty()), int((right - npc).is_empty()))
