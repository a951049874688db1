# KLayout (klayout -zz -r flow/render_png.py -rd gds=... -rd cell=... -rd png=... [-rd px=800])
# renders a layout to a small PNG for the docs, with the kit's layer colours.
import os
import pya

gds = globals().get("gds")
cell = globals().get("cell")
png = globals().get("png")
px = int(globals().get("px", "800"))
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
cv = view.cellview(0)
cv.cell = cv.layout().cell(cell)
view.max_hier()
view.zoom_fit()
box = cv.cell.dbbox()
h = max(200, int(px * box.height() / max(box.width(), 1e-3)))
view.save_image(png, px, min(h, 1600))
print("wrote", png)
