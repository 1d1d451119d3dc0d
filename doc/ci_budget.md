# CI budget

CI must end within 60 minutes of wall time on a two-core machine, through Release 3. Characterisation dominates today, and the kit reference cells cost ten times as much as wu_c2_1 itself.

## Measured stages

Both runs below were made on 2026-12-22 on a fresh clone of commit 3fa3c20 (wu_c2_1 characterised, no routed block), with an empty HOME. Each stage was the make target or command in the table, timed with GNU time. The first run had all eight cores of this machine. The second was pinned to two cores with `taskset -c 0,1`, so the characteriser's pool was two sessions wide, as on the CI machine. CPU time is user plus system time.

| Stage | Command | CPU (s) | Wall, 8 cores (s) | Wall, 2 cores (s) |
|---|---|---|---|---|
| Install | `make .venv/installed` | 11.1 | 11.7 | 11.8 |
| Draw and LEF | `make views` | 2.3 | 0.8 | 0.7 |
| Extract | `make build/extracted/wu_c2_1.spice` | 2.3 | 1.6 | 1.4 |
| Characterise wu_c2_1, Liberty, Verilog | `make models` | 59.6 | 21.4 | 36.7 |
| Kit reference cells and the kit-built C-element | `make kitref` | 568.8 | 279.9 | 344.4 |
| Datasheets | `make datasheets` | 0.7 | 0.7 | 0.6 |
| Unit tests | `pytest -q tests` | 11.1 | 7.9 | 6.6 |
| Sign-off of the library | `signoff run signoff/wutrack.toml` | 39.1 | 7.6 | 15.3 |
| Sign-off of the kit reference | `signoff run signoff/kitref.toml` | 17.9 | 3.9 | 8.4 |
| Total | | 712.9 | 335.4 | 425.8 |

The CPU column is from the eight-core run; the two-core run used 672 CPU seconds.

The routed block was added after these runs and timed on its own later the same day, once with the flow's NUM_CORES at 8 and once at 2, pinned with `taskset -c 6,7`. The routed check is part of the library's sign-off run once the block exists, and was timed alone with `--only routed` on eight cores.

| Stage | Command | CPU (s) | Wall, 8 cores (s) | Wall, 2 cores (s) |
|---|---|---|---|---|
| Routed block | `make block` | 73.8 | 51.3 | 47.2 |
| Routed check | `signoff run signoff/wutrack.toml --only routed` | 30.7 | 16.4 | not run |

The two-core flow used 50.5 CPU seconds. The whole of CI takes about 8 minutes on two cores today, the routed block included. `.ci/run` adds the apt-get update and install of make, which took about 10 s on this machine.

A whole `.ci/run` of commit c339756, which added wu_ac2_1, the kit builds, the sequence tests and the two fault entries, took 7 min 46 s of wall time and 19.6 CPU minutes on the eight cores of this machine, from a fresh clone with an empty HOME. It was not timed stage by stage, and not on two cores.

A whole `.ci/run` of commit 527721d, which added wu_c2_2, sg13g2_nand2_2 in the kit reference, the margins run (about 30 CPU seconds for three cells) and the drive test, took 8 min 51 s of wall time and 27.2 CPU minutes on eight cores, from a fresh clone with an empty HOME. Its unit tests took 103 s of wall time on eight cores, most of it the sequence test of five netlists.

`make stfb-sizing`, which `make test` runs after the unit tests, adds the STFB schematic benches. On 2026-12-22, on eight cores, the hand-over bench took 121 s of wall time and 8.5 CPU minutes, and the ring bench with its throughput and wire study 124 s and 12.7 CPU minutes (both timed with GNU time on their own). That is about 21 CPU minutes, where the projection below allowed 15 for all the ring, idle-hold and charge-sharing benches of Release 2, so the bench stop times and the wire grid are now levers too.

A whole `.ci/run` of commit 8ee3f78, the first with `make stfb-sizing` in `make test`, took 12 min 2 s of wall time and 49.7 CPU minutes on eight cores, from a fresh clone with an empty HOME. It was not run on two cores; at that CPU time it would take about 25 minutes there if both cores stayed busy.

