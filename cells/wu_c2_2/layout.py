# wu_c2_2 stick description

from wutrack.layout.draw import Contact, Gate, Shared
from wutrack.layout.rules import nm

SITES = 9


def draw(cell):
    # Columns: output inverter, keeper, two stack fingers
    cell.rows(
        pmos=[Contact("VDD"), Gate("X", 1.12), Contact("Y"), Gate("X", 1.12), Contact("VDD"),
              Gate("Y", 0.15, 0.59), Contact("X"), Gate("A", 0.89), Shared("p1"), Gate("B", 0.89),
              Contact("VDD"), Gate("B", 0.89), Shared("p2"), Gate("A", 0.89), Contact("X")],
        nmos=[Contact("VSS"), Gate("X", 0.74), Contact("Y"), Gate("X", 0.74), Contact("VSS"),
              Gate("Y", 0.15, 0.59), Contact("X"), Gate("A", 0.74), Shared("n1"), Gate("B", 0.74),
              Contact("VSS"), Gate("B", 0.74), Shared("n2"), Gate("A", 0.74), Contact("X")],
    )
    size, pad, space, endcap = nm("Cnt.a"), nm("Cnt.d"), nm("M1.b"), nm("M1.c1")
    landing = nm("V1.a") // 2 + nm("V1.c")
    pin_height = nm("V1.a") + 2 * nm("V1.c1")
    low, high = cell.contact_row("low"), cell.contact_row("high")
    n_strap, p_strap = cell.strap_top("n"), cell.strap_top("p")
    first_x, second_x, keeper, a_left, b_left, b_right, a_right = (cell.gate(i) for i in range(7))
    y_left, y_right = cell.contact(1)
    k_left, k_right = cell.contact(3)
    e_left, e_right = cell.contact(5)

    # Poly bridges outside the rows: inverter and B gates below, A gates above
    cell.bridge("X", 0, 1, "n")
    cell.bridge("B", 4, 5, "n")
    cell.bridge("A", 3, 6, "p")

    # Output Y: straps joined through the channel, keeper gate and pin on the high row
    cell.metal("Y", y_left, n_strap, y_right, p_strap)
    k_contact = keeper[0] + pad + endcap
    cell.poly_contact("Y", k_contact, high)
    cell.metal("Y", y_left, high, k_contact, high + size)
    cell.metal("Y", y_left, high + size - pin_height, cell.track(2) + landing, high + size)
    cell.pin("Y", cell.track(2), high + size - pin_height, high + size)

    # State node X: inverter gate and both contact columns on the low row
    i_contact = y_right + space + endcap
    cell.poly_contact("X", i_contact, low)
    cell.metal("X", k_left, n_strap, k_right, p_strap)
    cell.metal("X", e_left, n_strap, e_right, low + size)
    side = cell.width - space // 2 - nm("M1.a")
    cell.metal("X", side, low, side + nm("M1.a"), p_strap + size)
    cell.metal("X", e_left, p_strap, side + nm("M1.a"), p_strap + size)
    cell.metal("X", i_contact - endcap, low, side + nm("M1.a"), low + size)

    # Inputs on the high row, contacts upright to keep clear of the neighbouring gates
    upright = high - endcap
    b_contact = a_left[1] + nm("Gat.b") + pad
    cell.poly_contact("B", b_contact, upright, upright=True)
    cell.metal("B", k_right + space, high + size - pin_height, b_contact + size, high + size)
    cell.pin("B", cell.track(6), high + size - pin_height, high + size)
    a_contact = b_right[1] + nm("Gat.b") + pad
    cell.poly_contact("A", a_contact, upright, upright=True)
    cell.metal("A", cell.track(7) - landing, upright, a_contact + size, upright + size)
    cell.pin("A", cell.track(7), high + size - pin_height, high + size)
