"""Draws a layout figure from a GDS, by default doc/figures/slomar_core_layout.png from the core's.

Run with the klayout module's Python: $PYTHON_EXE scripts/plot_layout.py after make layout or make flow.
"""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

SHOWN = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "li1": (67, 20),
    "met1": (68, 20),
    "met2": (69, 20),
    "met3": (70, 20),
    "capm": (89, 44),
    "met4": (71, 20),
    "met5": (72, 20),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/slomar_core.gds")
    parser.add_argument("--layers", default=os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    parser.add_argument("--output", default="doc/figures/slomar_core_layout.png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    if os.path.isfile(args.layers):
        view.load_layer_props(args.layers)

    # only the drawing layers, so implants and markers do not hide the wiring
    wanted = set(SHOWN.values())
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in wanted

    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(args.width * box.height() / box.width()) + 40
    view.save_image(args.output, args.width, height)
    print(f"wrote {args.output} ({args.width} x {height} px)")


if __name__ == "__main__":
    main()
