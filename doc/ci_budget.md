# CI budget

CI must end within 60 minutes of wall time, and a later machine may have only two cores, so the budget is kept in wall minutes on two cores (architecture, Budgets). A stage that runs one process at a time counts whole; a stage whose pool keeps both cores busy counts half its CPU time. Every figure below names the run that made it. CPU time is user plus system time, from GNU time or from the characteriser's own count (the CPU seconds of its ngspice sessions, which each cell's JSON in build/char keeps under `cost`).

## Whole runs

Each run is a fresh clone of main with the shared documents beside it, `bash .ci/run` with an empty HOME, timed with GNU time. The two-core runs were pinned with `taskset -c 0,1`, so the characteriser's pool, the unit tests and the flow were two wide, as on the CI machine.

| Run | Commit | Cores | Wall | CPU minutes |
|---|---|---|---|---|
| A | c8b1ec9, the characteriser's rework | 2 | 31 min 24 s | 58.7 |
| B | cd87b18, with the sequence test at a 50 ps step | 2 | 25 min 53 s | 48.3 |
| C | 05ffdda, run B's code with this page's first text | 8 | 10 min 12 s | 56.8 |
| D | 41fb8d3, with the second simulations and planted test bugs of every reported figure | 2 | 27 min 04 s | 50.4 |
| E | f0d0f89, with the loop recipe's OpenSTA tests and the fuller datasheets | 6 | 11 min 35 s | 53.2 |
| F | 292b37f, with the rail support of the characteriser and wu_srst's hand-over bench tests | 2 | 33 min 50 s | 63.1 |
| G | fd2d9b8, run F's code with its record | 8 | 14 min 44 s | not recorded |
| H | 681471e, with the side state of the slowest transition swept too (wu_srst not in the library) | 2 | 27 min 44 s | 52.0 |
| I | 976ead3, with the light-load step that follows the fastest transition | 2 | 21 min 22 s | 39.6 |
| badd238 | before the rework | 8 | 30 min 06 s | 122 |
| badd238 | before the rework | 2 | 62 min 03 s | not recorded |

The bound for this release is 35 minutes of wall time and 60 CPU minutes on two cores. Run I met both; its characterisation took 760.2 CPU s by the characteriser's own count, of which wu_wchb_buf took 495.0 s (149.2, 158.1 and 187.7 at tt, ss and ff). On eight cores the same step took the whole characterisation from 543.5 to 670.6 CPU s against the 10 ps step (`make models` runs of 2026-12-24, before and after the change), so run I's lower total than run H's is the machine's and not the code's; during the first 12 minutes of run I a characterisation ran on the machine's other six cores. Run H met both; its characterisation took 799.4 CPU s by the characteriser's own count, of which wu_wchb_buf, now sweeping all 24 copies at each corner, took 481.1 s, and no other simulation ran on the machine during it. wu_srst would add about 1530 CPU s (see below), about 13 wall minutes on two cores, which would take run H to about 41 minutes, inside the 60 minutes of CI but past this release's bound. Run A met both, with 1.3 CPU minutes to spare; the sequence test then took a largest step of 50 ps instead of 10 ps (it judges the same levels, see tests/test_sequences.py), and run B is the reference for the stages below. Run D added the tests that compare every kind of reported figure with a second simulation (about two CPU minutes more) and stayed within both bounds. Run F met the wall-time bound with 1 min 10 s to spare and missed the CPU bound by 3.1 CPU minutes. It added the hand-over bench's tests (about 2.5 CPU minutes) and the OpenSTA and datasheet tests, and other simulations shared the machine's other cores during it, so part of its 12.7 CPU minutes over run D is that load, as in run A. During run A other simulations ran on the machine's other six cores, and its characterisation took 15% more CPU time than run B's for the same sessions, so figures of the two runs differ by that much without any change of code.

## Stages

The stage times are read from the logs of runs B and C, in which each line carries the seconds since the start.

