# wu_wchb_buf

<!-- written by python -m wutrack.timing.datasheet from build/char/tt/wu_wchb_buf.json, build/char/ss/wu_wchb_buf.json, build/char/ff/wu_wchb_buf.json, build/kitref/char/tt/sg13g2_nor2_1.json, build/kitref/char/tt/kitbuild_wchb.json, build/lef/wu_wchb_buf.lef -->

wu_wchb_buf is a dual-rail weak-condition half buffer of drive 1 with an active-low clear. Each rail holds an inverting C-element of its input, L0 or L1, and RACK_B, so R0 rises when L0 and RACK_B are both high, falls when both are low, and holds its value while they differ; R1 does the same with L1. LACK_B is the NOR of R0 and R1, sized like sg13g2_nor2_1, and falls while a token is on the outputs. Inverters sized like sg13g2_inv_1 drive R0 and R1, and a weak keeper (0.15 um wide, 0.59 um long) holds each state node. While RESET_B is low, a device in series with each N stack cuts it and a 0.74 um PMOS pulls each state node high, so R0 and R1 fall and LACK_B rises whatever L0, L1 and RACK_B do. The inputs are a dual-rail code: L0 and L1 are never high together, and no figure on this page comes from a state with both high. The cell is nineteen sites wide.

![layout of wu_wchb_buf](wu_wchb_buf.png)

## Ports

Pin capacitances are at the typical corner (mos_tt, 1.2 V, 25 °C).

| Port | Direction | Function | Rise capacitance (fF) | Fall capacitance (fF) |
|---|---|---|---|---|
| LACK_B | output | Acknowledge to the sender, low while a token is on R0 or R1 | – | – |
| R0 | output | Output rail of a 0 token | – | – |
| R1 | output | Output rail of a 1 token | – | – |
| L0 | input | Input rail of a 0 token | 3.23 | 3.23 |
| L1 | input | Input rail of a 1 token | 3.26 | 3.26 |
| RACK_B | input | Acknowledge from the receiver, high while it can take a token | 5.42 | 5.42 |
| RESET_B | input | Clear, active low, which empties the buffer | 4.78 | 4.54 |
| VDD | supply | Power supply | – | – |
| VSS | supply | Ground | – | – |

## State table

The table gives the outputs once the inputs have settled, from the state before. A dash marks a level that does not matter. Rows whose inputs break the input code !(L0 & L1) are left out.

| L0 | L1 | RACK_B | RESET_B | R0 before | R1 before | R0 after | R1 after | LACK_B after |
|---|---|---|---|---|---|---|---|---|
| – | – | – | 0 | – | – | 0 | 0 | 1 |
| 0 | 0 | 0 | 1 | – | – | 0 | 0 | 1 |
| 0 | 1 | 0 | 1 | – | 0 | 0 | 0 | 1 |
| 0 | 1 | 0 | 1 | – | 1 | 0 | 1 | 0 |
| 1 | 0 | 1 | 1 | – | 0 | 1 | 0 | 0 |
| 1 | 0 | 1 | 1 | – | 1 | 1 | 1 | 0 |
| 0 | 1 | 1 | 1 | 0 | – | 0 | 1 | 0 |
| 0 | 1 | 1 | 1 | 1 | – | 1 | 1 | 0 |
| 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 1 | 0 | 1 | 0 | 1 | 0 |
| 0 | 0 | 1 | 1 | 1 | 0 | 1 | 0 | 0 |
| 0 | 0 | 1 | 1 | 1 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 | 0 | – | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 1 | – | 1 | 0 | 0 |

## Size and load

Every output can drive up to the max load, the greatest load that the cell was characterised at, which the Liberty files give as max_capacitance.

| Width (um) | Height (um) | Max load (fF) |
|---|---|---|
| 9.12 | 3.78 | 300 |

## Timing

Every arc of wu_wchb_buf is given at an input transition of 96.6 ps and a load of 23.4 fF, at each corner of the Liberty files below. Where an arc starts from several side states, the slowest is given.

| Corner | Models | Supply (V) | Temperature (°C) |
|---|---|---|---|
| tt | mos_tt | 1.2 | 25 |
| ss | mos_ss | 1.08 | 125 |
| ff | mos_ff | 1.32 | −40 |

