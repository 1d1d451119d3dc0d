<!-- Written by wutrack/benches/margins.py with `make margins`. Do not edit by hand. -->

# Keeper margins

A C-element holds its state node X with a weak keeper, an inverter from the output Y back onto X. When the inputs agree, one stack must overpower the keeper to move X, so the keeper is made weak by length. In wu_c2_1, wu_c2_2, wu_ac2_1 and wu_wchb_buf every keeper device is 0.15 um wide and 0.59 um long. In wu_c2_1 that length is the longest that six sites leave: the two rows fill the cell to its 0.11 um edge margins, and each side of the keeper gate keeps 0.14 um to its contact column because its narrow Activ steps out there (Cnt.c plus Gat.d).

In the fall fight the N stack pulls X down against the PMOS keeper while Y is still low. In the rise fight the P stack pulls X up against the NMOS keeper while Y is still high. wu_ac2_1 has the N stack of wu_c2_1 (A and B in series, 0.74/0.13 um each), but its pull-up is B alone, drawn as two 1.12/0.13 um devices in series. It therefore fights the NMOS keeper as the P stack of wu_c2_1 does, from either level of A.

wu_wchb_buf has such a C-element on each rail. X0 drives R0 and X1 drives R1, each through an inverter and each with a keeper of its own, and each fight carries its node's name, as in x0_rise. A rail's P stack is RACK_B and the rail's input in series, and its N stack adds RESET_B in series to those two. Each node is judged on its own output, so a vector that holds one node may move the other, and edges that differ only in the other rail's state are run once.

The clear is a third fight of each node of wu_wchb_buf. While RESET_B is low, a PMOS from VDD pulls the node high against the NMOS keeper, whose gate is still high, and the N stack is cut. The clear devices are MPR0 on X0 and MPR1 on X1, each 0.74/0.13 um.

The PMOS to NMOS current ratio of the kit moves little between tt, ss and ff but far at fs and sf, so the fights are judged at mos_fs and mos_sf, each at 1.08 V and 125 °C and at 1.32 V and −40 °C. At each of these corners the specification requires that the stack or clear device carries at least 2.0 times the keeper current with X at mid-rail, and that X crosses mid-rail within 2.0 times its time at tt after the same input edge. A node that does not switch misses both limits, and a figure exactly at its limit passes.

## Method

Each figure comes from the extracted netlist, with the state nodes added to the subcircuit's ports. The ratio is taken from two operating points with X held at half the supply and Y held at its old level. At a vector that flips the node, the source on X carries the stack current less the keeper current. At a vector that holds it, with both stacks off, it carries the keeper current alone, and the larger of these is used. The ratio is the stack current over the keeper current, and the table gives the least over the flipping vectors (named in the Vector column). In a clear fight the flipping vectors are those with the clear pin low, the clear device takes the place of the stack, and the edge is the clear pin falling.

The time is taken from a transient run that walks the cell from all inputs low to a held state and then applies one input edge. The edge has the kit's middle slew (0.3294 ns, 20% to 80%) and Y carries the kit's middle load (0.0648 pF). The time runs from the input's mid-rail crossing to the mid-rail crossing of X. Each fight has one such edge from every held state that it can leave, and the table gives the edge that is slowest against its own time at tt.

## Weakest corners

| Cell | Fight | Least ratio | At | Greatest time over tt | At |
|---|---|---|---|---|---|
| wu_c2_1 | rise | 2.782 | fs_1p32V_m40C | 1.170 | fs_1p08V_125C |
| wu_c2_1 | fall | 12.522 | sf_1p32V_m40C | 1.262 | sf_1p08V_125C |
| wu_c2_2 | rise | 4.432 | fs_1p32V_m40C | 1.198 | fs_1p08V_125C |
| wu_c2_2 | fall | 24.913 | sf_1p32V_m40C | 1.274 | sf_1p08V_125C |
| wu_ac2_1 | rise | 2.782 | fs_1p32V_m40C | 1.126 | fs_1p08V_125C |
| wu_ac2_1 | fall | 12.522 | sf_1p32V_m40C | 1.266 | sf_1p08V_125C |
| wu_wchb_buf | x0_rise | 2.782 | fs_1p32V_m40C | 1.182 | fs_1p08V_125C |
| wu_wchb_buf | x0_fall | 8.796 | sf_1p32V_m40C | 1.287 | sf_1p08V_125C |
| wu_wchb_buf | x0_clear | 3.711 | fs_1p32V_m40C | 1.148 | fs_1p08V_125C |
| wu_wchb_buf | x1_rise | 2.782 | fs_1p32V_m40C | 1.179 | fs_1p08V_125C |
| wu_wchb_buf | x1_fall | 8.796 | sf_1p32V_m40C | 1.288 | sf_1p08V_125C |
| wu_wchb_buf | x1_clear | 3.711 | fs_1p32V_m40C | 1.149 | fs_1p08V_125C |

