<!-- Written by `python -m wutrack.benches.ring`. Do not edit by hand. -->

# STFB ring

The ring has nine schematic stages of wu_stfb_buf, with wu_stfb_init wherever the pattern holds a token after reset. Stage i drives rails R0 and R1 of position i, and every second position carries the greatest rail load (20 fF of wire), the others the least (2 fF). Each receiver of an init stage leaves reset 0.3 ns before its sender. Tokens are read from the rising edges of both rails of stage 8 through mid-rail, and the pattern 11-0-1--- must reach it as 1011, repeated. A token error is a position in the complete rounds that differs from that sequence, so a lost, duplicated or extra token shows up as errors.

This report holds the ring at each corner and its limits, from the limits part of the bench. The throughput curve, the hand count and the longest wire belong to the study part, which writes ring_study.md. They were not run here.

## Tokens at each corner

Each run is stopped after about 12 rounds at the corner's expected round time. The ring must complete at least 10 rounds with no token error. The supply current is the mean from 7 to 7.95 ns, while every stage is in reset and after the ring has settled. Its limit is 2 uA for the whole ring. The weakest device of either cell, with its gate on and its drain at mid-rail, carries more than that at every corner (last column), so a fight through any device of either cell would break the limit.

| Corner | Rounds | Token errors | Round (ns) | Supply current in reset (uA) | Weakest device (uA) | Result |
|---|---|---|---|---|---|---|
| tt | 13 | 0 | 2.340 | 0.142 | 10.01 | met |
| ss | 13 | 0 | 3.745 | 0.184 | 5.04 | met |
| ff | 12 | 0 | 1.570 | 0.129 | 16.79 | met |
| fs_1p08V_125C | 12 | 0 | 3.078 | 0.463 | 5.53 | met |
| fs_1p32V_m40C | 13 | 0 | 1.899 | 0.109 | 15.08 | met |
| sf_1p08V_125C | 13 | 0 | 2.946 | 0.586 | 6.59 | met |
| sf_1p32V_m40C | 13 | 0 | 1.838 | 0.098 | 16.50 | met |

The fewest rounds are at ff, the slowest round at ss and the greatest supply current in reset at sf_1p08V_125C.

## Misses

Every limit is met.

## Run

These figures were made by `python -m wutrack.benches.ring --part limits` with ngspice-45 on the schematics of wu_stfb_buf and wu_stfb_init (no parasitics), at all seven corners, one session per run and a largest step of 10 ps.
