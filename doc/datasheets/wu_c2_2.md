# wu_c2_2

<!-- written by python -m wutrack.timing.datasheet from build/char/tt/wu_c2_2.json, build/char/ss/wu_c2_2.json, build/char/ff/wu_c2_2.json, build/kitref/char/tt/sg13g2_nand2_2.json, build/kitref/char/tt/kitbuild_c2.json, build/lef/wu_c2_2.lef -->

wu_c2_2 is the two-input Muller C-element of wu_c2_1 with drive 2. Y rises when A and B are both high, falls when both are low, and holds its value while they differ. Each stack is drawn as two fingers in parallel (0.89 um PMOS, 0.74 um NMOS), an inverter sized like sg13g2_inv_2 drives Y, and the keeper of wu_c2_1 (0.15 um wide, 0.59 um long) holds the state node. The A gates are joined by poly above the PMOS row and the B gates below the NMOS row, so the channel between the rows carries only the state node and the pins. The cell is nine sites wide.

![layout of wu_c2_2](wu_c2_2.png)

## Ports

Pin capacitances are at the typical corner (mos_tt, 1.2 V, 25 °C).

| Port | Direction | Function | Rise capacitance (fF) | Fall capacitance (fF) |
|---|---|---|---|---|
| Y | output | Output of the C-element | – | – |
| A | input | First input | 5.84 | 5.83 |
| B | input | Second input | 4.95 | 4.83 |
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
| 4.32 | 3.78 | 300 |

## Timing

Every arc of wu_c2_2 is given at an input transition of 96.6 ps and a load of 23.4 fF, at each corner of the Liberty files below. Where an arc starts from several side states, the slowest is given.

| Corner | Models | Supply (V) | Temperature (°C) |
|---|---|---|---|
| tt | mos_tt | 1.2 | 25 |
| ss | mos_ss | 1.08 | 125 |
| ff | mos_ff | 1.32 | −40 |

| From | To | Delay tt (ps) | Delay ss (ps) | Delay ff (ps) | Transition tt (ps) | Transition ss (ps) | Transition ff (ps) |
|---|---|---|---|---|---|---|---|
| A rise | Y rise | 124.6 | 177.5 | 90.9 | 61.7 | 94.7 | 41.4 |
| A fall | Y fall | 158.1 | 227.3 | 113.2 | 58.6 | 92.6 | 40.4 |
| B rise | Y rise | 121.0 | 175.4 | 85.8 | 61.6 | 94.7 | 41.3 |
| B fall | Y fall | 151.7 | 221.7 | 104.9 | 58.6 | 92.6 | 40.4 |

## Beside the kit

The figures are at the typical corner (mos_tt, 1.2 V, 25 °C), with an input transition of 96.6 ps and a load of 23.4 fF. Delays and transitions are the slowest arc of each edge. Energy is the mean internal energy of one output transition, and leakage the mean over the stable states. Every cell here was characterised by the same code on its extracted netlist.

| Cell | Area (um²) | Rise delay (ps) | Fall delay (ps) | Rise transition (ps) | Fall transition (ps) | Largest input capacitance (fF) | Energy (fJ) | Leakage (pW) |
|---|---|---|---|---|---|---|---|---|
| wu_c2_2 | 16.33 | 124.6 | 158.1 | 61.7 | 58.6 | 5.84 | 15.42 | 253.1 |
| sg13g2_nand2_2 | 10.89 | 87.7 | 107.0 | 64.6 | 80.1 | 6.15 | 4.70 | 110.3 |
| kitbuild_c2 | 23.59 | 167.4 | 266.0 | 122.8 | 159.5 | 6.14 | 13.83 | 229.9 |

kitbuild_c2 is nand2(nand2(A, B), o21ai(A, B, Y)) of sg13g2_nand2_1 and sg13g2_o21ai_1, the smallest C-element of kit cells.

These figures come from `make`, which extracts every cell with `signoff extract`, characterises it at every corner with `python -m wutrack.timing.characterise` and writes this page from the results and the LEF abstract named above.
