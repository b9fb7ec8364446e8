import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 5:
    sys.exit("usage: layout_png.py GDS LYP PNG CAPTION")
gds, lyp, png, caption = sys.argv[1:]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# Scale bar under the cell, carrying the caption
cell = view.active_cellview().cell
if cell is None:
    sys.exit(f"no top cell in {gds}")
box = cell.dbbox()
if box.empty():
    sys.exit(f"{gds} is empty")
bar = db.DPoint(box.left, box.bottom - 0.04 * box.height())
ruler = lay.Annotation()
ruler.p1 = bar
ruler.p2 = bar + db.DVector(100.0, 0.0)
ruler.fmt = f"100 um   {caption}"
ruler.style = lay.Annotation.StyleRuler
ruler.main_position = lay.Annotation.PositionP1
ruler.main_xalign = lay.Annotation.AlignLeft
view.insert_annotation(ruler)

view.zoom_fit()
view.save_image(png, 480, 600)
