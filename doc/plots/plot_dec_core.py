#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# doc/plots/plot_dec_core.py  layout picture of the decoder core
# ----------------------------------------------------------------------------
# Runs under $PYTHON_EXE, which carries the klayout module:
#   $PYTHON_EXE doc/plots/plot_dec_core.py build/layout/dec_core.gds doc/plots/dec_core_layout.png

import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

# drawing layers shown, bottom to top
# name, layer, datatype, colour, KLayout stipple
LAYERS = [
    ("nwell", 64, 20, "#c8c8c8", 0),
    ("diff",  65, 20, "#30a030", 0),
    ("tap",   65, 44, "#30a030", 0),
    ("poly",  66, 20, "#d03030", 0),
    ("li1",   67, 20, "#a040c0", 5),
    ("met1",  68, 20, "#3060e0", 9),
    ("met2",  69, 20, "#e09020", 8),
    ("met3",  70, 20, "#20a0a0", 10),
    ("met4",  71, 20, "#c03080", 11),
]


def main():
    parser = argparse.ArgumentParser(description="draw the decoder core layout")
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("--width", type=int, default=420)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for name, layer, datatype, color, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    top = view.cellview(0).layout().top_cell()
    box = top.dbbox().enlarged(0.5, 0.5)
    height = int(args.width * box.height() / box.width())
    view.zoom_box(box)
    pathlib.Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(args.output, args.width, height, 0, 1, 0, box, False)
    print(f"{args.output}: {os.path.getsize(args.output)} bytes, "
          f"core {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")


if __name__ == "__main__":
    main()
