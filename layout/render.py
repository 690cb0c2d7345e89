# Layout pictures

import argparse
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser(description="Render GDS layouts to PNG")
    parser.add_argument("pairs", nargs="+", help="GDS:PNG pairs")
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args()

    # render each layout
    for pair in args.pairs:
        gds, png = pair.split(":")
        print(f"render {gds} -> {png}")
        render(gds, png, args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
