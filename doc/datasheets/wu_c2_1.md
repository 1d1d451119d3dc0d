# wu_c2_1

<!-- written by python -m wutrack.timing.datasheet from build/char/tt/wu_c2_1.json, build/kitref/char/tt/sg13g2_nand2_1.json, build/kitref/char/tt/sg13g2_nor2_1.json, build/kitref/char/tt/kitbuild_c2.json -->

wu_c2_1 is a two-input Muller C-element of drive 1. Y rises when A and B are both high, falls when both are low, and holds its value while they differ. Two series stacks drive the inverted state node, an inverter sized like sg13g2_inv_1 drives Y, and a weak keeper (0.15 um wide, 0.59 um long) holds the state node. The cell is six sites wide.

![layout of wu_c2_1](wu_c2_1.png)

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
| wu_c2_1 | 10.89 | 171.2 | 198.8 | 115.9 | 101.2 | 3.35 | 11.38 | 167.3 |
| sg13g2_nand2_1 | 7.26 | 120.8 | 153.0 | 107.7 | 141.1 | 3.29 | 2.66 | 55.5 |
| sg13g2_nor2_1 | 7.26 | 193.9 | 106.8 | 208.0 | 81.0 | 3.16 | 2.62 | 51.6 |
| kitbuild_c2 | 23.59 | 167.4 | 266.0 | 122.8 | 159.5 | 6.14 | 13.83 | 229.9 |

kitbuild_c2 is nand2(nand2(A, B), o21ai(A, B, Y)) of sg13g2_nand2_1 and sg13g2_o21ai_1, the smallest C-element of kit cells.

These figures come from `make`, which extracts every cell with `signoff extract`, characterises it with `python -m wutrack.timing.characterise` and writes this page from the results named above.
