# Picture of a drawn block for the datasheet, through KLayout's Python module; an optional width and
# height in pixels follow the three paths
import sys

import klayout.lay as lay

gds, layer_properties, png = sys.argv[1:4]
width, height = (int(value) for value in (sys.argv[4:6] or (700, 960)))

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, width, height)
