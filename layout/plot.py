import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1400, 560
SHOWN = {"met1", "met2", "met3", "met4", "met5", "capm", "nwell", "poly", "li1", "diff", "tap"}


def main():
    view = lay.LayoutView()
    view.load_layout("build/layout/tank.gds")
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # only the drawing layers that tell the floorplan apart
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current().dup()
        props.visible = props.name.split(".")[0].split(" ")[0] in SHOWN and "drawing" in props.name
        view.set_layer_properties(layers, props)
        layers.next()

    view.zoom_fit()
    view.save_image("doc/tank_layout.png", WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
