# LEF abstract from a drawn cell

import argparse
import sys
from pathlib import Path

from klayout import db

from wutrack import netlist
from wutrack.kit import KitError, kit as find_kit, layers
from wutrack.netlist import SUPPLIES
from wutrack.layout.template import measure


class LefError(Exception):
    pass


def _inside(region, box):
    return (db.Region(box) - region).is_empty()


def _slabs(region, levels, band, grow):
    """Pieces of the region between neighbouring levels, each grown along the other axis while it stays inside."""
    boxes = set()
    for low, high in zip(levels, levels[1:]):
        for piece in (region & db.Region(band(low, high))).merged().each():
            box = piece.bbox()
            for step in (-1, 1):
                while True:
                    wider = grow(box, levels, step)
                    if wider is None or not _inside(region, wider):
                        break
                    box = wider
            boxes.add(box)
    return boxes


def _grow_vertically(box, levels, step):
    edge = box.bottom if step < 0 else box.top
    index = levels.index(edge) + step
    if not 0 <= index < len(levels):
        return None
    return db.Box(box.left, levels[index], box.right, box.top) if step < 0 else \
        db.Box(box.left, box.bottom, box.right, levels[index])


def _grow_sideways(box, levels, step):
    edge = box.left if step < 0 else box.right
    index = levels.index(edge) + step
    if not 0 <= index < len(levels):
        return None
    return db.Box(levels[index], box.bottom, box.right, box.top) if step < 0 else \
        db.Box(box.left, box.bottom, levels[index], box.top)


def rectangles(region):
    """Rectangles that cover a Manhattan region: its horizontal and vertical slabs, each grown as far as it can go,
    without any that lies inside another."""
    region = region.merged()
    for polygon in region.each():
        if any(edge.dx() and edge.dy() for edge in polygon.each_edge()):
            raise LefError(f"Metal1 polygon at {polygon.bbox()} is not Manhattan")
    if region.is_empty():
        return []
    frame = region.bbox()
    xs = sorted({point.x for polygon in region.each() for point in polygon.each_point_hull()}
                | {point.x for polygon in region.each() for hole in range(polygon.holes())
                   for point in polygon.each_point_hole(hole)})
    ys = sorted({point.y for polygon in region.each() for point in polygon.each_point_hull()}
                | {point.y for polygon in region.each() for hole in range(polygon.holes())
                   for point in polygon.each_point_hole(hole)})
    boxes = _slabs(region, ys, lambda low, high: db.Box(frame.left, low, frame.right, high), _grow_vertically)
    boxes |= _slabs(region, xs, lambda low, high: db.Box(low, frame.bottom, high, frame.top), _grow_sideways)
    kept = [box for box in boxes if not any(other != box and other.contains(box.p1) and other.contains(box.p2)
                                            for other in boxes)]
    return sorted(kept, key=lambda box: (box.left, box.bottom, box.right, box.top))


def _layer(layout, lay, name):
    if name not in lay:
        raise LefError(f"the kit's layer properties name no {name}")
    number, datatype = lay[name]
    return layout.layer(number, datatype)


def _net(seed, metal, metal2, via, poly, poly_contacts):
    """Metal1 and GatPoly of the net that holds seed, through Via1, Metal2 and poly contacts."""
    net = seed.merged()
    while True:
        upper = metal2.overlapping(via.overlapping(net))
        gates = poly.overlapping(poly_contacts.overlapping(net))
        grown = (net + metal.overlapping(via.overlapping(upper))
                 + metal.overlapping(poly_contacts.overlapping(gates))).merged()
        if (grown - net).is_empty():
            return net, gates
        net = grown