| Stage | Kind | Wall, run B, two cores (s) | Wall, run C, eight cores (s) |
|---|---|---|---|
| Install (apt, venv) | serial | 21 | 21 |
| Draw, LEF, extract | serial | 15 | 15 |
| Characterisation of the library, the kit reference cells and the kit builds | pooled | 357 (707.7 CPU s) | 117 (822.6 CPU s) |
| Liberty, Verilog, datasheets, routed block | serial; the flow takes the cores | 56 | 55 |
| Keeper margins | pooled | 95 | 40 |
| Unit tests, a pytest process per file | side by side | 153 | 52 |
| STFB hand-over bench (schematic) | pooled | 453 | 151 |
| STFB ring limits (schematic) | pooled | 243 | 92 |
| Both signoff runs | side by side | 160 | 68 |
| Total | | 1553 | 611 |

On eight cores the same sessions take more CPU time than on two (run C's characterisation 16% more than run B's, and the whole run 56.8 CPU minutes against 48.3), since eight sessions at once share the memory and the clock.

## Characterisation by cell and corner

CPU seconds of each cell at each corner in run B. Each cell is screened at one point, swept over its grid (5 by 5 for the library, 7 by 9 for the kit reference) and, where a copy disagrees with its screening or does not settle when started, swept again from its preset. The kit builds run at the datasheet point and the screening point only, at tt.

| Cell | tt | ss | ff | Total |
|---|---|---|---|---|
| wu_c2_1 | 6.8 | 7.0 | 7.0 | 20.8 |
| wu_c2_2 | 12.9 | 13.2 | 19.5 | 45.6 |
| wu_ac2_1 | 7.0 | 7.2 | 6.9 | 21.1 |
| wu_wchb_buf | 133.9 | 144.8 | 128.8 | 407.5 |
| sg13g2_inv_1 | 2.4 | 2.5 | 2.3 | 7.2 |
| sg13g2_nand2_1 | 7.5 | 7.8 | 7.4 | 22.7 |
| sg13g2_nand2_2 | 15.2 | 16.2 | 14.4 | 45.8 |
| sg13g2_nor2_1 | 7.8 | 8.1 | 7.6 | 23.5 |
| sg13g2_o21ai_1 | 26.6 | 28.4 | 25.7 | 80.7 |
| kitbuild_ac2 | 1.4 | – | – | 1.4 |
| kitbuild_c2 | 2.2 | – | – | 2.2 |
| kitbuild_wchb | 29.2 | – | – | 29.2 |
| All | | | | 707.7 |

wu_c2_2 at ff swept one copy again from its preset, because its started deck and its screening differed at the screening point by more than 2.5% or 1 ps in a delay or transition, and kitbuild_wchb did the same for one copy. No copy of any cell ran again with a longer hold, at any corner.

wu_wchb_buf's three corners took 407.5 CPU seconds in run B and 476.7 in run A, within the issue's bound of 10 CPU minutes, and kitbuild_wchb 29.2 and 34.0 s, within its bound of one minute. Before the rework, this page recorded 614, 1010 and 612 s for wu_wchb_buf (2026-12-23, four workers) and 899 s for kitbuild_wchb on the kit's grid.

The rework's levers, as measured on wu_wchb_buf at tt on eight cores during the rework, one ngspice session a worker. Other runs shared the machine with some of them, so their CPU seconds compare only to within about 15%.

| Change | CPU s at tt | What it moved |
|---|---|---|
| Screening, initial conditions, corner-scaled holds, a largest step of a hundredth of the hold, KLU | 163 | transitions at 64.8 fF and above by up to 1.5%, energies at 0.3 pF by up to 30%, against a run at 10 ps throughout (443 s) |
| The same with ngspice's truncation tolerance at 1 | 164 | energies within 2.3% of the 10 ps run; wu_c2_2's transitions still 3.8% off |
| The same with the step held to an eighth of the fastest transition, scaled to the load (the rule kept) | 183 | every delay and transition within 0.8% of the 10 ps run but one near-equal side state (see the README); energies within 4.3% (0.63 fJ) |
| A hold margin of 1.2 instead of 1.5 | 172 | four copies run again alone at ss; not kept |

## wu_stfb_buf on its schematic

