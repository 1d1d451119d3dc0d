<!-- Written by wutrack/benches/handover.py (python -m wutrack.benches.handover). Do not edit by hand. -->

# STFB hand-over

Each hand-over is taken from a 9-stage ring of the schematics that holds 8 tokens and one hole, so the sender of every stage has its next token ready. The stage under test is the hole (x4, wu_stfb_buf), and its sender x3 and receiver are wu_stfb_init stages. The input load is the wire on the rails that the sender drives into the stage under test, and the output load is the wire on the rails that the stage drives. Every other rail carries the input load, so the only stage of the ring with the greatest input and the least output load is the stage under test, or, when the pairing is least in and greatest out, its receiver x5. Each run lasts 16 ns at a 10 ps step. The least load is 2 fF of wire and the greatest 20 fF, beside the pins of the stages.

The measured hand-over is acknowledge pulse 3 after the stage leaves reset, two ring rounds after the first. Its token and the sender's next one have the same value, so both use the same input rail.

| Figure | Definition | Limit |
|---|---|---|
| Pulse | A above mid-rail, from its rising to its falling crossing | none |
| Least rail | Lowest voltage of the token's input rail while A is above mid-rail | below the trip point |
| Trip point | Input level at which the sender's sense inverter (R to RN) switches, where its output equals its input in a DC sweep at the corner | |
| Margin | Trip point less the least rail | above 10% of the supply |
| Gap | From A falling through mid-rail to the input rail rising through 10% of the supply with the next token, counted only if the rail fell below 10% first | none |
| Floor | Lowest voltage of the input rail from A rising until the rail rises through mid-rail again | none |
| Sender gap | From A falling through mid-rail to the sender's state node of that rail falling through mid-rail, which turns its driver on for the next token | above 0 |
| Round | Time between acknowledge pulses 2 and 3 | none |

The pulse must end before the sender places its next token, which starts when the sender's state node turns its driver on, so the sender gap carries that limit. With the greatest input load the rail may not reach 10% of the supply before the next token, because the sender's keeper finishes pulling it down once it is below the trip point. The gap and the floor are therefore reported without a limit, and a gap shown as not measured is no miss.

## Hand-over

| Corner | Input load (fF) | Output load (fF) | Pulse (ps) | Least rail (V) | Trip point (V) | Margin (mV) | Gap (ps) | Floor (V) | Sender gap (ps) | Round (ns) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2 | 2 | 152.7 | -0.013 | 0.572 | 585 | 78.4 | -0.051 | 60.5 | 3.11 | met |
| tt | 2 | 20 | 200.4 | -0.028 | 0.572 | 600 | 31.9 | -0.028 | 13.1 | 3.16 | met |
| tt | 20 | 2 | 161.9 | 0.115 | 0.572 | 456 | 111.0 | 0.075 | 94.9 | 3.46 | met |
| tt | 20 | 20 | 208.9 | 0.003 | 0.572 | 569 | 73.9 | -0.016 | 43.7 | 3.50 | met |
| ss | 2 | 2 | 246.7 | -0.011 | 0.515 | 526 | 124.5 | -0.048 | 90.9 | 4.98 | met |
| ss | 2 | 20 | 322.3 | -0.026 | 0.515 | 541 | 50.5 | -0.027 | 15.9 | 5.06 | met |
| ss | 20 | 2 | 260.1 | 0.108 | 0.515 | 407 | 178.4 | 0.075 | 152.4 | 5.57 | met |
| ss | 20 | 20 | 334.8 | 0.005 | 0.515 | 510 | 121.2 | -0.013 | 69.8 | 5.63 | met |
| ff | 2 | 2 | 96.8 | -0.006 | 0.627 | 633 | 55.0 | -0.048 | 47.6 | 2.07 | met |
| ff | 2 | 20 | 129.1 | -0.031 | 0.627 | 658 | 23.3 | -0.031 | 15.2 | 2.10 | met |
| ff | 20 | 2 | 103.1 | 0.189 | 0.627 | 438 | 57.7 | 0.131 | 69.8 | 2.29 | met |
| ff | 20 | 20 | 135.8 | 0.015 | 0.627 | 612 | 48.9 | -0.006 | 32.8 | 2.32 | met |
| fs_1p08V_125C | 2 | 2 | 180.3 | 0.002 | 0.465 | 463 | 112.0 | -0.033 | 88.6 | 4.05 | met |
| fs_1p08V_125C | 2 | 20 | 244.7 | -0.026 | 0.465 | 491 | 49.3 | -0.031 | 23.8 | 4.12 | met |
| fs_1p08V_125C | 20 | 2 | 191.2 | 0.160 | 0.465 | 305 | not measured | 0.120 | 143.7 | 4.50 | met |
| fs_1p08V_125C | 20 | 20 | 258.4 | 0.011 | 0.465 | 453 | 100.1 | -0.006 | 60.7 | 4.55 | met |
| fs_1p32V_m40C | 2 | 2 | 119.9 | -0.011 | 0.591 | 602 | 66.3 | -0.054 | 49.6 | 2.52 | met |
| fs_1p32V_m40C | 2 | 20 | 158.5 | -0.034 | 0.591 | 625 | 28.5 | -0.035 | 10.9 | 2.56 | met |
| fs_1p32V_m40C | 20 | 2 | 126.6 | 0.119 | 0.591 | 472 | 94.6 | 0.069 | 77.7 | 2.79 | met |
| fs_1p32V_m40C | 20 | 20 | 165.9 | 0.000 | 0.591 | 591 | 61.6 | -0.021 | 34.7 | 2.83 | met |
| sf_1p08V_125C | 2 | 2 | 191.8 | -0.008 | 0.554 | 563 | 97.3 | -0.041 | 88.7 | 3.89 | met |
| sf_1p08V_125C | 2 | 20 | 252.8 | -0.018 | 0.554 | 572 | 37.7 | -0.018 | 27.5 | 3.94 | met |
| sf_1p08V_125C | 20 | 2 | 204.9 | 0.178 | 0.554 | 377 | not measured | 0.139 | 133.4 | 4.35 | met |
| sf_1p08V_125C | 20 | 20 | 264.2 | 0.022 | 0.554 | 533 | 89.4 | 0.007 | 65.0 | 4.40 | met |
| sf_1p32V_m40C | 2 | 2 | 126.9 | -0.022 | 0.676 | 698 | 56.6 | -0.062 | 45.9 | 2.43 | met |
| sf_1p32V_m40C | 2 | 20 | 163.2 | -0.022 | 0.676 | 698 | 21.3 | -0.022 | 9.8 | 2.47 | met |
| sf_1p32V_m40C | 20 | 2 | 135.4 | 0.124 | 0.676 | 552 | 80.7 | 0.079 | 70.9 | 2.71 | met |
| sf_1p32V_m40C | 20 | 20 | 169.4 | 0.004 | 0.676 | 671 | 55.5 | -0.015 | 35.2 | 2.75 | met |

