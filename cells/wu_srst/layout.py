# wu_srst stick description

import types

from wutrack.layout.draw import Contact, Gap, Gate
from wutrack.layout.rules import nm

SITES = 58


def rail(index):
    """Columns of one rail, from its keeper to its staticizer inverter."""
    s, sn, r, rn = f"S{index}", f"SN{index}", f"R{index}", f"RN{index}"
    data = "DN" if index == 0 else "D"
    a, b, c = f"s{index}a", f"s{index}b", f"s{index}c"
    pmos = [Contact(rn), Gate(r, 0.15), Contact("VDD"), Gate(rn, 0.15, 0.4), Contact(r), Gate(s, 1.12),
            Contact("VDD"), Gate(s, 1.12), Contact(r), Gate(s, 1.12), Contact("VDD"), Gate("B", 0.6), Contact(s),
            Gate("RESET_B", 0.15), Contact("VDD"), Gate(sn, 0.15, 0.5), Contact(s), Gap(), Contact(sn),
            Gate(s, 0.15), Contact("VDD")]
    nmos = [Contact(rn), Gate(r, 0.15), Contact("VSS"), Gate(rn, 0.15, 0.4), Contact(r), Gate("RST", 0.3),
            Contact("VSS"), Gap(), Contact("VSS"), Gate("FN", 0.9), Contact(c), Gate("B", 0.9), Contact(b),
            Gate(data, 0.9), Contact(a), Gate("REQB", 0.9), Contact(s), Gap(), Contact(sn),
            Gate(s, 0.15), Contact("VSS")]
    return pmos, nmos


def core():
    """Data, reset and request inverters, request NOR, rail NOR, request copy, sent flag and acknowledge NAND."""
    pmos = [Gap(), Contact("VDD"), Gate("RESET_B", 0.3), Contact("RST"), Gap(),
            Contact("VDD"), Gate("REQ", 0.3), Contact("REQN"), Gap(),
            Contact("VDD"), Gate("REQN", 0.6), Contact("q1"), Gate("RST", 0.6), Contact("REQB"), Gap(),
            Contact("DN"), Gate("D", 0.3), Contact("VDD"), Gap(),
            Gap(), Gap(),
            Contact("VDD"), Gate("R0", 0.6), Contact("b0"), Gate("R1", 0.6), Contact("B"), Gap(),
            Contact("VDD"), Gate("R1", 0.6), Contact("b1"), Gate("R0", 0.6), Contact("B"), Gap(),
            Contact("REQC"), Gate("REQB", 0.3), Contact("VDD"), Gap(), Contact("F"), Gate("FN", 0.5, 0.4),
            Contact("VDD"), Gate("F", 0.15), Contact("FN"), Gap(),
            Gap(), Gap(), Contact("VDD"), Gate("F", 0.3), Contact("ACKN"), Gate("B", 0.3)]
    nmos = [Gap(), Contact("VSS"), Gate("RESET_B", 0.15), Contact("RST"), Gap(),
            Contact("VSS"), Gate("REQ", 0.15), Contact("REQN"), Gap(),
            Contact("VSS"), Gate("REQN", 0.15), Contact("REQB"), Gate("RST", 0.15), Contact("VSS"), Gap(),
            Contact("DN"), Gate("D", 0.15), Contact("VSS"), Gap(),
            Contact("FN"), Gate("REQB", 0.6),
            Contact("fa"), Gate("R0", 0.6), Contact("VSS"), Gate("R1", 0.6), Contact("fa"), Gap(),
            Contact("B"), Gate("R1", 0.3), Contact("VSS"), Gate("R0", 0.3), Contact("B"), Gap(),
            Contact("REQC"), Gate("REQB", 0.15), Contact("VSS"), Gate("REQC", 0.3), Contact("F"), Gate("FN", 0.15),
            Contact("VSS"), Gate("F", 0.15), Contact("FN"), Gap(),
            Contact("VSS"), Gate("B", 0.3), Contact("a0"), Gate("F", 0.3), Contact("ACKN"), Gap()]
    return pmos, nmos


