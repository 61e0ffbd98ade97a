# Run with: klayout -zz -r doc/plots/layout.py -rd gds=GDS -rd png=PNG
import os
import pya

pdk = os.environ["PDK_ROOT"]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 500, 1000, 0, 0, 0, pya.DBox(), False)
