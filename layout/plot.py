import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

root = Path(__file__).resolve().parent.parent
gds = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build/layout/slp_core.gds"
png = Path(sys.argv[2]) if len(sys.argv) > 2 else root / "doc/slp_core_layout.png"
properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = lay.LayoutView()
for key, value in {"background-color": "#ffffff", "grid-visible": "false", "apply-text-trans": "true",
                   "text-font": "0", "default-text-size": "4"}.items():
    view.set_config(key, value)
index = view.load_layout(str(gds), True)
view.load_layer_props(str(properties))
view.max_hier()

# metals, vias, MIM, poly and active only, with plain fills to keep the file small
shown = {1, 5, 8, 19, 10, 29, 30, 49, 50, 66, 67, 36, 125, 126, 133, 134}
for node in view.each_layer():
    node.visible = node.source_layer in shown
    node.dither_pattern = 0 if node.source_layer in (1, 5, 8, 36) else 1

# the top cell's port labels only, and a caption above the drawing
layout = view.cellview(index).layout()
cell = view.cellview(index).cell
for child in cell.called_cells():
    for layer in layout.layer_indexes():
        layout.cell(child).shapes(layer).clear(db.Shapes.STexts)
box = cell.dbbox()
caption = db.DText(f"slp_core, {box.width():.0f} x {box.height():.0f} um, plotted by layout/plot.py", box.left, box.top + 12)
caption.size = 10
cell.shapes(layout.layer(134, 25)).insert(caption)

width = 1000
height = round(width * (box.height() + 76) / (box.width() + 16))
view.zoom_box(box.enlarged(8, 30).moved(0, 12))
png.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(png), width, height, 0, 1, 0, db.DBox(), False)
print(f"{png}: {png.stat().st_size // 1024} kB")