def acknowledge():
    pmos = [Gap(), Contact("VDD"), Gate("ACKN", 1.12), Contact("ACK")]
    nmos = [Gap(), Contact("VSS"), Gate("ACKN", 0.74), Contact("ACK")]
    return pmos, nmos


def mirror(row):
    return list(reversed(row))


def cell_count(cell, kind):
    return sum(1 for column_kind, _, _ in cell.columns if column_kind is kind)


def kinds(pmos, nmos):
    return [type(n) if isinstance(p, Gap) else type(p) for p, n in zip(pmos, nmos)]


class Rail:
    """Drawing calls in the frame of rail 0. Rail 1 is its mirror image about the middle of the two rails."""

    def __init__(self, cell, index, contact_base, gate_base):
        self.cell, self.index = cell, index
        self.contact_base, self.gate_base = contact_base, gate_base
        self.axis = cell.contact(0)[0] + cell.contact(contact_base)[1] if index else None

    def x(self, value):
        return value if self.axis is None else self.axis - value

    def span(self, x0, x1):
        return tuple(sorted((self.x(x0), self.x(x1))))

    def contact(self, k):
        if self.axis is None:
            return self.cell.contact(k)
        return self.span(*self.cell.contact(self.contact_base - k))

    def gate(self, k):
        if self.axis is None:
            return self.cell.gate(k)
        return self.span(*self.cell.gate(self.gate_base - k))

    def gate_index(self, k):
        return k if self.axis is None else self.gate_base - k

    def metal(self, net, x0, y0, x1, y1):
        left, right = self.span(x0, x1)
        self.cell.metal(net, left, y0, right, y1)

    def metal2(self, net, x0, y0, x1, y1):
        left, right = self.span(x0, x1)
        self.cell.metal2(net, left, y0, right, y1)

    def poly(self, net, x0, y0, x1, y1):
        left, right = self.span(x0, x1)
        self.cell.box("GatPoly", left, y0, right, y1, net)

    def poly_contact(self, net, x, y, upright=False):
        size = nm("Cnt.a")
        self.cell.poly_contact(net, self.x(x + size) if self.axis else x, y, upright)

    def cont(self, net, x0, y0, x1, y1):
        left, right = self.span(x0, x1)
        self.cell.box("Cont", left, y0, right, y1, net)

    def via1(self, net, x, y, upright=True):
        self.cell.via1(net, self.x(x), y, upright)

    def bridge(self, net, first, last, side="p"):
        ends = sorted((self.gate_index(first), self.gate_index(last)))
        self.cell.bridge(net, *ends, side)


def draw(cell):
    p0, n0 = rail(0)
    pc, nc = core()
    p1, n1 = rail(1)
    pa, na = acknowledge()
    pmos, nmos = p0 + pc + mirror(p1), n0 + nc + mirror(n1)
    inner = kinds(pmos, nmos)
    contact_base, gate_base = inner.count(Contact) - 1, inner.count(Gate) - 1

    # Stack gates reached on the low row keep the PMOS poly above them clear of their contacts
    splits = {gate: 1840 for local in (4, 6) for gate in (local, gate_base - local)}
    cell.rows(pmos=pmos + pa, nmos=nmos + na, inset=0.09, splits=splits)
    rails = [Rail(cell, 0, 0, 0), Rail(cell, 1, contact_base, gate_base)]
    for index, rail_frame in enumerate(rails):
        wire_rail(rail_frame, index)
    wire_core(cell, rails)
    wire_across(cell, rails)
    wire_output(cell)
    place_pins(cell, rails)


# Metal2 track heights (nm): tracks below the channel, the channel track and tracks above it
RST_TRACK = 310
FN_TRACK = 805
B_TRACK = 1215
CHANNEL_TRACK = 1625
F_TRACK = 2035
S_TRACK = 2445
RESET_TRACK = 2855
R_TRACK = 3265