## wu_c2_1

| Fight | Corner | Supply and temperature | Ratio | Vector | Edge | Time at tt (ps) | Time (ps) | Time over tt | Result |
|---|---|---|---|---|---|---|---|---|---|
| rise | tt_1p20V_25C | 1.20 V, 25 °C | 3.468 | LL | B fall from LH | 159.8 | 159.8 | 1.000 | reference |
| rise | fs_1p08V_125C | 1.08 V, 125 °C | 3.391 | LL | A fall from HL | 137.2 | 160.6 | 1.170 | met |
| rise | fs_1p32V_m40C | 1.32 V, −40 °C | 2.782 | LL | B fall from LH | 159.8 | 171.7 | 1.074 | met |
| rise | sf_1p08V_125C | 1.08 V, 125 °C | 5.293 | LL | B fall from LH | 159.8 | 127.7 | 0.799 | met |
| rise | sf_1p32V_m40C | 1.32 V, −40 °C | 4.241 | LL | B fall from LH | 159.8 | 122.8 | 0.769 | met |
| fall | tt_1p20V_25C | 1.20 V, 25 °C | 16.168 | HH | B rise from HL | 114.5 | 114.5 | 1.000 | reference |
| fall | fs_1p08V_125C | 1.08 V, 125 °C | 21.224 | HH | B rise from HL | 114.5 | 107.2 | 0.937 | met |
| fall | fs_1p32V_m40C | 1.32 V, −40 °C | 15.873 | HH | B rise from HL | 114.5 | 87.5 | 0.764 | met |
| fall | sf_1p08V_125C | 1.08 V, 125 °C | 14.858 | HH | B rise from HL | 114.5 | 144.5 | 1.262 | met |
| fall | sf_1p32V_m40C | 1.32 V, −40 °C | 12.522 | HH | A rise from LH | 106.2 | 106.7 | 1.004 | met |

## wu_c2_2

| Fight | Corner | Supply and temperature | Ratio | Vector | Edge | Time at tt (ps) | Time (ps) | Time over tt | Result |
|---|---|---|---|---|---|---|---|---|---|
| rise | tt_1p20V_25C | 1.20 V, 25 °C | 5.527 | LL | A fall from HL | 148.7 | 148.7 | 1.000 | reference |
| rise | fs_1p08V_125C | 1.08 V, 125 °C | 5.406 | LL | B fall from LH | 130.1 | 155.9 | 1.198 | met |
| rise | fs_1p32V_m40C | 1.32 V, −40 °C | 4.432 | LL | A fall from HL | 148.7 | 153.1 | 1.029 | met |
| rise | sf_1p08V_125C | 1.08 V, 125 °C | 8.443 | LL | A fall from HL | 148.7 | 125.5 | 0.844 | met |
| rise | sf_1p32V_m40C | 1.32 V, −40 °C | 6.757 | LL | A fall from HL | 148.7 | 111.6 | 0.750 | met |
| fall | tt_1p20V_25C | 1.20 V, 25 °C | 32.186 | HH | A rise from LH | 102.1 | 102.1 | 1.000 | reference |
| fall | fs_1p08V_125C | 1.08 V, 125 °C | 42.297 | HH | A rise from LH | 102.1 | 93.3 | 0.914 | met |
| fall | fs_1p32V_m40C | 1.32 V, −40 °C | 31.555 | HH | A rise from LH | 102.1 | 75.3 | 0.738 | met |
| fall | sf_1p08V_125C | 1.08 V, 125 °C | 29.608 | HH | A rise from LH | 102.1 | 130.1 | 1.274 | met |
| fall | sf_1p32V_m40C | 1.32 V, −40 °C | 24.913 | HH | A rise from LH | 102.1 | 101.9 | 0.998 | met |

## wu_ac2_1

