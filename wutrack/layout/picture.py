# PNG picture of a drawn cell

import argparse
import sys
from pathlib import Path

from klayout import lay

from wutrack.kit import KitError, kit as find_kit

SHOWN = {"1/0", "5/0", "6/0", "8/0", "14/0", "31/0", "189/4"}


def render(gds, png, width=600, height=None, process_kit=None):
    process_kit = process_kit or find_kit()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(process_kit.file(process_kit.layer_properties)))
    for layer in view.each_layer():
        source = layer.source.split("@")[0].strip()
        layer.visible = source in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    if height is None:
        height = int(round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Save a PNG picture of a GDS cell.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args(argv)
    try:
        arguments.png.parent.mkdir(parents=True, exist_ok=True)
        render(arguments.gds, arguments.png)
    except KitError as error:
        print(f"picture: error: {error}", file=sys.stderr)
        return 1
    print(f"picture: {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