One ngspice session of wu_c2_1 (4 arc copies on the 5 by 5 grid, one corner) takes 17 to 19 CPU seconds on one core. The kit reference cells run on all seven of the kit's points and two more loads (63 points), so a session of sg13g2_o21ai_1, with 10 arc copies, takes 74 CPU seconds at tt and ff. At ss it took 199 CPU seconds, because the first attempt did not settle within its hold time at the greatest load and the session ran again with the holds doubled. sg13g2_nor2_1 at ss ran twice for the same reason. That o21ai session at ss is the long pole of the kit reference on two cores.

wu_wchb_buf is the first cell whose characterisation costs more than the kit reference. On 2026-12-23, on its extracted netlist with four worker processes, `python -m wutrack.timing.characterise wu_wchb_buf` took 614 CPU seconds at tt, 1010 at ss and 612 at ff, about 37 CPU minutes, where the projection below allowed 9. Its ten input-output pairs come to 38 input edges over the reachable states, each on the 5 by 5 grid, and about 400 CPU seconds at ss are LACK_B rises run again with longer holds. Its kit build, kitbuild_wchb, took 899 CPU seconds at tt on the kit's grid. Its keeper margins add about 214 CPU seconds to `make margins`, and its unit tests about 35 CPU seconds. Two levers are open: declaring L0 and L1 exclusive, which would drop 20 of the 38 edges but needs a restriction in the function file and in the logic check, and characterising the kit builds on the library's grid, which took 456 CPU seconds for kitbuild_wchb with the same datasheet figures.

A whole `.ci/run` of commit 3e8cf1a, which added wu_wchb_buf, its kit build, margins and unit tests and two wu_wchb_buf stages in the routed block, took 25 min 48 s of wall time and 104.2 CPU minutes on eight cores, from a fresh clone with an empty HOME. It was not run on two cores; at that CPU time it would take about 52 minutes there if both cores stayed busy, close to the 60-minute limit, so the levers above are needed before Release 2 adds its cells.

## Projection through Release 3

The projection scales the measured wu_c2_1 session by arc copies and transistor count. The copy counts are estimates from each cell's planned function, not from runs, and the bench and Monte Carlo figures are estimates until those benches exist.

| Stage | CPU minutes now | Through Release 3 (estimate) | Basis |
|---|---|---|---|
| Install, draw, LEF, extract | 0.3 | 1 | about 14 cells and 6 kit cells at a second each |
| Characterisation of the library | 1.0 | 66 | C-elements (wu_c2_1, wu_c2_2, wu_ac2_1) at 1 minute each, wu_c3_1 and wu_mutex2 at 2, wu_srst at 5, the WCHB buffers at 9 each, wu_stfb_buf and wu_stfb_init at 7 each, wu_stfb_fork at 10 and wu_stfb_xor2 at 13, all three corners |
| Kit reference and kit builds | 9.5 | 11 | the measured figure, with sg13g2_nand2_2 and the asymmetric kit build added |
| Routed block | 1.7 | 4 | the measured flow and routed check, for a block about three times larger |
| Sign-off runs, both configurations | 0.9 | 12 | the arcs check grows with the cells, about 9 times today |
| Ring, idle-hold and charge-sharing benches, 20 Monte Carlo samples | 0 | 15 | the plan's estimate |
| Fault entries | 0 | 4 | 7 entries, each a redraw and re-extraction of one cell, plus a bench run for the spec faults |
| Unit tests and margins | 0.2 | 6 | the plan's estimate |
| Total | 13.6 | 119 | |

119 CPU minutes is 60 minutes on two cores only if every stage keeps both cores busy, so Release 3 does not fit as projected. These levers are measured or can be measured before Release 2 starts:

- The kit reference grid. Its 63 points could go to the library's 25 plus the two added loads (35 points), which would cut about 4 CPU minutes, if the reference check still holds its 10% median.
- The retry at ss. A session that does not settle runs again whole. Hold times scaled to the corner's drive would save about 2 CPU minutes on the kit cells today and about a third of the ss cost of every cell later.
- The STFB load index. Single-track pins sweep from the least to the greatest rail load (2 fF and 20 fF of wire plus pins), so their sessions are far shorter than a 0.3 pF load would make them. The estimate above does not take that into account.
- The pool. Characterisation of the library and of the kit reference run as two make targets one after the other. Run as one pool, the long o21ai session at ss would overlap the library's sessions.

The figures above are replaced by measurements as each cell lands.