| Fight | Corner | Supply and temperature | Ratio | Vector | Edge | Time at tt (ps) | Time (ps) | Time over tt | Result |
|---|---|---|---|---|---|---|---|---|---|
| rise | tt_1p20V_25C | 1.20 V, 25 °C | 3.468 | LL | B fall from LH | 195.5 | 195.5 | 1.000 | reference |
| rise | fs_1p08V_125C | 1.08 V, 125 °C | 3.391 | HL | B fall from LH | 195.5 | 220.2 | 1.126 | met |
| rise | fs_1p32V_m40C | 1.32 V, −40 °C | 2.782 | LL | B fall from HH | 194.8 | 203.5 | 1.045 | met |
| rise | sf_1p08V_125C | 1.08 V, 125 °C | 5.292 | HL | B fall from LH | 195.5 | 170.3 | 0.871 | met |
| rise | sf_1p32V_m40C | 1.32 V, −40 °C | 4.241 | LL | B fall from HH | 194.8 | 159.8 | 0.820 | met |
| fall | tt_1p20V_25C | 1.20 V, 25 °C | 16.168 | HH | B rise from HL | 112.8 | 112.8 | 1.000 | reference |
| fall | fs_1p08V_125C | 1.08 V, 125 °C | 21.226 | HH | B rise from HL | 112.8 | 105.8 | 0.937 | met |
| fall | fs_1p32V_m40C | 1.32 V, −40 °C | 15.873 | HH | B rise from HL | 112.8 | 87.3 | 0.774 | met |
| fall | sf_1p08V_125C | 1.08 V, 125 °C | 14.864 | HH | B rise from HL | 112.8 | 142.8 | 1.266 | met |
| fall | sf_1p32V_m40C | 1.32 V, −40 °C | 12.522 | HH | B rise from HL | 112.8 | 114.2 | 1.013 | met |

## wu_wchb_buf

