# KLayout batch script (klayout -b -r siloop_png.py -rd gds=IN.gds -rd top=CELL -rd lyp=LAYERS.lyp
# -rd out=OUT.png -rd width=PIXELS): one PNG of a cell's layout, the whole cell in view, drawn
# with the kit's layer properties (sg13g2.lyp), all hierarchy levels shown.
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
idx = view.load_layout(gds, True)
view.load_layer_props(lyp)
cv = view.cellview(idx)
cv.cell = cv.layout().cell(top)
view.max_hier()
view.zoom_fit()
box = cv.cell.dbbox()
w = int(width)
h = max(1, int(round(w * box.height() / max(box.width(), 1e-9))))
view.save_image(out, w, h)
