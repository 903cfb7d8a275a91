"""Renders the drawn core to a PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/isar_rect.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/isar_rect_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

# markers and implants hide the devices at this scale
hidden = {(79, 20), (94, 20), (93, 44), (95, 20), (66, 13), (125, 44), (68, 16), (71, 16)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 820)
print(f"{png}: {os.path.getsize(png) // 1024} kB")