## Worst pairing per corner

| Corner | Least margin (mV) | At | Least gap (ps) | At |
|---|---|---|---|---|
| tt | 456 | greatest in, least out | 13.1 | least in, greatest out |
| ss | 407 | greatest in, least out | 15.9 | least in, greatest out |
| ff | 438 | greatest in, least out | 15.2 | least in, greatest out |
| fs_1p08V_125C | 305 | greatest in, least out | 23.8 | least in, greatest out |
| fs_1p32V_m40C | 472 | greatest in, least out | 10.9 | least in, greatest out |
| sf_1p08V_125C | 377 | greatest in, least out | 27.5 | least in, greatest out |
| sf_1p32V_m40C | 552 | greatest in, least out | 9.8 | least in, greatest out |

## Device ratios

Each ratio is the current of one group of the schematic's devices over another, from DC operating points with the node they share held at mid-rail. Pulling devices have their gates on. A keeper device has its gate at the rail's old level, so the NMOS of the rail keeper is on when the sender drives the rail up and the PMOS is on when the receiver pulls it down. The staticizer PMOS is on, as it is while S is high. The drive ratio is the output driver (3 x 1.12/0.13) over the N stack (3 x 0.9/0.13 in series) and is reported against the sizing method's 4 to 5 without a limit. The three fights must each reach 2.0. Every cell, rail and pair of sender and receiver cells is measured, and the table gives the least.

| Corner | Drive ratio | Driver over keeper NMOS | Pull-down over keeper PMOS | Stack over staticizer PMOS | Result |
|---|---|---|---|---|---|
| tt | 4.83 | 15.73 | 28.73 | 12.00 | met |
| ss | 5.13 | 18.14 | 30.72 | 13.01 | met |
| ff | 5.30 | 15.92 | 28.09 | 11.26 | met |
| fs_1p08V_125C | 4.44 | 14.66 | 38.32 | 15.45 | met |
| fs_1p32V_m40C | 4.10 | 12.87 | 28.67 | 11.83 | met |
| sf_1p08V_125C | 6.74 | 23.18 | 26.22 | 10.94 | met |
| sf_1p32V_m40C | 5.68 | 19.91 | 21.85 | 9.52 | met |

## Devices

Read from the schematics.

| Group | wu_stfb_buf | wu_stfb_init |
|---|---|---|
| Output driver | 3 x 1.12/0.13 | 3 x 1.12/0.13 |
| N stack | 3 x 0.9/0.13 in series | 3 x 0.9/0.13 in series |
| Rail keeper NMOS | 0.15/0.4 | 0.15/0.4 |
| Rail keeper PMOS | 0.15/0.4 | 0.15/0.4 |
| Sense inverter PMOS | 0.15/0.13 | 0.15/0.13 |
| Sense inverter NMOS | 0.15/0.13 | 0.15/0.13 |
| Acknowledge pull-down | 1/0.13 | 1/0.13 |
| Staticizer PMOS | 0.15/0.5 | 0.15/0.5 |

## Misses

Every hand-over and every fight meets its limit.