# Contact rows and Metal1 rows outside the channel (nm)
S_CONTACT = 3210
SN_ROW = 2730
REQB_CONTACT = 400
PIN_BOTTOM = 1560
WIDE_STRAP_TOP = 1000
LANDING_HEIGHT = 315
F_VIA = 1935


def wire_rail(rail, index):
    size, pad, endcap, space = nm("Cnt.a"), nm("Cnt.d"), nm("M1.c1"), nm("M1.b")
    cell = rail.cell
    low, high = cell.contact_row("low"), cell.contact_row("high")
    n_strap, p_strap = cell.strap_top("n"), cell.strap_top("p")
    s, sn, r, rn = f"S{index}", f"SN{index}", f"R{index}", f"RN{index}"
    data = "DN" if index == 0 else "D"
    contact = [rail.contact(k) for k in range(11)]
    gate = [rail.gate(k) for k in range(9)]

    def middle(column):
        return (column[0] + column[1]) // 2

    # Links across the channel
    for net, k in ((rn, 0), (r, 2), (sn, 9)):
        rail.metal(net, contact[k][0], n_strap, contact[k][1], p_strap)

    # Rail sense gate on the low row, keeper gate on the high row
    x = contact[0][1] + space + endcap
    rail.poly_contact(r, x, low)
    rail.metal(r, x - endcap, low, contact[2][1], low + size)
    x = gate[1][0] + 100
    rail.poly_contact(rn, x, high)
    rail.metal(rn, contact[0][0], high, x + size + endcap, high + size)

    # Rail drains to the rail's Metal2 track
    for k in (2, 4):
        rail.via1(r, middle(contact[k]), R_TRACK, upright=False)

    # Reset pull-down gate below the NMOS row, onto the reset track
    x = gate[2][0] - 90
    rail.poly_contact("RST", x, 600, upright=True)
    rail.via1("RST", x + 30, 505, upright=False)

    # Stack gates on the low row: FN and B drop to their tracks, the data input runs along the channel
    for k, net, track in ((4, "FN", FN_TRACK), (5, "B", B_TRACK), (6, data, None)):
        x = gate[k][0] - 40
        rail.poly_contact(net, x, low)
        centre = x + size // 2
        rail.via1(net, centre, CHANNEL_TRACK, upright=False)
        rail.metal(net, centre - 145, low, centre + 145, low + LANDING_HEIGHT)
        if track is not None:
            rail.metal2(net, centre - 100, track - 100, centre + 100, CHANNEL_TRACK)

    # State node: driver gates joined above the PMOS row and run on over B to a contact on the pull-ups' drain
    rail.bridge(s, 2, 3)
    rail.bridge(s, 3, 4)
    bridge_bottom = cell.template.well_ties.activ.bottom - nm("Gat.d") - nm("Gat.a")
    x0 = contact[6][0] - 110
    rail.poly(s, gate[4][0], bridge_bottom, x0 + size + pad, bridge_bottom + nm("Gat.a"))
    rail.poly(s, x0 - pad, S_CONTACT - pad, x0 + size + pad, S_CONTACT + size + pad)
    rail.cont(s, x0, S_CONTACT, x0 + size, S_CONTACT + size)
    rail.metal(s, x0 - endcap, S_CONTACT, contact[6][1], S_CONTACT + size)
    rail.metal(s, x0, p_strap, contact[6][1], S_CONTACT + size)

    # State node across the stack: pull-up drains over Metal2, the stack's top linked to them
    rail.metal(s, contact[8][0], n_strap, contact[8][1], p_strap)
    for k in (6, 8):
        rail.via1(s, middle(contact[k]), S_TRACK, upright=False)
    rail.metal2(s, middle(contact[6]) - 145, S_TRACK - 100, middle(contact[8]) + 145, S_TRACK + 100)

    # Staticizer inverter gate below the NMOS row, to the stack's top
    x = gate[8][0] - 150
    rail.poly_contact(s, x, 700)
    rail.metal(s, contact[8][0], 700, x + size + endcap, 700 + size)

    # Staticizer feedback gate above the PMOS row, over the state node's drain to the inverter's output
    x = gate[7][1] + pad - 5
    rail.poly_contact(sn, x, SN_ROW)
    rail.metal(sn, x - endcap, SN_ROW, contact[9][1], SN_ROW + size)
    rail.metal(sn, contact[9][0], p_strap, contact[9][1], SN_ROW + size)


