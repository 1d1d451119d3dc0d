# wu_c2_2

<!-- written by python -m wutrack.timing.datasheet from build/char/tt/wu_c2_2.json, build/kitref/char/tt/sg13g2_nand2_2.json, build/kitref/char/tt/kitbuild_c2.json -->

wu_c2_2 is the two-input Muller C-element of wu_c2_1 with drive 2. Y rises when A and B are both high, falls when both are low, and holds its value while they differ. Each stack is drawn as two fingers in parallel (0.89 um PMOS, 0.74 um NMOS), an inverter sized like sg13g2_inv_2 drives Y, and the keeper of wu_c2_1 (0.15 um wide, 0.59 um long) holds the state node. The A gates are joined by poly above the PMOS row and the B gates below the NMOS row, so the channel between the rows carries only the state node and the pins. The cell is nine sites wide.

![layout of wu_c2_2](wu_c2_2.png)

## Ports

| Port | Direction |
|---|---|
| Y | output |
| A | input |
| B | input |
| VDD | inout |
| VSS | inout |

## Beside the kit

The figures are at the typical corner (mos_tt, 1.2 V, 25 °C), with an input transition of 96.6 ps and a load of 23.4 fF. Delays and transitions are the slowest arc of each edge. Energy is the mean internal energy of one output transition, and leakage the mean over the stable states. Every cell here was characterised by the same code on its extracted netlist.

| Cell | Area (um²) | Rise delay (ps) | Fall delay (ps) | Rise transition (ps) | Fall transition (ps) | Largest input capacitance (fF) | Energy (fJ) | Leakage (pW) |
|---|---|---|---|---|---|---|---|---|
| wu_c2_2 | 16.33 | 124.6 | 158.2 | 61.8 | 58.8 | 5.84 | 15.40 | 253.1 |
| sg13g2_nand2_2 | 10.89 | 87.7 | 107.0 | 64.6 | 80.1 | 6.15 | 4.70 | 110.3 |
| kitbuild_c2 | 23.59 | 167.4 | 266.0 | 122.8 | 159.5 | 6.14 | 13.83 | 229.9 |

kitbuild_c2 is nand2(nand2(A, B), o21ai(A, B, Y)) of sg13g2_nand2_1 and sg13g2_o21ai_1, the smallest C-element of kit cells.

These figures come from `make`, which extracts every cell with `signoff extract`, characterises it with `python -m wutrack.timing.characterise` and writes this page from the results named above.