| Fight | Corner | Supply and temperature | Ratio | Vector | Edge | Time at tt (ps) | Time (ps) | Time over tt | Result |
|---|---|---|---|---|---|---|---|---|---|
| x0_rise | tt_1p20V_25C | 1.20 V, 25 °C | 3.468 | LLLH | L0 fall from HLLH | 170.0 | 170.0 | 1.000 | reference |
| x0_rise | fs_1p08V_125C | 1.08 V, 125 °C | 3.391 | LLLH | RACK_B fall from LHHH | 149.2 | 176.3 | 1.182 | met |
| x0_rise | fs_1p32V_m40C | 1.32 V, −40 °C | 2.782 | LLLH | L0 fall from HLLH | 170.0 | 180.4 | 1.061 | met |
| x0_rise | sf_1p08V_125C | 1.08 V, 125 °C | 5.294 | LLLH | L0 fall from HLLH | 170.0 | 139.7 | 0.822 | met |
| x0_rise | sf_1p32V_m40C | 1.32 V, −40 °C | 4.241 | LLLH | L0 fall from HLLH | 170.0 | 131.6 | 0.774 | met |
| x0_fall | tt_1p20V_25C | 1.20 V, 25 °C | 11.194 | HLHH | L0 rise from LLHH | 143.8 | 143.8 | 1.000 | reference |
| x0_fall | fs_1p08V_125C | 1.08 V, 125 °C | 14.536 | HLHH | RESET_B rise from HLHL | 135.8 | 134.5 | 0.990 | met |
| x0_fall | fs_1p32V_m40C | 1.32 V, −40 °C | 10.994 | HLHH | L0 rise from LLHH | 143.8 | 113.3 | 0.788 | met |
| x0_fall | sf_1p08V_125C | 1.08 V, 125 °C | 10.242 | HLHH | RESET_B rise from HLHL | 135.8 | 174.8 | 1.287 | met |
| x0_fall | sf_1p32V_m40C | 1.32 V, −40 °C | 8.796 | HLHH | L0 rise from LLHH | 143.8 | 140.9 | 0.980 | met |
| x0_clear | tt_1p20V_25C | 1.20 V, 25 °C | 4.620 | LLHL | RESET_B fall from HLHH | 180.9 | 180.9 | 1.000 | reference |
| x0_clear | fs_1p08V_125C | 1.08 V, 125 °C | 4.523 | HLHL | RESET_B fall from HLHH | 180.9 | 207.7 | 1.148 | met |
| x0_clear | fs_1p32V_m40C | 1.32 V, −40 °C | 3.711 | LLHL | RESET_B fall from LHHH | 157.7 | 165.0 | 1.047 | met |
| x0_clear | sf_1p08V_125C | 1.08 V, 125 °C | 7.011 | HLHL | RESET_B fall from HLHH | 180.9 | 158.0 | 0.873 | met |
| x0_clear | sf_1p32V_m40C | 1.32 V, −40 °C | 5.619 | LLHL | RESET_B fall from HLHH | 180.9 | 145.4 | 0.804 | met |
| x1_rise | tt_1p20V_25C | 1.20 V, 25 °C | 3.468 | LLLH | L1 fall from LHLH | 169.7 | 169.7 | 1.000 | reference |
| x1_rise | fs_1p08V_125C | 1.08 V, 125 °C | 3.391 | LLLH | RACK_B fall from HLHH | 147.7 | 174.1 | 1.179 | met |
| x1_rise | fs_1p32V_m40C | 1.32 V, −40 °C | 2.782 | LLLH | L1 fall from LHLH | 169.7 | 180.1 | 1.062 | met |
| x1_rise | sf_1p08V_125C | 1.08 V, 125 °C | 5.294 | LLLH | L1 fall from LHLH | 169.7 | 139.3 | 0.821 | met |
| x1_rise | sf_1p32V_m40C | 1.32 V, −40 °C | 4.242 | LLLH | L1 fall from LHLH | 169.7 | 131.3 | 0.774 | met |
| x1_fall | tt_1p20V_25C | 1.20 V, 25 °C | 11.194 | LHHH | L1 rise from LLHH | 143.4 | 143.4 | 1.000 | reference |
| x1_fall | fs_1p08V_125C | 1.08 V, 125 °C | 14.536 | LHHH | RESET_B rise from LHHL | 135.9 | 134.6 | 0.991 | met |
| x1_fall | fs_1p32V_m40C | 1.32 V, −40 °C | 10.994 | LHHH | L1 rise from LLHH | 143.4 | 112.9 | 0.788 | met |
| x1_fall | sf_1p08V_125C | 1.08 V, 125 °C | 10.242 | LHHH | RESET_B rise from LHHL | 135.9 | 175.0 | 1.288 | met |
| x1_fall | sf_1p32V_m40C | 1.32 V, −40 °C | 8.796 | LHHH | RACK_B rise from LHLH | 136.5 | 133.8 | 0.981 | met |
| x1_clear | tt_1p20V_25C | 1.20 V, 25 °C | 4.621 | LLHL | RESET_B fall from LHHH | 181.0 | 181.0 | 1.000 | reference |
| x1_clear | fs_1p08V_125C | 1.08 V, 125 °C | 4.523 | LHHL | RESET_B fall from LHHH | 181.0 | 207.9 | 1.149 | met |
| x1_clear | fs_1p32V_m40C | 1.32 V, −40 °C | 3.711 | LLHL | RESET_B fall from HLHH | 158.0 | 165.2 | 1.046 | met |
| x1_clear | sf_1p08V_125C | 1.08 V, 125 °C | 7.011 | LHHL | RESET_B fall from LHHH | 181.0 | 158.2 | 0.874 | met |
| x1_clear | sf_1p32V_m40C | 1.32 V, −40 °C | 5.620 | LLHL | RESET_B fall from LHHH | 181.0 | 145.4 | 0.803 | met |

## Misses

Every fight meets both limits at every skewed corner, and every node switches at tt.

## Run

These figures were made by `python -m wutrack.benches.margins wu_c2_1 wu_c2_2 wu_ac2_1 wu_wchb_buf` with ngspice-45, in two runs per cell and corner (the operating points and the edges), on `build/extracted/wu_c2_1.spice` and `build/extracted/wu_c2_2.spice` and `build/extracted/wu_ac2_1.spice` and `build/extracted/wu_wchb_buf.spice` as written by `signoff extract`. `make keeper` runs the same fights on the schematic's devices alone (benches/c2_keeper_ratio.sp, no parasitics), and the unit tests check that its ratios for wu_c2_1 agree with these within 10% at tt and at fs, 1.32 V, −40 °C. benches/wchb_keeper_ratio.sp holds the rise, fall and clear fights of wu_wchb_buf in the same way, and the unit tests check that its ratios at tt agree within 1% with those that this method gives on the schematic of wu_wchb_buf.
