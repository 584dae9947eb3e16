# klayout -zz -r layout/render.py -rd gds=GDS -rd cell=CELL -rd png=PNG [-rd width=PIXELS]
import os

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
layer_file = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(layer_file)

# hide implants, markers and pin shapes, which only clutter a picture at this scale
hidden = {(93, 44), (94, 20), (95, 20), (81, 4), (78, 44), (236, 0), (235, 4), (86, 20), (66, 13), (122, 16)}
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    if (props.source_layer, props.source_datatype) in hidden or props.source_datatype in (5, 16):
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.active_cellview().cell_name = cell
view.zoom_fit()
pixels = int(globals().get("width", 1600))
box = view.active_cellview().cell.dbbox()
height = max(200, int(pixels * box.height() / box.width()))
view.save_image(png, pixels, height)
