# wu_c2_1

<!-- written by python -m wutrack.timing.datasheet from build/char/tt/wu_c2_1.json, build/char/ss/wu_c2_1.json, build/char/ff/wu_c2_1.json, build/kitref/char/tt/sg13g2_nand2_1.json, build/kitref/char/tt/sg13g2_nor2_1.json, build/kitref/char/tt/kitbuild_c2.json, build/lef/wu_c2_1.lef -->

wu_c2_1 is a two-input Muller C-element of drive 1. Y rises when A and B are both high, falls when both are low, and holds its value while they differ. Two series stacks drive the inverted state node, an inverter sized like sg13g2_inv_1 drives Y, and a weak keeper (0.15 um wide, 0.59 um long) holds the state node. The cell is six sites wide.

![layout of wu_c2_1](wu_c2_1.png)

## Ports

Pin capacitances are at the typical corner (mos_tt, 1.2 V, 25 °C).

| Port | Direction | Function | Rise capacitance (fF) | Fall capacitance (fF) |
|---|---|---|---|---|
| Y | output | Output of the C-element | – | – |
| A | input | First input | 2.63 | 2.63 |
| B | input | Second input | 3.35 | 3.35 |
| VDD | supply | Power supply | – | – |
| VSS | supply | Ground | – | – |

## State table

The table gives the outputs once the inputs have settled, from the state before. A dash marks a level that does not matter.

| A | B | Y before | Y after |
|---|---|---|---|
| 0 | 0 | – | 0 |
| 1 | 1 | – | 1 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |

## Size and load

Every output can drive up to the max load, the greatest load that the cell was characterised at, which the Liberty files give as max_capacitance.

| Width (um) | Height (um) | Max load (fF) |
|---|---|---|
| 2.88 | 3.78 | 300 |

## Timing

Every arc of wu_c2_1 is given at an input transition of 96.6 ps and a load of 23.4 fF, at each corner of the Liberty files below. Where an arc starts from several side states, the slowest is given.

| Corner | Models | Supply (V) | Temperature (°C) |
|---|---|---|---|
| tt | mos_tt | 1.2 | 25 |
| ss | mos_ss | 1.08 | 125 |
| ff | mos_ff | 1.32 | −40 |

| From | To | Delay tt (ps) | Delay ss (ps) | Delay ff (ps) | Transition tt (ps) | Transition ss (ps) | Transition ff (ps) |
|---|---|---|---|---|---|---|---|
| A rise | Y rise | 165.3 | 244.4 | 115.5 | 115.9 | 178.3 | 76.0 |
| A fall | Y fall | 192.7 | 283.4 | 133.1 | 101.1 | 160.9 | 69.9 |
| B rise | Y rise | 171.2 | 250.0 | 122.6 | 115.8 | 178.4 | 76.0 |
| B fall | Y fall | 198.8 | 288.3 | 141.5 | 101.2 | 161.0 | 69.9 |

## Beside the kit

The figures are at the typical corner (mos_tt, 1.2 V, 25 °C), with an input transition of 96.6 ps and a load of 23.4 fF. Delays and transitions are the slowest arc of each edge. Energy is the mean internal energy of one output transition, and leakage the mean over the stable states. Every cell here was characterised by the same code on its extracted netlist.

| Cell | Area (um²) | Rise delay (ps) | Fall delay (ps) | Rise transition (ps) | Fall transition (ps) | Largest input capacitance (fF) | Energy (fJ) | Leakage (pW) |
|---|---|---|---|---|---|---|---|---|
| wu_c2_1 | 10.89 | 171.2 | 198.8 | 115.9 | 101.2 | 3.35 | 11.38 | 167.3 |
| sg13g2_nand2_1 | 7.26 | 120.8 | 153.0 | 107.7 | 141.1 | 3.29 | 2.66 | 55.5 |
| sg13g2_nor2_1 | 7.26 | 193.9 | 106.8 | 208.0 | 81.0 | 3.16 | 2.62 | 51.6 |
| kitbuild_c2 | 23.59 | 167.4 | 266.0 | 122.8 | 159.5 | 6.14 | 13.83 | 229.9 |

kitbuild_c2 is nand2(nand2(A, B), o21ai(A, B, Y)) of sg13g2_nand2_1 and sg13g2_o21ai_1, the smallest C-element of kit cells.

These figures come from `make`, which extracts every cell with `signoff extract`, characterises it at every corner with `python -m wutrack.timing.characterise` and writes this page from the results and the LEF abstract named above.
