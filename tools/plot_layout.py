# Draws doc/lna_core_layout.png from build/layout/lna_core.gds
import os
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/lna_core_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Open the layout with the kit's layer colours
print(f"reading {source}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Write a small image
view.save_image(target, 1200, 420)
print(f"wrote {target}")
