"""Render a GDS to a PNG with the kit's KLayout layer colours."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Markers and implants hide the devices under them in a small picture.
HIDDEN = {(235, 4), (81, 4), (93, 44), (94, 20), (95, 20), (86, 20), (125, 44), (66, 13)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--layers", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                         "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}")
    if not os.path.isfile(args.layers):
        sys.exit(f"no layer properties at {args.layers}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.max_hier()

    # show drawn layers that carry shapes, and the port labels
    layout = view.active_cellview().layout()
    used = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if not layout.top_cell().bbox_per_layer(index).empty():
            used.add((info.layer, info.datatype))
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in used and key not in HIDDEN
        view.set_layer_properties(node, props)
        node.next()

    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
