# ==============================================================================
# picture.py  PNG of a drawn block
# ==============================================================================
# klayout -zz -rd gds=build/layout/filter_core.gds -rd png=doc/filter_core.png
#         -rd lyp=$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp
#         [-rd width=700 -rd height=1100] -r layout/picture.py
import pya

size = (int(globals().get("width", 700)), int(globals().get("height", 1100)))

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()

# Magic's top-level tap-density marker hides the arrays
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current().dup()
    if node.source_layer == 81 and node.source_datatype == 14:
        node.visible = False
        view.set_layer_properties(layers, node)
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, *size)
