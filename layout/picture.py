# ==============================================================================
# picture.py  PNG of the drawn filter core
# ==============================================================================
# klayout -zz -rd gds=build/layout/filter_core.gds -rd png=doc/filter_core.png
#         -rd lyp=$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp -r layout/picture.py
import pya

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
view.save_image(png, 700, 1100)
