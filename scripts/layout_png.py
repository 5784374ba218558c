# ----------------------------------------------------------------------------
# layout_png.py   picture of a drawn layout for doc
# ----------------------------------------------------------------------------

# run by make layout-png in KLayout batch mode, with gds, lyp and png given by -rd
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 280, 820)
