# Layout picture in the kit's colours: klayout -zz -r layout/picture.py -rd gds=IN -rd png=OUT
import os
import pya

gds = globals().get("gds", "build/layout/krebb_core.gds")
png = globals().get("png", "doc/krebb_core_layout.png")
width = int(globals().get("width", "1000"))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# The MIM plates and their contact arrays hide the rows under them, so only the outlines are drawn
for layer in view.each_layer():
    source = (layer.source_layer, layer.source_datatype)
    if source == (70, 44):
        layer.visible = False
    elif source in ((70, 20), (71, 20), (89, 44)):
        layer.dither_pattern = 1

box = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
view.save_image(png, width, int(width * box.height() / box.width()))
