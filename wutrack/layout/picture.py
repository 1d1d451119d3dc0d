# PNG picture of a drawn cell

import argparse
import sys
from pathlib import Path

from klayout import db, lay

from wutrack.kit import KitError, kit as find_kit, layers

SHOWN = {"1/0", "5/0", "6/0", "8/0", "14/0", "31/0", "189/4"}
PIXELS_PER_UM = 100
LABEL_HEIGHT = 0.16
HALO = 0.03
SCALE_LENGTH = 1.0
SCALE_TEXT = 0.16
MARGIN = 0.12

# Annotation layers, numbered apart from the kit's and never written to a file
LABEL_LAYER = db.LayerInfo(1000, 0)
HALO_LAYER = db.LayerInfo(1000, 1)


class PictureError(Exception):
    pass


def pin_labels(layout, process_kit):
    """Text, position (um) of every label on the kit's pin and text layers of the top cell."""
    carriers = {db.LayerInfo(*pair) for name, pair in layers(process_kit).items() if name.endswith((".pin", ".text"))}
    top = layout.top_cell()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if db.LayerInfo(info.layer, info.datatype) not in carriers:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            point = shape.text.trans.disp
            found.append((shape.text.string, point.x * layout.dbu, point.y * layout.dbu))
    return sorted(set(found), key=lambda label: (label[1], label[2], label[0]))


def lettering(text, dbu, height):
    """Polygons of text, letters height um tall, with the lower left corner at the origin."""
    generator = db.TextGenerator.default_generator()
    return generator.text(text, dbu, height / (generator.height() * generator.dbu()))


def place_labels(labels, dbu):
    """Each label as its text and box, centred on its point and moved up past any label placed before it that
    it would cover."""
    placed = []
    gap = round((LABEL_HEIGHT + 3 * HALO) / dbu)
    for text, x, y in labels:
        box = lettering(text, dbu, LABEL_HEIGHT).bbox()
        centre = db.Point(round(x / dbu), round(y / dbu))
        box = box.moved(db.Vector(centre.x - box.center().x, centre.y - box.center().y))
        while any(box.enlarged(round(HALO / dbu)).overlaps(other) for _, other in placed):
            box = box.moved(db.Vector(0, gap))
        placed.append((text, box))
    return placed


def scale_bar(left, top, dbu):
    """A bar SCALE_LENGTH um long with end ticks below the point (left, top), its length written under it, and
    the box of both."""
    length, thickness, tick = (round(value / dbu) for value in (SCALE_LENGTH, 0.03, 0.12))
    middle = top - tick // 2
    bar = db.Region()
    bar.insert(db.Box(left, middle - thickness // 2, left + length, middle + thickness // 2))
    for x in (left, left + length):
        bar.insert(db.Box(x - thickness // 2, middle - tick // 2, x + thickness // 2, middle + tick // 2))

    # Write the length with the view's own font, because the text generator has capitals only
    below = top - tick - round(0.04 / dbu)
    written = db.Text(f"{SCALE_LENGTH:g} um", db.Trans(db.Vector(left + length // 2, below)))
    written.halign, written.valign = db.HAlign.HAlignCenter, db.VAlign.VAlignTop
    return bar, written, db.Box(left, below - round(1.5 * SCALE_TEXT / dbu), left + length, top)


def annotate(layout, process_kit):
    """Pin labels and the scale bar drawn into the layout as shapes, and the box the picture shows."""
    dbu = layout.dbu
    top = layout.top_cell()
    outline = top.bbox()
    labels = place_labels(pin_labels(layout, process_kit), dbu)
    if not labels:
        raise PictureError(f"{top.name} has no pin labels on the kit's pin or text layers")
    bar, written, bar_box = scale_bar(0, outline.bottom - round(0.1 / dbu), dbu)

    # Write the pin names with the view's own font on a white box, because the text generator's V reads as U
    drawn = db.Region()
    label_layer = layout.layer(LABEL_LAYER)
    for text, box in labels:
        drawn.insert(box)
        name = db.Text(text, db.Trans(db.Vector(box.center().x, box.center().y)))
        name.halign, name.valign = db.HAlign.HAlignCenter, db.VAlign.VAlignCenter
        top.shapes(label_layer).insert(name)
    top.shapes(layout.layer(HALO_LAYER)).insert(drawn.sized(round(HALO / dbu)))
    top.shapes(label_layer).insert(bar)
    top.shapes(label_layer).insert(written)
    return (outline + drawn.bbox() + bar_box).enlarged(round(MARGIN / dbu)).to_dtype(dbu)


def annotation_layer(info, colour):
    node = lay.LayerPropertiesNode()
    node.source = f"{info.layer}/{info.datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0
    node.width = 0
    return node


def render(gds, png, process_kit=None):
    process_kit = process_kit or find_kit()
    layout = db.Layout()
    layout.read(str(gds))
    box = annotate(layout, process_kit)
    width, height = round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "2")
    view.set_config("default-text-size", f"{SCALE_TEXT:g}")
    view.set_config("text-color", "#000000")
    view.show_layout(layout, False)
    view.load_layer_props(str(process_kit.file(process_kit.layer_properties)))
    for layer in view.each_layer():
        layer.visible = layer.source.split("@")[0].strip() in SHOWN
    view.insert_layer(view.end_layers(), annotation_layer(HALO_LAYER, 0xffffff))
    view.insert_layer(view.end_layers(), annotation_layer(LABEL_LAYER, 0x000000))
    view.max_hier()
    view.save_image_with_options(str(png), width, height, 1, 1, 1, box, False)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Save a PNG picture of a GDS cell.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args(argv)
    try:
        if not arguments.gds.is_file():
            raise PictureError(f"no layout {arguments.gds}")
        arguments.png.parent.mkdir(parents=True, exist_ok=True)
        render(arguments.gds, arguments.png)
    except (KitError, PictureError) as error:
        print(f"picture: error: {error}", file=sys.stderr)
        return 1
    print(f"picture: {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
