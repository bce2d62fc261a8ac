# Generates doc/march_controller_layout.png from the routed GDS (make flow-picture). The picture is
# not edited by hand. KLayout's -rd options define gds, layers and out.
import pya

WIDTH = 640

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(out, WIDTH, WIDTH)
