# wu_ac2_1

<!-- written by python -m wutrack.timing.datasheet from build/char/tt/wu_ac2_1.json, build/kitref/char/tt/sg13g2_nand2_1.json, build/kitref/char/tt/sg13g2_nor2_1.json, build/kitref/char/tt/kitbuild_ac2.json -->

wu_ac2_1 is an asymmetric C-element of drive 1, with its plus input on A only. Y rises when A and B are both high, falls when B is low whatever A is, and holds its value while A is low and B high. The N stack holds A and B in series, and B alone pulls the state node up through two series devices, so that the pull-up fights the keeper as the C-element's stack does. An inverter sized like sg13g2_inv_1 drives Y, and a weak keeper (0.15 um wide, 0.59 um long) holds the state node. The cell is six sites wide.

![layout of wu_ac2_1](wu_ac2_1.png)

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
| wu_ac2_1 | 10.89 | 169.1 | 208.6 | 115.9 | 101.2 | 4.39 | 10.25 | 155.1 |
| sg13g2_nand2_1 | 7.26 | 120.8 | 153.0 | 107.7 | 141.1 | 3.29 | 2.66 | 55.5 |
| sg13g2_nor2_1 | 7.26 | 193.9 | 106.8 | 208.0 | 81.0 | 3.16 | 2.62 | 51.6 |
| kitbuild_ac2 | 14.52 | 179.8 | 144.8 | 115.0 | 90.3 | 3.50 | 8.93 | 147.0 |

kitbuild_ac2 is inv(o21ai(A, Y, B)) of sg13g2_o21ai_1 and sg13g2_inv_1, the asymmetric C-element of kit cells.

These figures come from `make`, which extracts every cell with `signoff extract`, characterises it with `python -m wutrack.timing.characterise` and writes this page from the results named above.
