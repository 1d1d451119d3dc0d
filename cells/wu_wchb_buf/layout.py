# wu_wchb_buf stick description

from wutrack.layout.draw import Contact, Gap, Gate, Shared
from wutrack.layout.rules import nm

SITES = 19


def draw(cell):
    # Columns: inverter and keeper 0, both stacks, keeper and inverter 1, acknowledge NOR
    cell.rows(
        pmos=[Contact("R0"), Gate("X0", 1.12), Contact("VDD"), Gate("R0", 0.15, 0.59), Contact("X0"),
              Gate("L0", 1.12), Shared("pa0", 0.26), Gate("RACK_B", 1.12), Contact("VDD"), Gate("RESET_B", 0.74),
              Contact("X0"), Gap(), Contact("X1"), Gate("RESET_B", 0.74), Contact("VDD"), Gate("RACK_B", 1.12),
              Shared("pa1", 0.2), Gate("L1", 1.12), Contact("X1"), Gate("R1", 0.15, 0.59), Contact("VDD"),
              Gate("X1", 1.12), Contact("R1"), Gap(), Contact("VDD"), Gate("R1", 1.12), Contact("pq"),
              Gate("R0", 1.12), Contact("LACK_B")],
        nmos=[Contact("R0"), Gate("X0", 0.74), Contact("VSS"), Gate("R0", 0.15, 0.59), Contact("X0"),
              Gate("L0", 0.74), Shared("na0", 0.26), Gate("RACK_B", 0.74), Contact("nb0"), Gate("RESET_B", 0.74),
              Contact("VSS"), Gap(), Contact("VSS"), Gate("RESET_B", 0.74), Contact("nb1"), Gate("RACK_B", 0.74),
              Shared("na1", 0.2), Gate("L1", 0.74), Contact("X1"), Gate("R1", 0.15, 0.59), Contact("VSS"),
              Gate("X1", 0.74), Contact("R1"), Gap(), Contact("VSS"), Gate("R1", 0.74), Contact("LACK_B"),
              Gate("R0", 0.74), Contact("VSS")],
    )
    size, pad, space, endcap = nm("Cnt.a"), nm("Cnt.d"), nm("M1.b"), nm("M1.c1")
    poly_space = nm("Gat.b")
    pin_height = nm("V1.a") + 2 * nm("V1.c1")
    low, high = cell.contact_row("low"), cell.contact_row("high")
    n_strap, p_strap = cell.strap_top("n"), cell.strap_top("p")
    inverter0, keeper0, l0, ack0, reset0, reset1, ack1, l1, keeper1, inverter1, nor_r1, nor_r0 = (
        cell.gate(i) for i in range(12))
    r0_drain, _, x0_link, _, x0_centre, x1_centre, _, x1_link, _, r1_drain, _, lack_n, lack_p = (
        cell.contact(i) for i in range(13))

    # RACK_B joined above the PMOS row over the reset PMOS, RESET_B below the NMOS row
    cell.bridge("RACK_B", 3, 6, "p")
    cell.bridge("RESET_B", 4, 5, "n")

    # Rail 0: R0 and X0 cross the channel at their contact columns
    cell.metal("R0", *r0_drain[:1], n_strap, r0_drain[1], p_strap)
    cell.metal("X0", x0_link[0], n_strap, x0_link[1], p_strap)
    k0 = (keeper0[0] + keeper0[1]) // 2 - size // 2 // 5 * 5
    cell.poly_contact("R0", k0, high)
    cell.metal("R0", r0_drain[0], high, k0 + size + endcap, high + size)
    cell.metal("R0", r0_drain[0], high + size - pin_height, cell.track(1) + nm("V1.a") // 2 + nm("V1.c"), high + size)
    cell.pin("R0", cell.track(1), high + size - pin_height, high + size)
    i0 = r0_drain[1] + space + endcap
    cell.poly_contact("X0", i0, low)
    cell.metal("X0", i0 - endcap, low, x0_link[1], low + size)

    # X0 from the stack's centre contact back to its link, on the high row
    cell.metal("X0", x0_link[0], high, x0_centre[1], high + size)
    cell.metal("X0", x0_centre[0], high, x0_centre[1], p_strap)

    # Inputs on the low row: upright contacts lifted clear of the NMOS straps, each joined to its pin
    landing = nm("V1.a") // 2 + nm("V1.c")
    lifted, top = low + endcap, low + size + 2 * endcap

    def input_pin(net, contact, track, west, east):
        cell.poly_contact(net, contact, lifted, upright=True)
        cell.metal(net, min(west, cell.track(track) - landing), low, max(east, cell.track(track) + landing), top)
        cell.pin(net, cell.track(track), low, low + pin_height)

    l0_contact = x0_link[1] + space
    input_pin("L0", l0_contact, 5, l0_contact, l0_contact + size)
    reset_contact = reset1[0] - pad - size + 5
    rack_east = cell.track(8) - landing - space
    input_pin("RACK_B", ack0[1], 6, ack0[1], rack_east)
    l1_contact = ack1[1] + poly_space + pad
    input_pin("RESET_B", reset_contact, 8, reset_contact, cell.track(10) - landing - space)
    input_pin("L1", l1_contact, 10, l1_contact, l1_contact + size)

    # Rail 1, mirrored
    cell.metal("X1", x1_centre[0], high, x1_link[1], high + size)
    cell.metal("X1", x1_centre[0], high, x1_centre[1], p_strap)
    cell.metal("X1", x1_link[0], n_strap, x1_link[1], p_strap)
    k1 = (keeper1[0] + keeper1[1]) // 2 - size // 2 // 5 * 5
    cell.poly_contact("R1", k1, high)
    i1 = r1_drain[0] - space - endcap - size
    cell.poly_contact("X1", i1, low)
    cell.metal("X1", x1_link[0], low, i1 + size + endcap, low + size)
    cell.metal("R1", r1_drain[0], n_strap, r1_drain[1], p_strap)

    # R1 along the high row from its keeper to the NOR
    r1_nor = nor_r1[0] - pad - size + pad
    cell.poly_contact("R1", r1_nor, high)
    cell.metal("R1", k1 - endcap, high, r1_nor + size + endcap, high + size)
    cell.pin("R1", cell.track(15), high + size - pin_height, high + size)

    # LACK_B from the PMOS drain on the east side to the NMOS drain between the NOR gates
    cell.metal("LACK_B", lack_p[0], high, lack_p[1], p_strap)
    cell.metal("LACK_B", lack_n[0], high, lack_p[1], high + size)
    cell.metal("LACK_B", lack_n[0], n_strap, lack_n[1], high + size)
    cell.pin("LACK_B", cell.track(17), high + size - pin_height, high + size)

    # R0 to the NOR on Metal2 over the PMOS row, because no Metal1 path passes rail 1
    r0_nor = lack_n[1] + space + endcap
    cell.poly_contact("R0", r0_nor, low)
    east = cell.track(18)
    cell.metal("R0", r0_nor - endcap, low, east, low + size)
    via_row = low + size // 2 + 25
    cell.via1("R0", east, via_row, upright=False)
    strap = 2900
    cell.via1("R0", (r0_drain[0] + r0_drain[1]) // 2, strap)
    half = nm("M2.a") // 2
    cell.metal2("R0", (r0_drain[0] + r0_drain[1]) // 2 - half, strap - half, east + half, strap + half)
    cell.metal2("R0", east - half, via_row, east + half, strap + half)
