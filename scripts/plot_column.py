import os
import pya

view = pya.LayoutView()
cellview = view.cellview(view.load_layout(os.path.join("build", "gds", "column.gds"), True))
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))

# the column lies on its side, periphery at the left, so that the picture is wide rather than tall
layout = cellview.layout()
plot = layout.create_cell("plot")
plot.insert(pya.CellInstArray(layout.cell("column").cell_index(), pya.Trans(pya.Trans.R270, 0, 0)))
cellview.cell = plot

view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the device cells' text and marker layers only clutter the picture
hidden = {(63, 0), (51, 0), (40, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(os.path.join("doc", "column.png"), 1600, 180)
