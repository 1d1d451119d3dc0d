# Row-cell layout from a stick description

import argparse
import re
import sys
import types
from dataclasses import dataclass
from pathlib import Path

import gdstk

from wutrack import netlist
from wutrack.layout import rules
from wutrack.kit import KitError, kit as find_kit, layers
from wutrack.layout.rules import RuleError, nm
from wutrack.layout.template import measure

GRID = 5
SUPPLY_ROW = {"VDD": "p", "VSS": "n"}


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Contact:
    """A contacted diffusion column."""
    net: str


@dataclass(frozen=True)
class Shared:
    """Diffusion shared by two gates, without contacts; extra widens it."""
    net: str
    extra: float = 0.0


@dataclass(frozen=True)
class Gap:
    """A break in the diffusion between two contacted columns."""
    net: str = ""


@dataclass(frozen=True)
class Gate:
    net: str
    width: float
    length: float = 0.13


def metal2_pitch(process_kit):
    text = process_kit.file(process_kit.tech_lef).read_text()
    match = re.search(r"^LAYER\s+Metal2\b(.*?)^END\s+Metal2\b", text, re.S | re.M)
    pitch = re.search(r"^\s*PITCH\s+([\d.]+)", match.group(1), re.M) if match else None
    if not pitch:
        raise KitError(f"{process_kit.tech_lef} gives no PITCH for Metal2")
    return int(round(float(pitch.group(1)) * 1000))


def um(value):
    """Micrometres to nanometres on the manufacturing grid."""
    scaled = value * 1000
    if abs(scaled - round(scaled)) > 1e-6 or round(scaled) % GRID:
        raise LayoutError(f"{value} um is off the {GRID} nm grid")
    return int(round(scaled))


