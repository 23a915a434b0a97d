# Layout plot of the routed logic
#
# Draws doc/plots/layout.png from 6_final.gds of a flow run folder (build/run/flow after `make flow`, or the
# bench's folder under a sign-off run): every cell as its outline, coloured by kind (registers blue, buffers orange,
# other logic green, fill, decap and tap cells pale grey), and the routing on M2 to M6 in colour, vias left out.
# Run it with $PYTHON_EXE, which has the klayout module.
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/run/flow")
gds = run / "work/results/asap7/surf_ctrl/base/6_final.gds"
out = Path(__file__).parent / "layout.png"

# Cell groups by master name, first match wins, and the routing metals from the bottom up
CELLS = [
    ("fill, decap and tap cells", ("FILLER", "DECAP", "TAPCELL"), 0xf2f2f2),
    ("registers", ("DFF",), 0x8fb3e8),
    ("buffers", ("BUF",), 0xf2c27a),
    ("other logic", ("",), 0xc4d9a0),
]
METALS = [
    ("M2", 20, 0x2e8b57),
    ("M3", 30, 0xc03030),
    ("M4", 40, 0x7030a0),
    ("M5", 50, 0xd08000),
    ("M6", 60, 0x008080),
]

if not gds.is_file():
    sys.exit(f"layout.py: no {gds}")

# Read the routed block
source = db.Layout()
source.read(str(gds))
top = source.top_cell()

# Copy each cell's outline into its group's layer and the top-level metal shapes, vias left out
drawing = db.Layout()
drawing.dbu = source.dbu
canvas = drawing.create_cell(top.name)
cell_layers = [drawing.layer(1000 + number, 0) for number in range(len(CELLS))]
counts = [0] * len(CELLS)
for instance in top.each_inst():
    name = instance.cell.name
    if name.startswith("VIA"):
        continue
    group = next(number for number, (_, prefixes, _) in enumerate(CELLS) if name.startswith(prefixes))
    canvas.shapes(cell_layers[group]).insert(instance.bbox())
    counts[group] += 1
metal_layers = []
for name, layer, _ in METALS:
    shapes = top.shapes(source.layer(layer, 0))
    if shapes.is_empty():
        sys.exit(f"layout.py: {gds} has no top-level shapes on {name}")
    metal_layers.append(drawing.layer(layer, 0))
    canvas.shapes(metal_layers[-1]).insert(shapes)
if counts[1] == 0:
    sys.exit(f"layout.py: {gds} has no registers")

# Give each layer its colour, the metals half transparent over the cells
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.show_layout(drawing, False)
view.clear_layers()
layers = [(name, 1000 + number, color, False) for number, (name, _, color) in enumerate(CELLS)]
layers += [(name, layer, color, True) for name, layer, color in METALS]
for name, layer, color, transparent in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/0@{index + 1}"
    props.name = name
    props.frame_color = color if transparent else 0xb0b0b0
    props.fill_color = color
    props.dither_pattern = 0
    props.transparent = transparent
    view.insert_layer(view.end_layers(), props)

# Draw and write a small image
view.select_cell(canvas.cell_index(), index)
view.max_hier()
view.zoom_fit()
view.save_image(str(out), 640, 640)
box = top.dbbox()
print(f"layout.py: wrote {out} from {gds}, {box.width():.2f} x {box.height():.2f} um")
for (name, _, _), count in zip(CELLS, counts):
    print(f"layout.py: {count} {name}")
