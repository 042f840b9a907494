"""Picture of the drawn core for the documents, from the GDS that layout/sloop_core.py builds."""

import os

import pya


def render(gds, png, width=1600):
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                                       "tech", "sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, width, int(width * box.height() / box.width()) + 1)


# gds and png are given by klayout's -rd options
render(gds, png)
