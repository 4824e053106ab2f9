"""Renders a GDS to a small PNG with the kit's layer colours: plot.py LYP GDS PNG."""
import sys

import klayout.lay as lay


def main(layer_properties, gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 600)


if __name__ == "__main__":
    main(*sys.argv[1:])
