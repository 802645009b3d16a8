# Picture of a built layout for the docs:
#   klayout -zz -r scripts/layout_png.py -rd gds=build/layout/lna_core.gds -rd png=doc/lna_core_layout.png
import os
import pya

width = int(globals().get("width", "1000"))
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (128, 0)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Drawing layers only: boundaries, pins and implants hide the devices.
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
    # out runs on TopMetal1, drawn stronger than the kit's style
    if (layer.source_layer, layer.source_datatype) == (126, 0):
        layer.fill_color = layer.frame_color = 0xd07000
        layer.dither_pattern = 5

box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
