# ------------------------------------------------------------------------------
# render.py : layout picture for the datasheet
# ------------------------------------------------------------------------------

# Run by KLayout in batch mode with gds and png given as -rd variables.

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 880)  # noqa: F821
