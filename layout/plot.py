# First-integrator layout plot, writes doc/sdm_integ1_layout.png

import os
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("plot.py: the klayout Python module is missing (pip install klayout)")

GDS = os.path.join("build", "gds", "sdm_integ1.gds")
PNG = os.path.join("doc", "sdm_integ1_layout.png")
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "(PDK_ROOT unset)"), "sky130A", "libs.tech", "klayout", "tech",
                          "sky130A.lyp")
SHOWN = ["64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44", "86/20"]

for path in (GDS, PROPERTIES):
    if not os.path.isfile(path):
        sys.exit(f"plot.py: {path} is missing (run make layout, and set PDK_ROOT)")

# Load the layout with the kit's colours
view = lay.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(PROPERTIES)
view.max_hier()

# Show the drawn layers only, without cuts, implants and labels
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    properties.visible = properties.source.split("@")[0] in SHOWN
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()

print(f"plot.py: writing {PNG}")
view.save_image(PNG, 1400, 1400)
