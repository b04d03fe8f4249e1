"""Picture of a built layout, drawn with KLayout's layout view and the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as kdb
import klayout.lay as klay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# drawn layers worth seeing at pad-cell scale, bottom up
SHOWN = {(31, 0), (1, 0), (5, 0), (14, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (36, 0), (126, 0), (134, 0)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--output", required=True)
    parser.add_argument("--width", type=int, default=700)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        print(f"layout_png: missing {args.gds}", file=sys.stderr)
        return 1
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    else:
        view.add_missing_layers()
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.output, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
