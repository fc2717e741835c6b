"""Layout pictures of the drawn cells for the README and the datasheet."""
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                os.environ.get("PDK", "sky130A"),
                                "libs.tech/klayout/tech/sky130A.lyp")
PIXELS = 900

for cell in sys.argv[1:]:
    gds = f"build/layout/{cell}.gds"
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(f"doc/plots/layout_{cell}.png", PIXELS, PIXELS)
    print(f"doc/plots/layout_{cell}.png")