Release 2 draws wu_stfb_buf; its characterisation was measured once on its schematic (cells/wu_stfb_buf/wu_stfb_buf.cdl, with the kit's devices as subcircuits) on 2026-12-23, pinned to two cores. The measurement used a temporary function outside the repository: each rail alone, as a cell of L0, RESET_B and R0 with the other input rail tied low, with R0 rising when L0 rises out of reset and falling when RESET_B falls. Its grid was the kit's five input transitions and five loads from 3.4 to 21.4 fF, the range of a single-track pin, so every load took the 10 ps step.

| Rail | tt | ss | ff |
|---|---|---|---|
| R0 | 61.9 | 98.7 | 81.5 |
| R1 | 69.8 | 104.6 | 83.1 |

That is 500 CPU seconds (8.3 CPU minutes) for both rails at three corners. At ss and ff one copy of each rail, L0 rising out of reset, did not switch when started from initial conditions (the idle rail's keeper can start high, which blocks the stage), and was swept from its preset; the characteriser now does that for every cell. The real cell's arcs (both rails, the acknowledge seen as an inout pin) will differ, so its line is taken as about 9 CPU minutes until it lands.

## wu_srst on its extraction

wu_srst is drawn but not in the library yet, so CI does not characterise it. Its characterisation was measured on 2026-12-23 on its extracted netlist (`python -m wutrack.timing.characterise wu_srst`), as the characteriser's rail support changed. The first two rows ran at tt alone with four workers, on the layout as first drawn (the sent flag's pull-up at 0.15/0.40, see doc/design_review.rst); the last ran on the layout with the 0.50/0.40 pull-up, in the pool of `make` with eight workers beside the other cells, where a session takes about 15% more CPU time.

| Characteriser | Copies swept (of 22) | tt (CPU s) | ss (CPU s) | ff (CPU s) |
|---|---|---|---|---|
| Every swept copy driven into its state by its preset at every grid point | 16, all with presets | 1705.5 | – | – |
| Each copy started from its state's operating point: the state nodes by initial conditions, every other node by a node set; pace from the plain outputs, 10 ps in a deck that moves a rail | 16 | 280.3 | – | – |
| The same, with the side state of the slowest transition swept too (the run that the arcs check passed) | 20 | 495.6 | 570.5 | 462.0 |

That is 1528 CPU seconds (25.5 CPU minutes) for three corners, more than half of the library's 40 CPU minutes through Release 3, so its cost must come down further before it enters the library. Each copy carries 66 devices and about 200 extracted nodes, and most of its sessions run at the 10 ps step, because every rail load lies under the fine load. The node sets took the sweeps from 193 and 154 to 139 and 114 CPU s at tt, since without them each grid point's first operating point needed gmin stepping. The held operating points of its 16 states (a 100 ps-step walk and one operating point) take about 20 CPU s a corner. The sweep over the transitions also put wu_wchb_buf at 24 of 24 copies swept, 125 CPU s at tt in the same run against 90 before.

## Projection through Release 3

| Stage | Kind | Run B, wall on two cores | Budget through Release 3 (wall minutes, two cores) |
|---|---|---|---|
| Install, draw, LEF, extract | serial | 0.6 | 2 |
| Characterisation of the library, the kit reference cells and the kit builds | pooled | 6.0 (11.8 CPU minutes) | 20 (40 CPU minutes) |
| Routed block and its check | the flow's own cores | under 1, and about 1 within the signoff runs | 3 |
| Unit tests and margins | side by side, pooled | 4.1 | 6 |
| STFB schematic benches | pooled | 11.6 | 3, until the extracted benches replace them |
| signoff run of both configurations, with fault entries | side by side | 2.7 | 6 |
| Spec benches on extracted cells at five corners, 20 Monte Carlo samples | run by signoff | 0 | 15 |
| Total | | 25.9 | 55 |

The STFB schematic benches are over their line by more than eight minutes: the hand-over bench runs 28 rings and the ring bench 14, each at a 10 ps step, and on two cores they take 45% of the run. They gate the STFB sizing until the same benches run on the extracted stages, and their step and stop times are theirs to shorten; the characteriser's rework did not touch them.

About fourteen library cells at three corners at the measured rate (the C-elements at under half a CPU minute for three corners, wu_wchb_buf at 8, wu_stfb_buf at about 9) come to about 45 CPU minutes of library characterisation, which the pool turns into about 23 wall minutes on two cores. The schematic STFB benches are the largest stage after characterisation and stay until the same benches run on the extracted stages.
