# ----------------------------------------------------------------------------
# layout_png.py   layout pictures for the documents
# ----------------------------------------------------------------------------

# run by make in KLayout batch mode, with gds, lyp and png given by -rd and
# the picture's size in pixels by width and height (gm_cell's by default)
import pya

size = (int(globals().get("width", 280)), int(globals().get("height", 820)))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, *size)
