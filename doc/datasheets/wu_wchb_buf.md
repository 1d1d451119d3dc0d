# wu_wchb_buf

<!-- written by python -m wutrack.timing.datasheet from build/char/tt/wu_wchb_buf.json, build/kitref/char/tt/sg13g2_nor2_1.json, build/kitref/char/tt/kitbuild_wchb.json -->

wu_wchb_buf is a dual-rail weak-condition half buffer of drive 1 with an active-low clear. Each rail holds an inverting C-element of its input, L0 or L1, and RACK_B, so R0 rises when L0 and RACK_B are both high, falls when both are low, and holds its value while they differ; R1 does the same with L1. LACK_B is the NOR of R0 and R1, sized like sg13g2_nor2_1, and falls while a token is on the outputs. Inverters sized like sg13g2_inv_1 drive R0 and R1, and a weak keeper (0.15 um wide, 0.59 um long) holds each state node. While RESET_B is low, a device in series with each N stack cuts it and a 0.74 um PMOS pulls each state node high, so R0 and R1 fall and LACK_B rises whatever L0, L1 and RACK_B do. The inputs are a dual-rail code: L0 and L1 are never high together, and no figure on this page comes from a state with both high. The cell is nineteen sites wide.

![layout of wu_wchb_buf](wu_wchb_buf.png)

## Ports

| Port | Direction |
|---|---|
| LACK_B | output |
| R0 | output |
| R1 | output |
| L0 | input |
| L1 | input |
| RACK_B | input |
| RESET_B | input |
| VDD | inout |
| VSS | inout |

## Beside the kit

The figures are at the typical corner (mos_tt, 1.2 V, 25 °C), with an input transition of 96.6 ps and a load of 23.4 fF. Delays and transitions are the slowest arc of each edge. Energy is the mean internal energy of one output transition, and leakage the mean over the stable states. Every cell here was characterised by the same code on its extracted netlist.

| Cell | Area (um²) | Rise delay (ps) | Fall delay (ps) | Rise transition (ps) | Fall transition (ps) | Largest input capacitance (fF) | Energy (fJ) | Leakage (pW) |
|---|---|---|---|---|---|---|---|---|
| wu_wchb_buf | 34.47 | 436.8 | 348.8 | 212.4 | 112.7 | 5.42 | 9.06 | 431.1 |
| sg13g2_nor2_1 | 7.26 | 193.9 | 106.8 | 208.0 | 81.0 | 3.16 | 2.62 | 51.6 |
| kitbuild_wchb | 54.43 | 533.7 | 307.1 | 224.5 | 174.8 | 11.65 | 9.43 | 534.8 |

kitbuild_wchb is a WCHB buffer of kit cells without reset: on each rail the kit C-element nand2(nand2(A, B), o21ai(A, B, Y)) of sg13g2_nand2_1 and sg13g2_o21ai_1, of L0 or L1 with RACK_B, and sg13g2_nor2_1 of R0 and R1 for LACK_B.

## Arcs

Each arc of wu_wchb_buf is given at the transition and load above: the delay of its slowest side state for each output edge, and the mean energy of its edges. kitbuild_wchb has no RESET_B, so the arcs from it are shown for wu_wchb_buf alone.

| From | To | wu_wchb_buf rise delay (ps) | wu_wchb_buf fall delay (ps) | wu_wchb_buf energy (fJ) | kitbuild_wchb rise delay (ps) | kitbuild_wchb fall delay (ps) | kitbuild_wchb energy (fJ) |
|---|---|---|---|---|---|---|---|
| L0 | R0 | 211.7 | 218.9 | 8.94 | 172.2 | 276.0 | 9.75 |
| RACK_B | R0 | 210.9 | 215.6 | 8.80 | 173.7 | 270.1 | 9.25 |
| RESET_B | R0 | 214.3 | 203.7 | 9.16 | – | – | – |
| L1 | R1 | 208.6 | 215.8 | 8.85 | 172.1 | 275.5 | 9.46 |
| RACK_B | R1 | 205.8 | 211.1 | 8.69 | 173.7 | 269.6 | 8.97 |
| RESET_B | R1 | 211.8 | 201.4 | 9.07 | – | – | – |
| L0 | LACK_B | 424.7 | 348.0 | 8.94 | 505.2 | 307.1 | 9.75 |
| L1 | LACK_B | 420.9 | 345.6 | 8.85 | 511.8 | 305.0 | 9.46 |
| RACK_B | LACK_B | 436.8 | 347.1 | 9.63 | 533.7 | 306.6 | 9.40 |
| RESET_B | LACK_B | 422.0 | 348.8 | 9.66 | – | – | – |

These figures come from `make`, which extracts every cell with `signoff extract`, characterises it with `python -m wutrack.timing.characterise` and writes this page from the results named above.
