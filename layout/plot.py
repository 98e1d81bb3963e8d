# Layout plots of the drawn integrators, writes doc/sdm_integ1_layout.png and doc/sdm_integ2_layout.png

import os
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("plot.py: the klayout Python module is missing (pip install klayout)")

CELLS = ["sdm_integ1", "sdm_integ2"]
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "(PDK_ROOT unset)"), "sky130A", "libs.tech", "klayout", "tech",
                          "sky130A.lyp")
SHOWN = ["64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44", "86/20"]

if not os.path.isfile(PROPERTIES):
    sys.exit(f"plot.py: {PROPERTIES} is missing (set PDK_ROOT)")


def plot(cell):
    """One cell's drawn layers, without cuts, implants and labels, in the kit's colours."""
    gds = os.path.join("build", "gds", f"{cell}.gds")
    png = os.path.join("doc", f"{cell}_layout.png")
    if not os.path.isfile(gds):
        sys.exit(f"plot.py: {gds} is missing (run make layout)")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        properties.visible = properties.source.split("@")[0] in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    print(f"plot.py: writing {png}")
    view.save_image(png, 1400, 1400)


for name in CELLS:
    plot(name)
