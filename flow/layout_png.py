"""Picture of the routed mdll_ctrl from the flow's GDS, drawn with the asap7 platform's layer colours."""

import argparse
import os
import pathlib
import sys

import klayout.lay as lay

# GDS numbers of M1 to M7, the routed layers, with a colour each
METALS = {19: 0x8080ff, 20: 0xff4040, 30: 0x40c040, 40: 0xffc000, 50: 0x40c0ff, 60: 0xff60ff, 70: 0xffffff}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path, help="6_final.gds of a flow run")
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=800, help="pixels")
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"layout_png: no {args.gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(args.gds))
    view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms/asap7/KLayout/asap7.lyp"))
    view.set_config("background-color", "#000000")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.max_hier()

    # Metal drawing layers only: the cells' own layers hide the routing at this size
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = node.source_layer in METALS and node.source_datatype == 0
        if node.visible:
            node.fill_color = node.frame_color = METALS[node.source_layer]
            node.dither_pattern = 2
        layers.next()
    view.zoom_fit()

    # Square die, so the picture is square too
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, args.width)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
