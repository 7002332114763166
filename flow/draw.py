# Routed block picture
# Run by KLayout: klayout -zz -rd gds=6_final.gds -rd png=flow_routed.png -r flow/draw.py
import pya

# Size of the picture in pixels
SIDE = 640

# Routing layers of ASAP7's GDS, lowest first, with the colour and stipple each is drawn in
# M2 and M3 carry most of the wire, so they are stippled and pale and the upper layers show through.
METALS = [
    ((20, 0), "M2", 0x9DB9D6, 2),
    ((30, 0), "M3", 0x9CCB9C, 2),
    ((40, 0), "M4", 0xD4A017, 0),
    ((50, 0), "M5", 0xD03040, 0),
    ((60, 0), "M6", 0x7A2E8A, 0),
    ((70, 0), "M7", 0x1E90C0, 0),
]
BOUNDARY = (235, 5)

view = pya.LayoutView()
index = view.load_layout(gds, False)
layout = view.cellview(index).layout()
view.max_hier()

# Draw the die's outline and the routing metals
view.clear_layers()
outline = pya.LayerPropertiesNode()
outline.source = f"{BOUNDARY[0]}/{BOUNDARY[1]}@1"
outline.frame_color = 0x000000
outline.fill_color = 0xFFFFFF
outline.dither_pattern = 1
view.insert_layer(view.end_layers(), outline)
for (number, datatype), name, colour, stipple in METALS:
    metal = pya.LayerPropertiesNode()
    metal.source = f"{number}/{datatype}@1"
    metal.name = name
    metal.fill_color = colour
    metal.frame_color = colour
    metal.dither_pattern = stipple
    view.insert_layer(view.end_layers(), metal)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, SIDE, SIDE)
print(f"draw: wrote {png} with {len(METALS)} routing layers of {layout.top_cell().name}")
