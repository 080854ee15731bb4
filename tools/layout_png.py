"""PNG of a drawn cell for the documents, with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

KIT = "ihp-sg13g2"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args(argv)

    root = os.environ.get("PDK_ROOT", "")
    colours = Path(root, KIT, "libs.tech/klayout/tech/sg13g2.lyp")
    if not Path(args.gds).is_file():
        print(f"layout_png: {args.gds}: no such GDS", file=sys.stderr)
        return 1
    if not colours.is_file():
        print(f"layout_png: PDK_ROOT does not hold {KIT}'s layer properties", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(args.png, args.width, args.height)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