| From | To | Delay tt (ps) | Delay ss (ps) | Delay ff (ps) | Transition tt (ps) | Transition ss (ps) | Transition ff (ps) |
|---|---|---|---|---|---|---|---|
| L0 rise | R0 rise | 211.7 | 316.7 | 151.6 | 134.7 | 206.6 | 89.2 |
| L0 fall | R0 fall | 218.9 | 320.3 | 154.3 | 112.7 | 179.1 | 77.8 |
| RACK_B rise | R0 rise | 210.9 | 318.6 | 148.2 | 134.7 | 206.5 | 89.3 |
| RACK_B fall | R0 fall | 215.6 | 320.2 | 147.8 | 112.7 | 179.0 | 77.9 |
| RESET_B rise | R0 rise | 214.3 | 326.5 | 148.6 | 134.7 | 206.5 | 89.3 |
| RESET_B fall | R0 fall | 203.7 | 295.3 | 147.1 | 106.8 | 171.2 | 73.8 |
| L1 rise | R1 rise | 208.6 | 311.9 | 149.6 | 130.8 | 200.5 | 86.7 |
| L1 fall | R1 fall | 215.8 | 315.5 | 152.5 | 111.4 | 176.6 | 77.1 |
| RACK_B rise | R1 rise | 205.8 | 310.3 | 144.8 | 130.8 | 200.5 | 86.7 |
| RACK_B fall | R1 fall | 211.1 | 312.8 | 145.0 | 111.4 | 176.6 | 77.0 |
| RESET_B rise | R1 rise | 211.8 | 322.6 | 146.9 | 130.6 | 200.4 | 86.6 |
| RESET_B fall | R1 fall | 201.4 | 291.5 | 145.7 | 105.4 | 168.9 | 73.0 |
| L0 fall | LACK_B rise | 424.7 | 649.3 | 285.4 | 212.4 | 329.5 | 136.9 |
| L0 rise | LACK_B fall | 348.0 | 539.5 | 238.6 | 101.3 | 163.0 | 68.8 |
| L1 fall | LACK_B rise | 420.9 | 645.0 | 281.2 | 211.0 | 327.4 | 135.5 |
| L1 rise | LACK_B fall | 345.6 | 535.9 | 237.2 | 102.5 | 164.8 | 69.9 |
| RACK_B fall | LACK_B rise | 436.8 | 673.7 | 289.4 | 211.7 | 328.5 | 136.4 |
| RACK_B rise | LACK_B fall | 347.1 | 541.3 | 235.1 | 101.2 | 163.1 | 68.8 |
| RESET_B fall | LACK_B rise | 422.0 | 645.0 | 286.2 | 211.6 | 328.2 | 136.2 |
| RESET_B rise | LACK_B fall | 348.8 | 546.6 | 234.5 | 102.5 | 164.8 | 70.0 |

## Beside the kit

The figures are at the typical corner (mos_tt, 1.2 V, 25 °C), with an input transition of 96.6 ps and a load of 23.4 fF. Delays and transitions are the slowest arc of each edge. Energy is the mean internal energy of one output transition, and leakage the mean over the stable states. Every cell here was characterised by the same code on its extracted netlist.

| Cell | Area (um²) | Rise delay (ps) | Fall delay (ps) | Rise transition (ps) | Fall transition (ps) | Largest input capacitance (fF) | Energy (fJ) | Leakage (pW) |
|---|---|---|---|---|---|---|---|---|
| wu_wchb_buf | 34.47 | 436.8 | 348.8 | 212.4 | 112.7 | 5.42 | 9.06 | 431.1 |
| sg13g2_nor2_1 | 7.26 | 193.9 | 106.8 | 208.0 | 81.0 | 3.16 | 2.62 | 51.6 |
| kitbuild_wchb | 54.43 | 533.6 | 307.2 | 224.5 | 174.8 | 11.65 | 9.43 | 534.8 |

kitbuild_wchb is a WCHB buffer of kit cells without reset: on each rail the kit C-element nand2(nand2(A, B), o21ai(A, B, Y)) of sg13g2_nand2_1 and sg13g2_o21ai_1, of L0 or L1 with RACK_B, and sg13g2_nor2_1 of R0 and R1 for LACK_B.

## Arcs

Each arc of wu_wchb_buf is given at the transition and load above: the delay of its slowest side state for each output edge, and the mean energy of its edges. kitbuild_wchb has no RESET_B, so the arcs from it are shown for wu_wchb_buf alone.

| From | To | wu_wchb_buf rise delay (ps) | wu_wchb_buf fall delay (ps) | wu_wchb_buf energy (fJ) | kitbuild_wchb rise delay (ps) | kitbuild_wchb fall delay (ps) | kitbuild_wchb energy (fJ) |
|---|---|---|---|---|---|---|---|
| L0 | R0 | 211.7 | 218.9 | 8.94 | 172.2 | 275.9 | 9.75 |
| RACK_B | R0 | 210.9 | 215.6 | 8.80 | 173.7 | 270.1 | 9.24 |
| RESET_B | R0 | 214.3 | 203.7 | 9.16 | – | – | – |
| L1 | R1 | 208.6 | 215.8 | 8.85 | 172.1 | 275.4 | 9.47 |
| RACK_B | R1 | 205.8 | 211.1 | 8.69 | 173.7 | 269.5 | 8.96 |
| RESET_B | R1 | 211.8 | 201.4 | 9.07 | – | – | – |
| L0 | LACK_B | 424.7 | 348.0 | 8.94 | 505.1 | 307.2 | 9.75 |
| L1 | LACK_B | 420.9 | 345.6 | 8.85 | 511.7 | 305.0 | 9.47 |
| RACK_B | LACK_B | 436.8 | 347.1 | 9.63 | 533.6 | 306.6 | 9.40 |
| RESET_B | LACK_B | 422.0 | 348.8 | 9.66 | – | – | – |

These figures come from `make`, which extracts every cell with `signoff extract`, characterises it at every corner with `python -m wutrack.timing.characterise` and writes this page from the results and the LEF abstract named above.
