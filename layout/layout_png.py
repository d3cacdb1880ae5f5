# Layout picture
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
size = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()

# show only the layers that carry the structure
shown = {(1, 0): "#40a040", (5, 0): "#d04040", (8, 0): "#3050c0", (10, 0): "#c0a000",
         (30, 0): "#a030c0", (50, 0): "#20a0a0", (67, 0): "#808080", (126, 0): "#d08040",
         (31, 0): "#b0d0b0", (36, 0): "#604020"}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in shown
    if key in shown:
        node.fill_color = int(shown[key][1:], 16)
        node.frame_color = int(shown[key][1:], 16)
        node.dither_pattern = 5 if key not in ((31, 0), (67, 0)) else 0
    view.set_layer_properties(layers, node)
    layers.next()

view.zoom_fit()
box = view.box()
height = int(size * box.height() / box.width())
view.save_image(png, size, height)
print(f"layout-png: wrote {png} ({size} x {height})")
