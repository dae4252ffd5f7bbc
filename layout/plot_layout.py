# Renders build/layout/sha.gds to doc/sha_layout.png for the documents, with a scale bar
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sha.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/sha_layout.png"
note = sys.argv[3] if len(sys.argv) > 3 else ""
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

SCALE_BAR_UM = 50.0
WIDTH_PX = 1200
HEIGHT_PX = 600

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("ruler-color", "#000000")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# cell size, printed for the caption
cell = view.cellview(0).layout().top_cell()
box = cell.dbbox()
print(f"{cell.name}: {box.width():.1f} um by {box.height():.1f} um, {box.width() * box.height():,.0f} um2")

# scale bar below the cell's lower left corner, inside a frame with room for it
margin = 0.06 * box.width()
bar_y = box.bottom - 0.5 * margin
bar = lay.Annotation()
bar.p1 = db.DPoint(box.left, bar_y)
bar.p2 = db.DPoint(box.left + SCALE_BAR_UM, bar_y)
bar.style = lay.Annotation.StyleCrossBoth
bar.outline = lay.Annotation.OutlineDiag
bar.fmt = f"{SCALE_BAR_UM:g} um"
view.insert_annotation(bar)

# The note goes on as a ruler of no length, because it is the one text that
# KLayout draws while the layout's own labels are hidden.
if note:
    label = lay.Annotation()
    label.p1 = label.p2 = db.DPoint(box.left + SCALE_BAR_UM + 0.1 * box.width(), bar_y)
    label.style = lay.Annotation.StyleLine
    label.outline = lay.Annotation.OutlineDiag
    label.fmt = f"{note}, {box.width():.1f} um by {box.height():.1f} um"
    view.insert_annotation(label)

view.zoom_box(db.DBox(box.left - margin, box.bottom - 1.5 * margin, box.right + margin, box.top + margin))

# 1200 px keeps the PNG near 100 kB
view.save_image(png, WIDTH_PX, HEIGHT_PX)
