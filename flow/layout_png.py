import os

import pya

gds = os.path.abspath(gds)
properties = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# routing layers only, so the image stays small
keep = {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"}
for layer in view.each_layer():
    layer.visible = any(layer.name.startswith(metal) for metal in keep) and layer.name.endswith(".drawing")

view.save_image(output, int(size), int(size))