def snap_up(value):
    return -(-value // GRID) * GRID


class Cell:
    """One row cell being drawn. Lengths are in nanometres."""

    def __init__(self, name, sites, template, schematic, pitch):
        if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
            raise LayoutError(f"width of {sites!r} sites is not a whole number of sites")
        self.name = name
        self.sites = sites
        self.template = template
        self.schematic = schematic
        self.pitch = pitch
        self.width = sites * template.site_width
        self.height = template.height
        self.shapes = []
        self.labels = []
        self.columns = None

        # Row bands allowed by the template
        self.n_floor = max(template.substrate_ties.activ.top + nm("Gat.d") + nm("Gat.c"),
                           template.substrate_tie_psd.top + nm("pSD.j"))
        self.n_ceiling = min(template.nwell.bottom - nm("NW.d"), template.psd.bottom - nm("pSD.j"))
        self.p_floor = max(template.nwell.bottom + nm("NW.c"), template.psd.bottom + nm("pSD.i"))
        self.p_ceiling = min(template.psd.top - nm("pSD.i"),
                             template.well_ties.activ.bottom - nm("Gat.d") - nm("Gat.c"))

    # Nets and shapes
    def net(self, name):
        if name not in self.schematic.nets:
            raise LayoutError(f"unknown net {name!r}: the schematic has {', '.join(sorted(self.schematic.nets))}")
        return name

    def box(self, layer, x0, y0, x1, y1, net=None):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} box ({x0}, {y0}, {x1}, {y1})")
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise LayoutError(f"{layer} box ({x0}, {y0}, {x1}, {y1}) is off the {GRID} nm grid")
        self.shapes.append((layer, (x0, y0, x1, y1), net))

    # Diffusion rows
    def rows(self, pmos, nmos, splits=None, inset=None):
        """Place both rows of columns, left to right; they must match column by column. A column may hold a
        contact or a gate in one row over a gap in the other. The gates of one column may differ in length,
        and the shorter is centred. splits maps a gate column (its gate index) to the height of the middle
        of the poly gap where its P and N gates differ. inset (um) keeps the contacts that far from the
        channel edge of their diffusion, instead of Cnt.c."""
        if self.columns is not None:
            raise LayoutError("rows are placed once")
        if len(pmos) != len(nmos) or not pmos:
            raise LayoutError("the PMOS and NMOS rows must have the same number of columns")
        kinds = []
        for p, n in zip(pmos, nmos):
            if type(p) not in (Contact, Shared, Gate, Gap) or type(n) not in (Contact, Shared, Gate, Gap):
                raise LayoutError(f"columns {p!r} and {n!r} do not match")
            if type(p) is type(n):
                kinds.append(type(p))
            elif Gap in (type(p), type(n)) and Shared not in (type(p), type(n)):
                kinds.append(type(n) if isinstance(p, Gap) else type(p))
            else:
                raise LayoutError(f"columns {p!r} and {n!r} do not match")
        for index, kind in enumerate(kinds):
            neighbours = kinds[max(index - 1, 0):index] + kinds[index + 1:index + 2]
            if kind is Shared and neighbours != [Gate, Gate]:
                raise LayoutError("shared diffusion must lie between two gates")
            if kind is Gap and neighbours != [Contact, Contact]:
                raise LayoutError("a diffusion gap must lie between two contacted columns")
            if kind is Gate and index and kinds[index - 1] is Gate:
                raise LayoutError("two gates need diffusion between them")
            if kind is Contact and index and kinds[index - 1] is Contact:
                raise LayoutError("two contacted columns need a gate or a gap between them")
        for row in (pmos, nmos):
            self._check_gaps(row)
        for column in pmos + nmos:
            if isinstance(column, Gap):
                continue
            self.net(column.net)
            if isinstance(column, Gate):
                if um(column.width) < nm("Act.a"):
                    raise LayoutError(f"gate {column.net} is {column.width} um wide, under Act.a")
                if um(column.length) < nm("Gat.a"):
                    raise LayoutError(f"gate {column.net} is {column.length} um long, under Gat.a")

        self.pmos, self.nmos = pmos, nmos
        self.splits = dict(splits or {})
        self.inset = nm("Cnt.c") if inset is None else um(inset)
        if self.inset < nm("Cnt.c"):
            raise LayoutError(f"contact inset of {inset} um is under Cnt.c")
        if not all(any(isinstance(c, Gate) for c in row) for row in (pmos, nmos)):
            raise LayoutError("each row needs a gate")
        n_widest = max(um(c.width) for c in nmos if isinstance(c, Gate))
        p_widest = max(um(c.width) for c in pmos if isinstance(c, Gate))
        self.n_top = self.n_floor + n_widest
        self.p_bottom = self.p_ceiling - p_widest
        if self.n_top > self.n_ceiling:
            raise LayoutError(f"NMOS of {n_widest} nm does not fit the row")
        if self.p_bottom < self.p_floor:
            raise LayoutError(f"PMOS of {p_widest} nm does not fit the row")

        # Column x positions
        margin = max(snap_up((nm("Act.b") + 1) // 2), nm("pSD.c") - self.template.psd.overhang)
        x = margin + nm("Cnt.c") if kinds[0] is Contact else margin + nm("Act.c")
        self.columns = []
        for index, kind in enumerate(kinds):
            if kind is Contact:
                left, right = x, x + nm("Cnt.a")
                x = right
            elif kind is Gate:
                if index and kinds[index - 1] is Contact:
                    x += self._contact_to_gate(index - 1, index)
                length = max(um(column.length) for column in (pmos[index], nmos[index])
                             if isinstance(column, Gate))
                left, right = x, x + length
                x = right
                if index + 1 < len(kinds) and kinds[index + 1] is Contact:
                    x += self._contact_to_gate(index + 1, index)
            elif kind is Gap:
                left, right = x + nm("Cnt.c"), x + nm("Cnt.c") + nm("Act.b")
                x = right + nm("Cnt.c")
            else:
                extras = {um(pmos[index].extra), um(nmos[index].extra)}
                left, right = x, x + nm("Gat.b") + max(extras)
                x = right
            self.columns.append((kind, left, right))
        gate_count = kinds.count(Gate)
        for index in self.splits:
            if not 0 <= index < gate_count:
                raise LayoutError(f"there is no gate column {index} to split")
        activ_right = x + (nm("Cnt.c") if kinds[-1] is Contact else nm("Act.c"))
        if activ_right + margin > self.width:
            raise LayoutError(f"the rows need {(activ_right + margin) / 1000:.3f} um, "
                              f"more than {self.sites} sites ({self.width / 1000:.3f} um)")
        self.activ_left, self.activ_right = margin, activ_right
        self._draw_rows()

    @staticmethod
    def _check_gaps(row):
        """A run of gaps in one row lies between contacts of that row, or at the row's end."""
        for index, column in enumerate(row):
            if not isinstance(column, Gap):
                continue
            for step in (-1, 1):
                other = index + step
                while 0 <= other < len(row) and isinstance(row[other], Gap):
                    other += step
                if 0 <= other < len(row) and not isinstance(row[other], Contact):
                    raise LayoutError("a diffusion gap must lie between two contacted columns")

    def _row_width(self, row, index):
        """Activ height at a column: its gate's width, or the widest neighbouring gate."""
        column = row[index]
        if isinstance(column, Gate):
            return um(column.width)
        widths = [um(row[i].width) for i in (index - 1, index + 1)
                  if 0 <= i < len(row) and isinstance(row[i], Gate)]
        if not widths:
            raise LayoutError(f"diffusion {column.net} has no gate beside it")
        if isinstance(column, Shared) and len(set(widths)) != 1:
            raise LayoutError(f"gates on each side of shared diffusion {column.net} need one width")
        if isinstance(column, Contact):
            # Beside narrow gates only, widen the contact's diffusion to hold one contact
            widths.append(nm("Cnt.a") + nm("Cnt.c") + self.inset)
        return max(widths)

    def _contact_to_gate(self, contact, gate):
        # A gate narrower than the contact column beside it leaves a step in Activ,
        # which must clear the gate's end cap by Gat.d.
        space = nm("Cnt.f")
        for row in (self.pmos, self.nmos):
            if isinstance(row[gate], Gap) or isinstance(row[contact], Gap):
                continue
            if self._row_width(row, gate) < self._row_width(row, contact):
                space = max(space, nm("Cnt.c") + nm("Gat.d"))
        return space

    def _band(self, row_name, width):
        if row_name == "n":
            return self.n_top - width, self.n_top
        return self.p_bottom, self.p_bottom + width

    def _draw_rows(self):
        for row_name, row in (("p", self.pmos), ("n", self.nmos)):
            for index, (kind, left, right) in enumerate(self.columns):
                if isinstance(row[index], Gap):
                    continue
                width = self._row_width(row, index)
                bottom, top = self._band(row_name, width)
                if kind is Contact:
                    x0, x1 = left - nm("Cnt.c"), right + nm("Cnt.c")
                elif kind is Shared:
                    x0, x1 = left, right
                else:
                    x0 = self._previous_edge(index) if index else left - nm("Act.c")
                    x1 = self._next_edge(index) if index + 1 < len(self.columns) else right + nm("Act.c")
                self.box("Activ", x0, bottom, x1, top)
                if kind is Contact:
                    self._contacts(row_name, row[index].net, left, right, bottom, top)

        # Gates, one poly line a column, split where P and N nets differ
        self.gate_poly = {}
        number = 0
        for index, (kind, left, right) in enumerate(self.columns):
            if kind is not Gate:
                continue
            p, n = self.pmos[index], self.nmos[index]
            middle = self.splits.get(number, (self.n_top + self.p_bottom) // 2 // GRID * GRID)
            number += 1
            ends = {}
            if isinstance(n, Gate):
                n_band = self._band("n", um(n.width))
                top = n_band[1] + nm("Gat.c")
                if isinstance(p, Gate):
                    top = middle if p.net == n.net else middle - nm("Gat.b") // 2
                ends["n"] = (n, n_band[0] - nm("Gat.c"), top)
            if isinstance(p, Gate):
                p_band = self._band("p", um(p.width))
                bottom = p_band[0] - nm("Gat.c")
                if isinstance(n, Gate):
                    bottom = middle if p.net == n.net else middle + nm("Gat.b") // 2
                ends["p"] = (p, bottom, p_band[1] + nm("Gat.c"))
            if len(ends) == 2 and p.net == n.net and um(p.length) == um(n.length):
                self.box("GatPoly", left, ends["n"][1], right, ends["p"][2], p.net)
                self.gate_poly[index] = {"n": (left, right, ends["n"][1], middle),
                                         "p": (left, right, middle, ends["p"][2])}
                continue
            self.gate_poly[index] = {}
            for row_name, (gate, y0, y1) in ends.items():
                offset = (right - left - um(gate.length)) // 2 // GRID * GRID
                x0, x1 = left + offset, left + offset + um(gate.length)
                self.box("GatPoly", x0, y0, x1, y1, gate.net)
                self.gate_poly[index][row_name] = (x0, x1, y0, y1)

    def _previous_edge(self, index):
        kind, left, right = self.columns[index - 1]
        return right + nm("Cnt.c") if kind is Contact else right

    def _next_edge(self, index):
        kind, left, right = self.columns[index + 1]
        return left - nm("Cnt.c") if kind is Contact else left

    def _contacts(self, row_name, net, left, right, bottom, top):
        size, space = nm("Cnt.a"), nm("Cnt.b")
        low, high = bottom + nm("Cnt.c"), top - nm("Cnt.c") - size
        if row_name == "n":
            high = top - self.inset - size
        else:
            low = bottom + self.inset
        count = (high - low) // (size + space) + 1
        if count < 1:
            raise LayoutError(f"no room for a contact on {net}")
        step = (high - low) // (count - 1) // GRID * GRID if count > 1 else 0
        places = [low + i * step for i in range(count)]
        for y in places:
            self.box("Cont", left, y, right, y + size, net)
        strap_bottom = places[0] - nm("M1.c1")
        strap_top = places[-1] + size + nm("M1.c1")
        if SUPPLY_ROW.get(net) == row_name:
            if row_name == "p":
                strap_top = self.template.vdd_rail.centre
            else:
                strap_bottom = self.template.vss_rail.centre
        self.box("Metal1", left, strap_bottom, right, strap_top, net)

    # Geometry the description can refer to
    def contact(self, index):
        """Left and right edge of the index-th contacted column."""
        return self._nth(Contact, index)

    def gate(self, index):
        return self._nth(Gate, index)

    def _nth(self, kind, index):
        if self.columns is None:
            raise LayoutError("place the rows first")
        found = [(left, right) for column_kind, left, right in self.columns if column_kind is kind]
        if not 0 <= index < len(found):
            raise LayoutError(f"there is no {kind.__name__.lower()} column {index}")
        return found[index]

    def strap_top(self, row_name):
        """Highest Metal1 of an NMOS strap, or lowest of a PMOS one."""
        if row_name == "n":
            return self.n_top - self.inset + nm("M1.c1")
        return self.p_bottom + self.inset - nm("M1.c1")

    def contact_row(self, which):
        """Bottom of a poly contact in the low or high row of the channel between the diffusions."""
        size = nm("Cnt.a")
        if which == "low":
            return max(self.n_top + nm("Cnt.e"), self.strap_top("n") + nm("M1.b"))
        if which == "high":
            return min(self.p_bottom - nm("Cnt.e"), self.strap_top("p") - nm("M1.b")) - size
        raise LayoutError(f"unknown contact row {which!r}")

    def track(self, index):
        return index * self.pitch

    # Poly contacts, wires and pins
    def poly_contact(self, net, x, y, upright=False):
        """A gate contact with its lower left corner at (x, y), joined to the gate of that net beside it.
        Its Metal1 has the line-end extension left and right, or above and below when upright. Below the
        NMOS row or above the PMOS row, the gate's poly is run on to the contact's pad."""
        self.net(net)
        size = nm("Cnt.a")
        pad = nm("Cnt.d")
        if not self._clear_of_activ(x, y, x + size, y + size, nm("Cnt.e")):
            raise LayoutError(f"poly contact of {net} at y={y} nm is too near the diffusion (Cnt.e)")
        if y + size <= self.n_top:
            sides = ["n"]
        elif y >= self.p_bottom:
            sides = ["p"]
        else:
            sides = ["n", "p"]
        gates = [(index, left, right) for index, (kind, left, right) in enumerate(self.columns)
                 if kind is Gate and any(self._gate_net(index, side) == net for side in sides)
                 and left - pad - size < x < right + pad]
        if not gates:
            raise LayoutError(f"poly contact of {net} at x={x} nm reaches no gate of {net}")
        index, left, right = gates[0]
        self.box("Cont", x, y, x + size, y + size, net)
        self.box("GatPoly", min(x - pad, left), y - pad, max(x + size + pad, right), y + size + pad, net)
        # Run the gate's poly on to a pad that does not reach it: outside the rows, or in the channel
        # beside a gate that has poly in one row only
        halves = [self.gate_poly[index][side] for side in sides
                  if side in self.gate_poly[index] and self._gate_net(index, side) == net]
        if not any(y0 <= y + size + pad and y - pad <= y1 for _, _, y0, y1 in halves):
            x0, x1, y0, y1 = min(halves, key=lambda half: min(abs(half[2] - y), abs(half[3] - y)))
            if y + size + pad < y0:
                self.box("GatPoly", x0, y + size + pad, x1, y0, net)
            else:
                self.box("GatPoly", x0, y1, x1, y - pad, net)
        if upright:
            self.box("Metal1", x, y - nm("M1.c1"), x + size, y + size + nm("M1.c1"), net)
        else:
            self.box("Metal1", x - nm("M1.c1"), y, x + size + nm("M1.c1"), y + size, net)

    def _gate_net(self, index, side):
        column = (self.nmos if side == "n" else self.pmos)[index]
        return column.net if isinstance(column, Gate) else None

    def _clear_of_activ(self, x0, y0, x1, y1, space):
        for layer, (a0, b0, a1, b1), _ in self.shapes:
            if layer != "Activ":
                continue
            dx, dy = max(a0 - x1, x0 - a1, 0), max(b0 - y1, y0 - b1, 0)
            if dx * dx + dy * dy < space * space:
                return False
        return True

    def bridge(self, net, first, last, side):
        """Poly outside the rows joining gate columns first and last (gate indices) of one net:
        below the NMOS row (side "n") or above the PMOS row (side "p")."""
        self.net(net)
        if self.columns is None:
            raise LayoutError("place the rows first")
        gates = [(index, left, right) for index, (kind, left, right) in enumerate(self.columns) if kind is Gate]
        if not 0 <= first < last < len(gates):
            raise LayoutError(f"bridge of {net} needs two gate columns in order, not {first} and {last}")
        row = {"n": self.nmos, "p": self.pmos}.get(side)
        if row is None:
            raise LayoutError(f"unknown bridge side {side!r}")
        ends = [gates[first], gates[last]]
        for index, _, _ in ends:
            if row[index].net != net:
                raise LayoutError(f"bridge of {net} ends on gate {row[index].net}")
        x0, x1 = ends[0][1], ends[1][2]
        spanned = [index for index, (kind, left, right) in enumerate(self.columns)
                   if not isinstance(row[index], Gap) and left < x1 and right > x0]
        bands = {index: self._band(side, self._row_width(row, index)) for index in spanned}
        inner = [index for index, _, _ in gates[first + 1:last] if not isinstance(row[index], Gap)]

        # Activ of every spanned column by Gat.d, and the end caps of other gates by Gat.b
        if side == "n":
            bottom = self.template.substrate_ties.activ.top + nm("Gat.d")
            top = bottom + nm("Gat.a")
            clear = (all(top + nm("Gat.d") <= bands[i][0] for i in spanned)
                     and all(top + nm("Gat.b") <= bands[i][0] - nm("Gat.c") for i in inner))
        else:
            top = self.template.well_ties.activ.bottom - nm("Gat.d")
            bottom = top - nm("Gat.a")
            clear = (all(bottom - nm("Gat.d") >= bands[i][1] for i in spanned)
                     and all(bottom - nm("Gat.b") >= bands[i][1] + nm("Gat.c") for i in inner))
        if not clear:
            raise LayoutError(f"bridge of {net} has no room {'below' if side == 'n' else 'above'} the rows")
        self.box("GatPoly", x0, bottom, x1, top, net)
        for index, left, right in ends:
            if side == "n":
                self.box("GatPoly", left, bottom, right, bands[index][0] - nm("Gat.c"), net)
            else:
                self.box("GatPoly", left, bands[index][1] + nm("Gat.c"), right, top, net)

    def wire(self, net, *points, width=None):
        """A Metal1 path through points; each segment is extended by half its width at both ends."""
        self.net(net)
        width = width or nm("M1.a")
        if width < nm("M1.a"):
            raise LayoutError(f"wire of {net} is {width} nm wide, under M1.a")
        if len(points) < 2:
            raise LayoutError(f"wire of {net} needs two points")
        half = width // 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise LayoutError(f"wire of {net} from ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
            self.box("Metal1", min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half,
                     max(y0, y1) + half, net)

    def metal(self, net, x0, y0, x1, y1):
        self.net(net)
        self.box("Metal1", x0, y0, x1, y1, net)

    def via1(self, net, x, y, upright=True, metal2_upright=None):
        """A Via1 centred at (x, y) with its Metal1 and Metal2 landings. The landings take their
        endcaps above and below when upright, else left and right; the Metal2 landing may turn the
        other way from the Metal1 landing."""
        self.net(net)
        half = nm("V1.a") // 2
        if (x - half) % GRID or (y - half) % GRID:
            raise LayoutError(f"Via1 of {net} at ({x}, {y}) is off the {GRID} nm grid")
        self.box("Via1", x - half, y - half, x + half, y + half, net)
        turns = {"Metal1": upright, "Metal2": upright if metal2_upright is None else metal2_upright}
        for layer, side, end in (("Metal1", nm("V1.c"), nm("V1.c1")), ("Metal2", nm("M2.c"), nm("M2.c1"))):
            across, along = (side, end) if turns[layer] else (end, side)
            left, right = x - half - across, x + half + across
            bottom, top = y - half - along, y + half + along
            if layer == "Metal2" and right - left < nm("M2.a"):
                grow = (nm("M2.a") - (right - left) + 1) // 2
                left, right = left - snap_up(grow), right + snap_up(grow)
            self.box(layer, left, bottom, right, top, net)

    def metal2(self, net, x0, y0, x1, y1):
        """A Metal2 wire inside the cell, which the LEF lists as an obstruction."""
        self.net(net)
        if min(x1 - x0, y1 - y0) < nm("M2.a"):
            raise LayoutError(f"Metal2 of {net} is narrower than M2.a")
        if x0 < nm("M2.b") // 2 or x1 > self.width - nm("M2.b") // 2:
            raise LayoutError(f"Metal2 of {net} comes nearer than half of M2.b to the cell's side")
        self.box("Metal2", x0, y0, x1, y1, net)

    def pin(self, net, x, bottom, top):
        """A pin with a Via1 landing centred on the Metal2 track at x, from bottom to top."""
        self.net(net)
        if x % self.pitch:
            raise LayoutError(f"pin {net} at x={x / 1000:.3f} um is off the routing grid "
                              f"(Metal2 tracks every {self.pitch / 1000:.2f} um)")
        half = nm("V1.a") // 2 + nm("V1.c")
        if not half + nm("M1.b") // 2 <= x <= self.width - half - nm("M1.b") // 2:
            raise LayoutError(f"pin {net} at x={x / 1000:.3f} um is not inside the cell")
        if top - bottom < nm("V1.a") + 2 * nm("V1.c1"):
            raise LayoutError(f"pin {net} is too short for a Via1 landing")
        self.box("Metal1", x - half, bottom, x + half, top, net)
        self.labels.append((net, x, (bottom + top) // 2))

    # Rails, wells and ties
    def _frame(self):
        t = self.template
        for rail, net in ((t.vss_rail, "VSS"), (t.vdd_rail, "VDD")):
            self.box("Metal1", 0, rail.bottom, self.width, rail.top, net)
            self.labels.append((net, self.width // 2, rail.centre))
        self.box("NWell", -t.nwell.overhang, t.nwell.bottom, self.width + t.nwell.overhang, t.nwell.top)
        self.box("pSD", -t.psd.overhang, t.psd.bottom, self.width + t.psd.overhang, t.psd.top)
        band = t.substrate_tie_psd
        self.box("pSD", -band.overhang, band.bottom, self.width + band.overhang, band.top)
        for ties, net in ((t.substrate_ties, "VSS"), (t.well_ties, "VDD")):
            self.box("Activ", 0, ties.activ.bottom, self.width, ties.activ.top)
            centre = ties.activ.centre
            x = ties.contact_offset
            while x + ties.contact_size <= self.width:
                self.box("Cont", x, centre - ties.contact_size // 2, x + ties.contact_size,
                         centre + ties.contact_size // 2, net)
                x += ties.contact_pitch
        self.box("prBoundary", 0, 0, self.width, self.height)

    def check_pins(self):
        labelled = {label[0] for label in self.labels}
        missing = [port for port in self.schematic.ports if port not in labelled]
        if missing:
            raise LayoutError(f"no pin for port {', '.join(missing)}")

    def write(self, path, layer_numbers):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = library.new_cell(self.name)
        by_layer = {}
        for layer, (x0, y0, x1, y1), _ in self.shapes:
            by_layer.setdefault(layer, []).append(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000)))
        for layer, polygons in sorted(by_layer.items()):
            number, datatype = layer_numbers[layer]
            merged = gdstk.boolean(polygons, [], "or", precision=1e-3, layer=number, datatype=datatype)
            top.add(*merged)
            if layer == "Metal1":
                pin_number, pin_type = layer_numbers["Metal1.pin"]
                top.add(*gdstk.boolean(polygons, [], "or", precision=1e-3, layer=pin_number, datatype=pin_type))
        text_number, text_type = layer_numbers["Metal1.text"]
        for net, x, y in self.labels:
            top.add(gdstk.Label(net, (x / 1000, y / 1000), layer=text_number, texttype=text_type))
        library.write_gds(str(path))


LAYERS = {
    "Activ": "Activ.drawing", "GatPoly": "GatPoly.drawing", "Cont": "Cont.drawing", "Metal1": "Metal1.drawing",
    "Metal1.pin": "Metal1.pin", "Metal1.text": "Metal1.text", "NWell": "NWell.drawing", "pSD": "pSD.drawing",
    "Via1": "Via1.drawing", "Metal2": "Metal2.drawing", "prBoundary": "prBoundary.boundary",
}


def load_description(path):
    if not path.is_file():
        raise LayoutError(f"no stick description {path}")
    # Compile from the source text every time; an import would trust __pycache__, whose key is the
    # file's size and whole-second time stamp, and could draw an earlier edit
    module = types.ModuleType(f"stick_{path.parent.name}")
    module.__file__ = str(path)
    try:
        exec(compile(path.read_bytes(), str(path), "exec"), module.__dict__)
    except Exception as error:
        raise LayoutError(f"stick description {path} cannot be read: {error}") from error
    if not hasattr(module, "SITES") or not callable(getattr(module, "draw", None)):
        raise LayoutError(f"stick description {path} must define SITES and draw(cell)")
    sites = module.SITES
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        raise LayoutError(f"SITES = {sites!r} is not a whole number of sites")
    return module


def build(name, root, out, process_kit=None):
    """Draw one cell into out/NAME.gds. On any error no GDS of the cell is left behind."""
    target = out / f"{name}.gds"
    partial = out / f".{name}.gds.partial"
    try:
        process_kit = process_kit or find_kit()
        template = measure(process_kit)
        numbers = {key: layers(process_kit)[value] for key, value in LAYERS.items()}
        schematic = netlist.read(root / "cells" / name / f"{name}.cdl", name)
        description = load_description(root / "cells" / name / "layout.py")
        cell = Cell(name, description.SITES, template, schematic, metal2_pitch(process_kit))
        cell._frame()
        description.draw(cell)
        if cell.columns is None:
            raise LayoutError("the description places no rows")
        cell.check_pins()
        out.mkdir(parents=True, exist_ok=True)
        cell.write(partial, numbers)
        partial.replace(target)
        return cell
    except (LayoutError, RuleError, KitError, netlist.NetlistError) as error:
        target.unlink(missing_ok=True)
        partial.unlink(missing_ok=True)
        raise LayoutError(f"{name}: {error}") from error
    except Exception as error:
        target.unlink(missing_ok=True)
        partial.unlink(missing_ok=True)
        raise LayoutError(f"{name}: stick description failed: {type(error).__name__}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw row cells from their stick descriptions.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--out", type=Path, default=Path("build/gds"))
    arguments = parser.parse_args(argv)
    failed = 0
    for name in arguments.cells:
        try:
            cell = build(name, arguments.root, arguments.out)
            print(f"draw: {name}: {cell.sites} sites, {cell.width * cell.height / 1e6:.4f} um2")
        except LayoutError as error:
            print(f"draw: error: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    # Run the imported module, so that descriptions and this command share one set of column classes
    from wutrack.layout.draw import main as entry
    sys.exit(entry())
