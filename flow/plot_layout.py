# Draw the routed logic from the flow's final GDS (run by `make flow-plot` in `klayout -zz`)
# Variables from the command line: gds (the flow's 6_final.gds) and image (the PNG to write).
import os

import pya

gds = globals().get("gds")
image = globals().get("image")
if not gds or not image:
    raise SystemExit("plot_layout: give -rd gds=FILE -rd image=FILE")
if not os.path.isfile(gds):
    raise SystemExit(f"plot_layout: {gds} is missing; run `make flow` first")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(image, 640, 640)
print(f"plot_layout: wrote {image}")
