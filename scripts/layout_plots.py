# ------------------------------------------------------------------------------
# layout_plots.py   PNG pictures of the drawn core cells
# ------------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

CELLS = ["bandgap_core", "core_amp", "startup", "trim_ladder"]
WIDTH = 900

# The MIM capacitors cover the resistor array and the input pair, so their
# plate and metal 4 are left out of the pictures.
HIDDEN = {(89, 44), (70, 44), (71, 20)}


def render(gds, png, layers):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    view.max_hier()
    view.zoom_fit()

    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(120, int(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, min(height, 2 * WIDTH))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_plots.py GDS_FOLDER PLOT_FOLDER")
    source, target = sys.argv[1:]
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                          "tech", "sky130A.lyp")
    os.makedirs(target, exist_ok=True)

    for cell in CELLS:
        gds = os.path.join(source, cell + ".gds")
        if not os.path.isfile(gds):
            sys.exit("layout_plots: %s is missing, run make layout first" % gds)
        render(gds, os.path.join(target, "layout_%s.png" % cell), layers)


if __name__ == "__main__":
    main()
