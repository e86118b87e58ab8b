#!/usr/bin/env python3
# Generates doc/plots/ilfd_layout.png from build/layout/ilfd.gds (make layout-plot).
import sys

import klayout.lay as klay

LAYERS = [  # layer, fill colour, label
    ("1/0", 0x2ca02c, "Activ"), ("31/0", 0xbcbd22, "NWell"), ("5/0", 0xd62728, "GatPoly"),
    ("8/0", 0x1f77b4, "Metal1"), ("10/0", 0x9467bd, "Metal2"), ("30/0", 0x17becf, "Metal3"),
    ("50/0", 0xff7f0e, "Metal4"), ("67/0", 0x8c564b, "Metal5"), ("36/0", 0xe377c2, "MIM"),
    ("126/0", 0x7f7f7f, "TopMetal1"),
]


def main(gds, png, size):
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for source, colour, name in LAYERS:
        props = klay.LayerPropertiesNode()
        props.source = source
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, size, size)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)
