# Plot of a GDS's diffusion, poly, metals and MIM for doc/; run by make figures
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 4 or not sys.argv[3].isdigit():
    sys.exit("usage: layout.py GDS PNG PIXELS")
gds, png, pixels = sys.argv[1], sys.argv[2], int(sys.argv[3])
if not os.path.isfile(gds):
    sys.exit(f"layout.py: no GDS at {gds}")

# sky130 GDS layers: diff, tap, poly, li, met1 to met4, capm
shown = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()
view.zoom_fit()
view.save_image(png, pixels, pixels)
