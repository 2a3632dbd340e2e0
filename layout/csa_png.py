# Picture of the charge amplifier layout
# This script generates doc/csa_layout.png from build/layout/csa.gds:
#   klayout -zz -r layout/csa_png.py [-rd gds=...] [-rd png=...]
import os

import pya

gds = globals().get("gds", "build/layout/csa.gds")
png = globals().get("png", "doc/csa_layout.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Leave out the implant and marker layers, which hide the devices
shown = {"nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2",
         "met3", "capm", "via3", "met4", "via4", "met5"}
for layer in view.each_layer():
    name = layer.name.split(".")[0].split(" ")[0].lower() if layer.name else ""
    layer.visible = any(name.startswith(word) for word in shown) and "." not in layer.name.replace(".drawing", "")

# Write the picture
view.zoom_fit()
view.save_image(png, 620, 900)
print(f"wrote {png}")
