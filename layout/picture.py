# Layout picture

import os

import klayout.lay as lay

GDS = os.environ.get("LAYOUT_GDS", "build/layout/banba_core.gds")
PNG = os.environ.get("LAYOUT_PNG", "doc/layout_banba_core.png")
PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0), (128, 0)}

# Show the devices and the routing layers only, with no cell names or texts
view = lay.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("text-visible", "false")
view.set_config("cell-box-text-font", "0")
view.set_config("cell-box-visible", "false")
view.set_config("background-color", "#ffffff")
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.zoom_fit()

# Keep the picture 800 pixels wide and as tall as the block's shape needs
box = view.active_cellview().cell.dbbox()
height = max(200, round(800 * box.height() / box.width()) + 60)
view.save_image(PNG, 800, height)
print(f"picture: {PNG}, {os.path.getsize(PNG) // 1024} kB")
