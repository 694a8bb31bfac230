# ==============================================================================
#  upconverter_png.py  --  picture of the drawn upconverter core
# ==============================================================================
# Run as: klayout -zz -r layout/upconverter_png.py -rd gds=GDS -rd png=PNG

import os

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)  # noqa: F821
