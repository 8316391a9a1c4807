"""Draws docs/layout-stage8.png from build/layout/guetra_stage8.gds (KLayout in batch: $PYTHON_EXE).

    $PYTHON_EXE layout/plot_layout.py [GDS [PNG [X0 X1]]]

With X0 and X1 (um) it draws only that span of the stage at full height (the logic block:
docs/layout-stage8-logic.png, X0 = -3, X1 = 100)."""
import sys
import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/guetra_stage8.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "docs/layout-stage8.png"
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
# the layers that show the floorplan: wells, diffusion, poly, li, metal 1 to 4
keep = {(64, 20): "#d0d0ff", (65, 20): "#40c040", (66, 20): "#ff4040", (67, 20): "#b080ff",
        (68, 20): "#4060ff", (69, 20): "#ff60ff", (70, 20): "#40e0e0", (71, 20): "#e0a000"}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    key = (lp.source_layer, lp.source_datatype)
    if key in keep:
        lp.visible = True
        lp.fill_color = lp.frame_color = int(keep[key][1:], 16)
        lp.dither_pattern = 5
    else:
        lp.visible = False
    view.set_layer_properties(it, lp)
    it.next()
box = view.active_cellview().cell.dbbox()
if len(sys.argv) > 4:
    x0, x1 = float(sys.argv[3]), float(sys.argv[4])
    if not x0 < x1:
        sys.exit(f"plot_layout.py: the span {x0} .. {x1} um is empty")
    box = db.DBox(max(box.left, x0), box.bottom, min(box.right, x1), box.top)
margin = 2.0
view.zoom_box(db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin))
width = 1800 if len(sys.argv) <= 4 else 1400
view.save_image(png, width, int(width * (box.height() + 2 * margin) / (box.width() + 2 * margin)) + 40)
print("wrote", png)
