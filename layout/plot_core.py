"""Core layout picture"""
import argparse
import os
import sys

import klayout.lay as lay


# draw the picture from the written GDS
def main():
    parser = argparse.ArgumentParser(description="Draw the core's layout as a PNG. doc/core_layout.png is generated this way by make layout-plot.")
    parser.add_argument("gds")
    parser.add_argument("--output", required=True)
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()
    if not os.path.isfile(arguments.gds):
        sys.exit(f"missing layout {arguments.gds}: run make layout first")
    layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    print(f"reading {arguments.gds}")
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()

    # keep the metals, vias and MIM layer so the plates and buses read clearly
    shown = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44), (67, 20), (66, 20), (65, 20), (94, 20)}
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.set_config("background-color", "#ffffff")

    layout = view.cellview(0).layout()
    box = view.cellview(0).cell.dbbox()
    height = int(arguments.width * box.height() / box.width())
    view.save_image(arguments.output, arguments.width, height)
    print(f"wrote {arguments.output} ({arguments.width} x {height}, {os.path.getsize(arguments.output)} bytes)")


if __name__ == "__main__":
    main()