def abstract(gds, schematic, template, lay):
    """Pins, obstructions and antenna areas of the top cell, from its Metal1 labels and layers."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"cannot read {gds}: {error}") from error
    tops = [cell for cell in layout.top_cells()]
    if len(tops) != 1 or tops[0].name != schematic.name:
        raise LefError(f"{gds} must hold one top cell {schematic.name}")
    top = tops[0]
    dbu = layout.dbu

    def region(name):
        return db.Region(top.begin_shapes_rec(_layer(layout, lay, name))).merged()

    metal, activ, poly, contact, via, metal2 = (
        region(name) for name in ("Metal1.drawing", "Activ.drawing", "GatPoly.drawing", "Cont.drawing",
                                  "Via1.drawing", "Metal2.drawing"))
    boundary = region("prBoundary.boundary").bbox()
    if boundary.empty():
        raise LefError(f"{gds} has no prBoundary")

    labels = {}
    for shape in top.shapes(_layer(layout, lay, "Metal1.text")).each():
        if shape.is_text():
            labels.setdefault(shape.text_string, []).append(db.Point(shape.text_pos.x, shape.text_pos.y))

    pins, used = {}, db.Region()
    for port in schematic.ports:
        if port not in labels:
            raise LefError(f"port {port} has no Metal1 label")
        piece = db.Region()
        for point in labels[port]:
            marker = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            touched = metal.interacting(marker)
            if touched.is_empty():
                raise LefError(f"label {port} at {point.x * dbu:.3f}, {point.y * dbu:.3f} is on no Metal1")
            piece += touched
        if not (piece & used).is_empty():
            raise LefError(f"port {port} shares its Metal1 with another port")
        used += piece
        pins[port] = piece.merged()

    gate_area = (poly & activ)
    poly_contacts = contact - activ
    diffusion = activ - poly
    antenna = {}
    for port, piece in pins.items():
        # Trace the pin's net. Shapes that only share an edge are not joined, because a via needs metal over it.
        net, gates = _net(piece, metal, metal2, via, poly, poly_contacts)
        area = (gate_area & gates).area() * dbu * dbu
        diff = diffusion.overlapping(contact & net).area() * dbu * dbu if port not in SUPPLIES else 0
        antenna[port] = (area, diff)

    obstruction = {"Metal1": (metal - used).merged(), "Via1": via, "Metal2": metal2}
    size = (boundary.width() * dbu, boundary.height() * dbu)
    return size, pins, obstruction, antenna, dbu


def _rects(region, dbu, indent):
    return [f"{indent}RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;"
            for box in rectangles(region)]


def write(gds, cdl, lef_path, template, lay):
    schematic = netlist.read(cdl)
    size, pins, obstruction, antenna, dbu = abstract(gds, schematic, template, lay)
    if round(size[1] * 1000) != template.height or round(size[0] * 1000) % template.site_width:
        raise LefError(f"{schematic.name} is {size[0]:.3f} by {size[1]:.3f} um, not whole {template.site} sites")
    name = schematic.name
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {size[0]:.3f} BY {size[1]:.3f} ;", "  SYMMETRY X Y ;", f"  SITE {template.site} ;"]
    for port in schematic.ports:
        if port in SUPPLIES:
            direction, use = "INOUT", SUPPLIES[port]
        elif port in schematic.directions:
            direction, use = schematic.directions[port], "SIGNAL"
        else:
            raise LefError(f"port {port} has no direction in the schematic's PININFO")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if port in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        gate, diffusion = antenna[port]
        if gate:
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate:.4f} LAYER Metal1 ;"]
        if diffusion:
            lines.append(f"    ANTENNADIFFAREA {diffusion:.4f} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;"] + _rects(pins[port], dbu, "        ")
        lines += ["    END", f"  END {port}"]
    blocked = [(layer, region) for layer, region in obstruction.items() if not region.is_empty()]
    if blocked:
        lines.append("  OBS")
        for layer, region in blocked:
            lines += [f"    LAYER {layer} ;"] + _rects(region, dbu, "      ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]

    lef_path.parent.mkdir(parents=True, exist_ok=True)
    partial = lef_path.with_name(f".{lef_path.name}.partial")
    partial.write_text("\n".join(lines))
    partial.replace(lef_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write LEF abstracts of drawn cells.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--out", type=Path, default=Path("build/lef"))
    arguments = parser.parse_args(argv)
    try:
        process_kit = find_kit()
        template, lay = measure(process_kit), layers(process_kit)
    except KitError as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1
    failed = 0
    for name in arguments.cells:
        target = arguments.out / f"{name}.lef"
        try:
            write(arguments.gds / f"{name}.gds", arguments.root / "cells" / name / f"{name}.cdl", target, template, lay)
            print(f"lef: {target}")
        except (LefError, netlist.NetlistError) as error:
            target.unlink(missing_ok=True)
            print(f"lef: error: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
