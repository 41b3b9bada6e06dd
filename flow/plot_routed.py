"""Picture of the routed rx_digital from the flow's GDS, drawn by KLayout in batch mode."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay
from PIL import Image

LAYERS = "platforms/ihp-sg13g2/sg13g2.lyp"


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--flow-home", type=Path, required=True)
    parser.add_argument("--pixels", type=int, default=600)
    arguments = parser.parse_args()

    properties = arguments.flow_home / LAYERS
    for path in (arguments.gds, properties):
        if not path.is_file():
            print(f"plot_routed: missing {path}", file=sys.stderr)
            return 1

    # Pin names are left out, as at this size they only cover the routing.
    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.pixels, arguments.pixels)

    # A palette of 64 colours keeps the picture at well under half its RGB size.
    with Image.open(arguments.png) as picture:
        small = picture.convert("RGB").quantize(colors=64)
    small.save(arguments.png, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
