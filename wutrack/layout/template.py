# Row template measured from the kit's sg13g2_inv_1

import argparse
import re
import sys
from dataclasses import dataclass

import gdstk

from wutrack.kit import KitError, kit as find_kit, layers

REFERENCE = "sg13g2_inv_1"


@dataclass(frozen=True)
class Band:
    """A horizontal strip across the cell: its bottom and top, and how far it runs past each side."""
    bottom: int
    top: int
    overhang: int = 0

    @property
    def width(self):
        return self.top - self.bottom

    @property
    def centre(self):
        return (self.bottom + self.top) // 2


@dataclass(frozen=True)
class Ties:
    activ: Band
    contact_size: int
    contact_pitch: int
    contact_offset: int


@dataclass(frozen=True)
class Template:
    """Every length is in nanometres, measured from the reference cell and the kit's LEF."""
    site: str
    site_width: int
    height: int
    vss_rail: Band
    vdd_rail: Band
    nwell: Band
    psd: Band
    substrate_tie_psd: Band
    substrate_ties: Ties
    well_ties: Ties
    boundary_layer: tuple

    def as_dict(self):
        return {
            "site": self.site, "site_width": self.site_width, "height": self.height,
            "vss_rail": self.vss_rail, "vdd_rail": self.vdd_rail, "nwell": self.nwell, "psd": self.psd,
            "substrate_tie_psd": self.substrate_tie_psd, "substrate_ties": self.substrate_ties,
            "well_ties": self.well_ties,
        }


def nm(value):
    return int(round(value * 1000))


def read_site(lef_path, name="CoreSite"):
    """Width and height of a SITE in a LEF file, in nanometres."""
    try:
        text = lef_path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {lef_path}: {error}") from error
    match = re.search(rf"^\s*SITE\s+{name}\b(.*?)^\s*END\s+{name}\b", text, re.S | re.M)
    if not match:
        raise KitError(f"{lef_path} defines no SITE {name}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1))
    if not size:
        raise KitError(f"{lef_path}: SITE {name} has no SIZE")
    return nm(float(size.group(1))), nm(float(size.group(2)))


def _boxes(cell, layer):
    boxes = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.add((nm(x0), nm(y0), nm(x1), nm(y1)))
    return sorted(boxes, key=lambda box: (box[1], box[0]))


def _one(boxes, what, test):
    chosen = [box for box in boxes if test(box)]
    if len(chosen) != 1:
        raise KitError(f"{REFERENCE}: expected one {what}, found {len(chosen)}")
    return chosen[0]


def _ties(cell, lay, activ_box, width):
    contacts = [box for box in _boxes(cell, lay["Cont.drawing"])
                if activ_box[1] <= box[1] and box[3] <= activ_box[3]]
    lefts = sorted({box[0] for box in contacts})
    if len(lefts) < 2:
        raise KitError(f"{REFERENCE}: fewer than two tie contacts in Activ {activ_box}")
    sizes = {box[2] - box[0] for box in contacts} | {box[3] - box[1] for box in contacts}
    pitches = {right - left for left, right in zip(lefts, lefts[1:])}
    if len(sizes) != 1 or len(pitches) != 1:
        raise KitError(f"{REFERENCE}: tie contacts are not one size on one pitch")
    pitch = pitches.pop()
    return Ties(Band(activ_box[1], activ_box[3], 0), sizes.pop(), pitch, lefts[0] % pitch)


def measure(process_kit=None):
    process_kit = process_kit or find_kit()
    lay = layers(process_kit)
    for name in ("prBoundary.boundary", "Metal1.pin", "NWell.drawing", "pSD.drawing", "Activ.drawing",
                 "Cont.drawing"):
        if name not in lay:
            raise KitError(f"kit {process_kit.name}: layer {name} is not defined")
    site_width, site_height = read_site(process_kit.file(process_kit.stdcell_lef))

    library = gdstk.read_gds(str(process_kit.file(process_kit.stdcell_gds)))
    cells = {cell.name: cell for cell in library.cells}
    if REFERENCE not in cells:
        raise KitError(f"kit {process_kit.name}: {process_kit.stdcell_gds} has no cell {REFERENCE}")
    cell = cells[REFERENCE]

    boundary = _boxes(cell, lay["prBoundary.boundary"])
    if len(boundary) != 1 or boundary[0][:2] != (0, 0):
        raise KitError(f"{REFERENCE}: expected one prBoundary at the origin, found {boundary}")
    width, height = boundary[0][2:]
    if width % site_width or height != site_height:
        raise KitError(f"{REFERENCE} is {width} by {height} nm, not whole sites of {site_width} by {site_height} nm")

    def spans(box):
        return box[0] <= 0 and box[2] >= width

    rails = [box for box in _boxes(cell, lay["Metal1.pin"]) if spans(box)]
    if len(rails) != 2:
        raise KitError(f"{REFERENCE}: expected two Metal1 rails across the cell, found {len(rails)}")
    vss, vdd = rails

    nwell = _one(_boxes(cell, lay["NWell.drawing"]), "NWell", spans)
    implants = _boxes(cell, lay["pSD.drawing"])
    tie_psd = _one(implants, "pSD over the substrate tie", lambda box: spans(box) and box[1] < 0 < box[3])
    psd = _one(implants, "pSD over the PMOS", lambda box: spans(box) and box[1] > 0 and box[3] < height)

    activ = _boxes(cell, lay["Activ.drawing"])
    substrate = _one(activ, "substrate tie", lambda box: spans(box) and box[1] < 0 < box[3])
    well = _one(activ, "well tie", lambda box: spans(box) and box[1] < height < box[3])

    return Template(
        site="CoreSite", site_width=site_width, height=site_height,
        vss_rail=Band(vss[1], vss[3]), vdd_rail=Band(vdd[1], vdd[3]),
        nwell=Band(nwell[1], nwell[3], -nwell[0]),
        psd=Band(psd[1], psd[3], -psd[0]),
        substrate_tie_psd=Band(tie_psd[1], tie_psd[3], -tie_psd[0]),
        substrate_ties=_ties(cell, lay, substrate, width),
        well_ties=_ties(cell, lay, well, width),
        boundary_layer=lay["prBoundary.boundary"],
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the row template measured from the kit.")
    parser.add_argument("--kit", default="ihp-sg13g2")
    arguments = parser.parse_args(argv)
    try:
        template = measure(find_kit(arguments.kit))
    except KitError as error:
        print(f"template: error: {error}", file=sys.stderr)
        return 1
    for key, value in template.as_dict().items():
        print(f"{key:18} {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
