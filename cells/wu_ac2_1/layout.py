# wu_ac2_1 stick description

from wutrack.layout.draw import Contact, Gate, Shared
from wutrack.layout.rules import nm

SITES = 6


def draw(cell):
    # Columns: stack, keeper, output inverter; the first poly column is A below and B above
    cell.rows(
        pmos=[Contact("VDD"), Gate("B", 1.12), Shared("p1"), Gate("B", 1.12), Contact("X"),
              Gate("Y", 0.15, 0.59), Contact("VDD"), Gate("X", 1.12), Contact("Y")],
        nmos=[Contact("VSS"), Gate("A", 0.74), Shared("n1"), Gate("B", 0.74), Contact("X"),
              Gate("Y", 0.15, 0.59), Contact("VSS"), Gate("X", 0.74), Contact("Y")],
    )
    size, pad, space, endcap = nm("Cnt.a"), nm("Cnt.d"), nm("M1.b"), nm("M1.c1")
    landing = nm("V1.a") // 2 + nm("V1.c")
    low, high = cell.contact_row("low"), cell.contact_row("high")
    n_strap, p_strap = cell.strap_top("n"), cell.strap_top("p")
    first_gate, b_gate, keeper, inverter = (cell.gate(i) for i in range(4))
    x_left, x_right = cell.contact(1)
    y_left, y_right = cell.contact(3)

    # Inputs: A on the low row, B on the high row, pads clear of each other's gate
    a_contact = b_gate[0] - nm("Gat.b") - pad - size
    cell.poly_contact("A", a_contact, low)
    cell.pin("A", cell.track(1), low, high + size)
    b_contact = first_gate[1] + nm("Gat.b") + pad
    cell.poly_contact("B", b_contact, high)
    cell.pin("B", cell.track(2), n_strap + space, high + size)

    # Join the upper half of the first poly column to B across the shared diffusion
    cell.box("GatPoly", first_gate[0], high - pad, b_gate[1], high + size + pad, "B")

    # State node X: around the B pin from the N strap to the P strap, then to the inverter on the low row
    link = cell.track(2) + landing + space
    below = n_strap - size
    cell.metal("X", x_left, below, link + size, n_strap)
    cell.metal("X", link, below, link + size, p_strap + size)
    cell.metal("X", x_left, p_strap, link + size, p_strap + size)
    i_contact = y_left - space - endcap - size
    cell.poly_contact("X", i_contact, low)
    cell.metal("X", link, low, i_contact, low + size)

    # Output Y: straps joined through the channel, keeper gate on the high row
    k_contact = link + size + space + endcap
    cell.poly_contact("Y", k_contact, high)
    cell.metal("Y", y_left, n_strap, y_right, p_strap)
    cell.metal("Y", k_contact, high, y_right, high + size)
    cell.pin("Y", cell.track(4), high + size - nm("V1.a") - 2 * nm("V1.c1"), high + size)
