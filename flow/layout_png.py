# Routed layout picture for doc/flow_layout.png

import os

import pya

gds = globals().get("gds")
png = globals().get("png", "doc/flow_layout.png")
size = int(globals().get("size", "640"))
if not gds or not os.path.isfile(gds):
    raise SystemExit(f"layout_png: no GDS at {gds!r}")

# Metal layers of the ASAP7 stream, lowest first
METALS = [("M1", 19, "#3a4a6a"), ("M2", 20, "#2f7fd0"), ("M3", 30, "#d04040"), ("M4", 40, "#40b040"),
          ("M5", 50, "#d0b030"), ("M6", 60, "#b050d0")]

view = pya.LayoutView()
view.load_layout(gds, True)
view.clear_layers()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Draw each metal as a solid colour, the die outline on top
for name, layer, colour in METALS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/0@1"
    props.name = name
    props.fill_color = props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 0
    props.width = 0
    view.insert_layer(view.end_layers(), props)
outline = pya.LayerPropertiesNode()
outline.source = "235/0@1"
outline.frame_color = 0xffffff
outline.dither_pattern = 1
view.insert_layer(view.end_layers(), outline)

view.max_hier()
view.zoom_fit()
view.save_image(png, size, size)
print(f"layout_png: wrote {png} from {gds}")
