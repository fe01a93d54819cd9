# Vettle core picture

import os

import klayout.db as db
import klayout.lay as lay

GDS = os.environ.get("GDS", "build/gds/vettle_core.gds")
PNG = os.environ.get("PNG", "doc/vettle_core.png")

# Layers drawn: GDS layer, colour, dither pattern; all others are hidden
STYLE = {
    (31, 0): (0xb0b0ff, 9),
    (1, 0): (0x00b000, 5),
    (5, 0): (0xd00000, 5),
    (128, 0): (0xff8000, 9),
    (8, 0): (0x3050ff, 9),
    (10, 0): (0xb0b000, 9),
    (30, 0): (0xa000c0, 9),
    (36, 0): (0x707070, 1),
    (126, 0): (0xff60a0, 1),
}

print(f"vettle_core_png: reading {GDS}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    style = STYLE.get((props.source_layer, props.source_datatype))
    props.visible = style is not None
    if style:
        props.fill_color, props.dither_pattern = style
        props.frame_color = style[0]
    view.set_layer_properties(layers, props)
    layers.next()
view.max_hier()
view.zoom_fit()

# Write the picture
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image_with_options(PNG, 1000, 820, 0, 0, 0, db.DBox(), False)
print(f"vettle_core_png: wrote {PNG}, {os.path.getsize(PNG)} bytes")
