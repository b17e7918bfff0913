"""The drawn divide-by-3 as KLayout shows it with the kit's layer colours."""
import argparse
import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="?", default="build/gds/div3.gds")
    parser.add_argument("out", nargs="?", default=os.path.join(HERE, "div3_layout.png"))
    parser.add_argument("--width", type=int, default=640)
    args = parser.parse_args()

    view = pya.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    print(f"{args.out}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    sys.exit(main())