CORE_CONTACTS = ("reset_vdd rst req_vdd reqn nor_vdd q1 reqb dn d_vdd fn0 fa0 b0 fa1 b_n b1 b reqc reqc_vdd f "
                 "latch_vdd fn nand_vss a0 ackn").split()
CORE_GATES = ("reset req reqn_gate rst_gate d flag_reqb r0_left r1_left r1_right r0_right reqc_gate flag_reqc "
              "fn_gate f_gate nand_b_n nand_f nand_b_p").split()


def core_columns(cell):
    """The core's contacted and gate columns by name."""
    contacts = {name: cell.contact(11 + k) for k, name in enumerate(CORE_CONTACTS)}
    gates = {name: cell.gate(9 + k) for k, name in enumerate(CORE_GATES)}
    return types.SimpleNamespace(**contacts, **gates)


def data_places(cell):
    """Track of the D pin, clear of the DN link, and the x of D's Via1 far enough along the high row."""
    dn = core_columns(cell).dn
    pin = cell.track(-(-(dn[1] + nm("M1.b") + 105) // cell.pitch))
    return pin, pin + 455


def wire_core(cell, rails):
    size, pad, endcap = nm("Cnt.a"), nm("Cnt.d"), nm("M1.c1")
    low, high = cell.contact_row("low"), cell.contact_row("high")
    n_strap, p_strap = cell.strap_top("n"), cell.strap_top("p")
    column = core_columns(cell)
    rst, reqn, q1, reqb, dn, fn0, fa0, b0, fa1, b_n, b1, b, reqc, f, fn, a0, ackn = (
        getattr(column, name) for name in "rst reqn q1 reqb dn fn0 fa0 b0 fa1 b_n b1 b reqc f fn a0 ackn".split())
    reqn_gate, rst_gate, d, r0_left, r1_left, r1_right, r0_right, flag_reqc, fn_gate, f_gate, nand_b_n, nand_f, \
        nand_b_p = (getattr(column, name) for name in
                    "reqn_gate rst_gate d r0_left r1_left r1_right r0_right flag_reqc fn_gate f_gate nand_b_n nand_f "
                    "nand_b_p".split())

    def middle(column):
        return (column[0] + column[1]) // 2

    # Links across the channel
    for net, column in (("RST", rst), ("REQN", reqn), ("DN", dn), ("REQC", reqc), ("F", f), ("FN", fn), ("B", b)):
        cell.metal(net, column[0], n_strap, column[1], p_strap)

    # Reset inverter output onto the reset branch above the PMOS row
    cell.metal("RST", rst[0], p_strap, rst[1], RESET_TRACK + 145)
    cell.via1("RST", middle(rst), RESET_TRACK, upright=True, metal2_upright=False)

    # Request inverter output to the NOR's gate on the low row
    x = reqn_gate[0] - 180
    cell.poly_contact("REQN", x, low)
    cell.metal("REQN", reqn[0], low, x + size + endcap, low + size)

    # Request NOR: reset gate above the PMOS row, output across the channel and down onto the REQB poly
    x = rst_gate[0] + 20
    cell.poly_contact("RST", x, 2920, upright=True)
    cell.via1("RST", x + 80 + 25, RESET_TRACK, upright=True, metal2_upright=False)
    cell.metal("RST", x, RESET_TRACK - 155, x + 210, 3140)
    cell.metal("REQB", q1[0], n_strap, q1[1], high + size)
    cell.metal("REQB", reqb[0], high, reqb[1], p_strap)
    cell.metal("REQB", q1[0], high, reqb[1], high + size)
    cell.metal("REQB", q1[0], REQB_CONTACT, q1[1], n_strap)
    cell.box("Cont", q1[0], REQB_CONTACT, q1[1], REQB_CONTACT + size, "REQB")
    cell.box("GatPoly", q1[0] - pad, REQB_CONTACT - pad, q1[1] + pad, REQB_CONTACT + size + pad, "REQB")
    cell.metal("REQB", q1[0] - endcap, REQB_CONTACT, q1[1] + endcap, REQB_CONTACT + size)

    # Data inverter: DN onto its track on the PMOS drain, D on the high row to its pin and its Metal2 via
    cell.metal("DN", dn[0], p_strap, dn[1], S_TRACK + 105)
    cell.via1("DN", middle(dn), S_TRACK, upright=False)
    x = d[1] + pad - 20
    pin, via = data_places(cell)
    cell.poly_contact("D", x, high)
    cell.metal("D", x - endcap, high, via + 145, high + size)
    cell.via1("D", via, F_VIA, upright=False, metal2_upright=True)
    cell.pin("D", pin, PIN_BOTTOM, high + size)

    # Sent flag's FN drain onto the FN track
    cell.metal("FN", fn0[0], FN_TRACK - 105, fn0[1], n_strap)
    cell.via1("FN", middle(fn0), FN_TRACK, upright=False)

    # Rail NOR: fa on the low row, B's drains joined across the gap, R1 gates joined by poly
    # One contact sits at the foot of a 0.6 um NMOS column, so fa's links start below the usual strap top
    cell.metal("fa", fa0[0], WIDE_STRAP_TOP, fa0[1], low + size)
    cell.metal("fa", fa1[0], WIDE_STRAP_TOP, fa1[1], low + size)
    cell.metal("fa", fa0[0], low, fa1[1], low + size)
    cell.metal("B", b_n[0], n_strap, b_n[1], low + size)
    cell.metal("B", b_n[0], low, b[1], low + size)
    cell.metal("B", fa1[0], high, fa1[1], p_strap)
    cell.metal("B", fa1[0], high, b[1], high + size)
    cell.metal("B", b_n[0], B_TRACK - 105, b_n[1], n_strap)
    cell.via1("B", middle(b_n), B_TRACK, upright=False)
    cell.box("GatPoly", r1_left[0], 1700, r1_right[1], 1830, "R1")

    # Rail NOR gates above the PMOS row: R0 onto its track, R1 onto the branch height
    for x in (r0_left[1] - 60, r0_right[1] - size + 40):
        cell.poly_contact("R0", x, 2920, upright=True)
        cell.metal("R0", x, 2920, x + size, R_TRACK)
        cell.via1("R0", x + size // 2 + 80, R_TRACK, upright=False)
    x = r1_left[1] - 20
    cell.poly_contact("R1", x, 2920, upright=True)
    cell.via1("R1", x + 80 + 25, RESET_TRACK, upright=True, metal2_upright=False)
    cell.metal("R1", x, RESET_TRACK - 155, x + 210, 3140)

    # Internal drains that lead nowhere, widened to the least Metal1 area
    for net, column in (("q1", q1), ("b0", b0), ("b1", b1)):
        cell.metal(net, column[0] - 95, p_strap, column[1] + 95, p_strap + 260)
    cell.metal("a0", a0[0], 770, a0[1], n_strap)

    # Request copy to the flag's clear gate on the low row
    x = flag_reqc[0] - 160
    cell.poly_contact("REQC", x, low)
    cell.metal("REQC", reqc[0], low, x + size + endcap, low + size)

    # Sent flag latch: F on the low row, FN on the high row, both to their links
    x = fn_gate[0] + 140
    cell.poly_contact("FN", x, high)
    cell.metal("FN", x - endcap, high, fn[1], high + size)
    x = f_gate[0] - 170
    cell.poly_contact("F", x, low)
    cell.metal("F", f[0], low, x + size + endcap, low + size)
    cell.metal("FN", fn[0], FN_TRACK - 105, fn[1], n_strap)
    cell.via1("FN", middle(fn), FN_TRACK, upright=False)
    cell.via1("F", middle(f), F_VIA)
    cell.metal("F", f[0] - 25, low, f[1] + 25, F_VIA + 145)

    # Acknowledge NAND: F on the high row to its track, B's two gates on the low row down to theirs,
    # ACKN across the channel and up to its track
    x = nand_f[0] - 200
    cell.poly_contact("F", x, high)
    cell.via1("F", x + size // 2, F_VIA, upright=False)
    cell.metal("F", x + size // 2 - 145, high + size - LANDING_HEIGHT, x + size // 2 + 145, high + size)
    for x in (nand_b_n[0] - 200, nand_b_p[1] + 10):
        cell.poly_contact("B", x, low)
        centre = x + size // 2
        cell.via1("B", centre, CHANNEL_TRACK, upright=False)
        cell.metal("B", centre - 145, low, centre + 145, low + LANDING_HEIGHT)
        cell.metal2("B", centre - 100, B_TRACK - 100, centre + 100, CHANNEL_TRACK)
    cell.metal("ACKN", ackn[0], n_strap, ackn[1], p_strap)
    cell.metal("ACKN", ackn[0], p_strap, ackn[1], RESET_TRACK + 145)
    cell.via1("ACKN", middle(ackn), RESET_TRACK, upright=True, metal2_upright=False)


def wire_across(cell, rails):
    """Poly lines and Metal2 tracks that run between the rails and the core."""
    size = nm("Cnt.a")
    first, last = rails
    column = core_columns(cell)
    gate = [cell.gate(k) for k in range(cell_count(cell, Gate))]

    def middle(span):
        return (span[0] + span[1]) // 2

    def on_both(frame_x):
        return sorted(rail.x(frame_x) for rail in rails)

    def track(net, y, x0, x1):
        cell.metal2(net, min(x0, x1), y - 100, max(x0, x1), y + 100)

    def drop(net, x, y0, y1):
        cell.metal2(net, x - 100, min(y0, y1) - 100, x + 100, max(y0, y1) + 100)

    # RESET_B above the PMOS row and REQB below the NMOS row, from rail to rail
    reset_gates = [first.gate_index(6), gate.index(column.reset), last.gate_index(6)]
    for a, b in zip(reset_gates, reset_gates[1:]):
        cell.bridge("RESET_B", a, b, "p")
    reqb_gates = [first.gate_index(7), gate.index(column.flag_reqb), gate.index(column.reqc_gate),
                  last.gate_index(7)]
    for a, b in zip(reqb_gates, reqb_gates[1:]):
        cell.bridge("REQB", a, b, "n")

    # Reset, FN and B tracks below the channel, from rail to rail
    rst_via = first.gate(2)[0] - 60
    left, right = on_both(rst_via)
    track("RST", RST_TRACK, left - 145, right + 145)
    for net, local, y in (("FN", 4, FN_TRACK), ("B", 5, B_TRACK)):
        left, right = on_both(first.gate(local)[0] + 40)
        track(net, y, left - 100, right + 100)

    # Reset branch above the PMOS row, from over rail 0's drivers to the reset inverter and the request NOR
    branch = first.gate(3)[0] + 70
    drop("RST", branch, RST_TRACK, RESET_TRACK)
    track("RST", RESET_TRACK, branch - 100, column.rst_gate[0] + 20 + 80 + 25 + 145)

    # DN along the channel out of rail 0's stack, then over the request logic to the data inverter
    dn_start = first.gate(6)[0] + 40
    dn_up = first.contact(9)[1] - 20
    track("DN", CHANNEL_TRACK, dn_start - 145, dn_up + 100)
    drop("DN", dn_up, CHANNEL_TRACK, S_TRACK)
    track("DN", S_TRACK, dn_up - 100, middle(column.dn) + 145)

    # D from the data inverter over the core, down into the channel in rail 1's staticizer gap
    _, d_via = data_places(cell)
    d_channel = last.x(first.contact(9)[1] - 20)
    d_rail = last.x(first.gate(6)[0] + 40)
    drop("D", d_via, F_VIA, S_TRACK)
    track("D", S_TRACK, d_via - 100, d_channel + 100)
    drop("D", d_channel, S_TRACK, CHANNEL_TRACK)
    track("D", CHANNEL_TRACK, d_channel - 100, d_rail + 145)

    # R0 from rail 0's drivers to the NOR; R1 from the NOR over rail 1 to its drivers
    r0_end = column.r0_right[1] - size + 40 + size // 2 + 80 + 145
    track("R0", R_TRACK, first.contact(2)[0] + 80 - 145, r0_end)
    r1_via = column.r1_left[1] - 20 + 80 + 25
    r1_up = r0_end + 210 + 100
    track("R1", RESET_TRACK, r1_via - 145, r1_up + 100)
    drop("R1", r1_up, RESET_TRACK, R_TRACK)
    track("R1", R_TRACK, r1_up - 100, last.x(first.contact(2)[0] + 80 - 145))

    # F from the sent flag's latch to the acknowledge NAND, above the channel
    f_via = column.nand_f[0] - 200 + size // 2
    track("F", F_TRACK, middle(column.f) - 145, f_via + 145)

    # ACKN from the NAND over rail 1 to the output inverter
    ackn_end = gate[-1][0] - 220 - 30
    track("ACKN", RESET_TRACK, middle(column.ackn) - 145, ackn_end + 100)
    drop("ACKN", ackn_end, F_VIA, RESET_TRACK)


def wire_output(cell):
    size, endcap = nm("Cnt.a"), nm("M1.c1")
    high = cell.contact_row("high")
    n_strap, p_strap = cell.strap_top("n"), cell.strap_top("p")
    ack = cell.contact(cell_count(cell, Contact) - 1)
    inverter = cell.gate(cell_count(cell, Gate) - 1)

    # ACK across the channel; ACKN's gate on the high row, up to its track
    cell.metal("ACK", ack[0], n_strap, ack[1], p_strap)
    x = inverter[0] - 220
    cell.poly_contact("ACKN", x, high)
    cell.via1("ACKN", x - 30, F_VIA, upright=False)
    cell.metal("ACKN", x - 30 - 145, high + size - LANDING_HEIGHT, x - 30 + 145, high + size)


def place_pins(cell, rails):
    size, endcap = nm("Cnt.a"), nm("M1.c1")
    high = cell.contact_row("high")
    top = high + size

    # Rail pins beside each rail's link, clear of the keeper's high row and of the reset branch
    for index, rail in enumerate(rails):
        link = rail.contact(2)
        lowest, highest = sorted(rail.x(value) for value in (1645, 2190))
        track = -(-lowest // cell.pitch) * cell.pitch
        cell.pin(f"R{index}", track, PIN_BOTTOM, PIN_BOTTOM + 290)
        rail.metal(f"R{index}", link[0], PIN_BOTTOM, rail.x(track) + 105 if index == 0 else rail.x(track) + 105,
                   PIN_BOTTOM + 290)

    # Input pins on the high row left of their gates
    for net, k, side in (("RESET_B", 9, 0), ("REQ", 10, 1)):
        gate = cell.gate(k)
        x = gate[0] - 220
        track = ((x + size // 2) // cell.pitch + side) * cell.pitch
        cell.poly_contact(net, x, high)
        cell.metal(net, min(x - endcap, track - 105), high, x + size + endcap, top)
        cell.pin(net, track, PIN_BOTTOM, top)

    # ACK on the output inverter's link
    ack = cell.contact(cell_count(cell, Contact) - 1)
    track = ack[1] // cell.pitch * cell.pitch
    cell.pin("ACK", track, PIN_BOTTOM, PIN_BOTTOM + 290)
    cell.metal("ACK", ack[0], PIN_BOTTOM, track + 105, PIN_BOTTOM + 290)
