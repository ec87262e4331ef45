"""Generates doc/phase_flow.png, a picture of the routed phase logic, from the flow's GDS."""

import sys

import klayout.lay as lay


def main(gds, layers, png, size=480):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)


if __name__ == "__main__":
    main(*sys.argv[1:4])
