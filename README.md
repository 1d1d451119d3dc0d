# Wutrack

Wutrack is a library of asynchronous handshake cells for IHP SG13G2: C-elements, weak-condition half buffers, single-rail to single-track converters and the Single-Track Full-Buffer (STFB) stages of the Async1 test chip. Every cell is a row cell on the kit's CoreSite, 3.78 um high with VDD and VSS on Metal1 rails, so it drops into rows beside sg13g2_stdcell and shares their fill and power grid. All devices are sg13_lv_nmos and sg13_lv_pmos at 1.2 V.

Each cell is built from source. A hand-written CDL schematic states the circuit, and a short Python stick description places its transistors and wires on the row template. The generator draws every polygon with gdstk from a rule table whose entries carry the rule names of the kit's DRC deck, and it measures the row template (height, rails, wells, implants and ties) from the kit's own sg13g2_inv_1. The LEF abstract is written from the drawn GDS.

## Quick start

The LEF abstracts (lef/), the Liberty files (lib/) and the Verilog models (verilog/) are committed, and the layouts are drawn from source. To get every view that a block needs, draw the layouts:

    make views

This needs Python 3.11 or later with access to PyPI, which fills the virtual environment `.venv` with gdstk, klayout, numpy and pytest, and the IHP SG13G2 kit under `PDK_ROOT`. It writes build/gds/CELL.gds and build/lef/CELL.lef, and the LEF equals the committed one. On a fresh clone of 2026-12-23 it took 29 s. You need the full `make` (extraction, characterisation, the routed block and the keeper margins, about 10 minutes on eight cores) only after you change a cell.

examples/pipeline holds a small block of your own as it would be set up: three wu_wchb_buf stages, a wu_c2_1 join and a wu_ac2_1 done flag with kit inverters and buffers (pipeline.v), its SDC, and a config.mk for OpenROAD-flow-scripts that takes the committed LEF and Liberty and the GDS of `make views`. Run it with

    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/examples/pipeline/config.mk WORK_HOME=$PWD/build/example

On 2026-12-23 a fresh clone with only `make views` run took this block through the flow to 6_final.gds in 71 s on four cores, with an empty detailed-route DRC report, and its final netlist compiled under Icarus with the models below. The kit's KLayout DRC was not run on that GDS.

## Cells

| Cell | Function | Sites | Area (um²) | Views |
|---|---|---|---|---|
| wu_c2_1 | Muller C-element with a weak keeper, drive 1 | 6 | 10.886 | CDL, layout, LEF, Liberty at tt, ss and ff, Verilog, datasheet |
| wu_c2_2 | Muller C-element with a weak keeper, drive 2 | 9 | 16.330 | CDL, layout, LEF, Liberty at tt, ss and ff, Verilog, datasheet |
| wu_ac2_1 | Asymmetric C-element, plus input on A only, drive 1 | 6 | 10.886 | CDL, layout, LEF, Liberty at tt, ss and ff, Verilog, datasheet |
| wu_wchb_buf | Dual-rail weak-condition half buffer with an active-low clear, drive 1 | 19 | 34.474 | CDL, layout, LEF, Liberty at tt, ss and ff, Verilog, datasheet |

The areas are the lvs figures `CELL.area_um2` of `signoff run signoff/wutrack.toml`, run on 2026-12-23. wu_srst is drawn but not in the library yet (see below). Every other cell of the plan (wu_wchb_init, the STFB stages and the cells of later releases) is not drawn yet, and each has its row in signoff/pending.

Each cell's datasheet in doc/datasheets gives its ports with their capacitance, a state table, every arc at tt, ss and ff, its width, height and max load, and a layout picture with the pin names and a 1 um scale bar, and sets it beside the kit.

### wu_c2_1

| Port | Direction | Function |
|---|---|---|
| A, B | input | C-element inputs |
| Y | output | rises when A and B are high, falls when both are low, holds otherwise |
| VDD, VSS | supply | Metal1 rails |

The keeper is 0.15 um wide and 0.59 um long. doc/margins.md gives its current ratio against each stack and the switching times at the skewed corners, and doc/datasheets/wu_c2_1.md sets its delays, transitions, input capacitance, energy and leakage beside sg13g2_nand2_1, sg13g2_nor2_1 and the C-element built from kit cells.

At the typical corner, with the datasheet's input transition of 96.6 ps and load of 23.4 fF, wu_c2_1 rises in 171.2 ps and falls in 198.8 ps. The C-element of kit cells, nand2(nand2(A, B), o21ai(A, B, Y)), rises in 167.4 ps and falls in 266.0 ps on 23.59 um². These figures are from the `make update` run of 2026-12-24, which wrote the committed datasheet.

### wu_c2_2

wu_c2_2 has the ports and function of wu_c2_1 with twice its drive. The output inverter is sized like sg13g2_inv_2 (two fingers of 1.12 and 0.74 um), and each stack is two fingers in parallel of 0.89 um PMOS and 0.74 um NMOS devices. The keeper is that of wu_c2_1. The stacks are sized so that, at the kit's middle input transition (329.4 ps), wu_c2_2 with twice the middle load (129.6 fF) is no slower on any arc than wu_c2_1 with the middle load. tests/test_drive.py checks this on the extracted cells at tt. On the run of 2026-12-22 the ratios were 0.992 (A falling), 0.966 (A rising), 0.876 (B falling) and 0.918 (B rising).

The cell is nine sites wide, not the seven that the plan aimed at. Two stack fingers, the keeper and a two-finger inverter need six contact columns in each row, which come to 4.21 um with the 0.59 um keeper. Folding the stacks also leaves three nets to cross the channel between the rows, and the channel has room for only two rows of Metal1. So the A gates are joined by poly above the PMOS row and the B gates below the NMOS row, where the rows leave room for a 0.13 um poly line. That poly limits the PMOS fingers to 0.89 um. doc/datasheets/wu_c2_2.md sets the cell beside sg13g2_nand2_2 and the C-element of kit cells.

At the datasheet's point, wu_c2_2 rises in 124.6 ps and falls in 158.1 ps on 16.33 um², against 171.2 ps and 198.8 ps for wu_c2_1. sg13g2_nand2_2 rises in 87.7 ps and falls in 107.0 ps on 10.89 um². These figures are from the `make update` run of 2026-12-24, in doc/datasheets/wu_c2_2.md.

### wu_ac2_1

| Port | Direction | Function |
|---|---|---|
| A | input | plus input, needed for Y to rise and ignored for Y to fall |
| B | input | Y rises when A and B are high, falls when B is low |
| Y | output | holds otherwise |
| VDD, VSS | supply | Metal1 rails |

The N stack holds A and B in series, and B alone pulls the state node up through two series devices, so each side fights the same keeper as in wu_c2_1. Because A is missing from the pull-up, swapping A and B changes both the transistor netlist and the function. Two faults in signoff/wutrack.toml show this: a swap in the stick description alone fails lvs, and a swap in both the stick description and the schematic fails logic.

At the datasheet's point, wu_ac2_1 rises in 169.1 ps and falls in 208.6 ps on 10.89 um². The asymmetric C-element of kit cells, inv(o21ai(A, Y, B)), rises in 179.8 ps and falls in 144.8 ps on 14.52 um². These figures are from the same run, in doc/datasheets/wu_ac2_1.md.

### wu_wchb_buf

| Port | Direction | Function |
|---|---|---|
| L0, L1 | input | dual-rail data in |
| RACK_B | input | acknowledge from the receiver, low when it has taken the data |
| RESET_B | input | clears the buffer while low |
| R0, R1 | output | dual-rail data out: Ri rises when Li and RACK_B are high, falls when both are low, holds otherwise |
| LACK_B | output | acknowledge to the sender, the NOR of R0 and R1 |
| VDD, VSS | supply | Metal1 rails |

Each rail is an inverting C-element of its input rail and RACK_B, with the keeper of wu_c2_1, followed by an inverter sized like sg13g2_inv_1. LACK_B is a NOR sized like sg13g2_nor2_1. While RESET_B is low, a series device in each NMOS stack cuts the stack and a 0.74 um PMOS pulls each state node high, so the buffer is empty with R0 and R1 low and LACK_B high, and only the keeper resists the clear. The cell expects a dual-rail code on its inputs: L0 and L1 are never high together. The function file and signoff/wutrack.toml state this (`legal = "!(L0 & L1)"`), so neither the characteriser nor the logic check drives both rails high, and the Liberty holds no arc from a state with both rails set.

The cell is 19 sites (34.47 um²), inside the specification's bound of 39.92 um² but three sites above the 16 that the plan aimed at. Its 24 devices need twelve gate columns, two of them 0.59 um keepers, and two breaks in the diffusion. In one row of columns the cell's connections form a ring (stack 0, X0, inverter 0, R0, NOR, R1, inverter 1, X1, stack 1, and RACK_B and RESET_B back to stack 0), and no Metal1 or GatPoly path passes an inverter-and-keeper group or the NOR. So R0 runs from its inverter to the NOR on one Metal2 wire over the PMOS row, which the LEF lists as an obstruction. It is the only Metal2 in the library. RACK_B is joined by poly above the PMOS row and RESET_B by poly below the NMOS row. doc/design_review.rst records the review of this change.

doc/margins.md gives the keeper fights of both state nodes and the clear: the least current ratio is 2.782 (rise, fs, 1.32 V, −40 °C), and the clear PMOS carries at least 3.711 times the keeper's current. tests/test_wchb.py runs the extracted cell at tt through seventeen four-phase hand-overs from a behavioural sender and receiver, with three resets in the middle of hand-overs. It checks that no token is lost or doubled, that LACK_B follows the rails within 150 ps, that the clear settles within 400 ps, and that the cell draws at most 10 uA while RESET_B is low with an input rail and RACK_B high, which a copy with a stack's reset device tied on exceeds at about 100 uA.

At the datasheet's point the slowest arc into R0 or R1 takes 211.7 ps rising (L0) and 218.9 ps falling (L0), and LACK_B rises in 436.8 ps (from RACK_B) and falls in 348.8 ps (from RESET_B). The mean energy of an output transition is 9.06 fJ and the mean leakage 431.1 pW. The same buffer of kit cells without reset, two C-elements nand2(nand2(A, B), o21ai(A, B, Y)) and sg13g2_nor2_1, takes 172.2 and 275.9 ps from L0 to R0, 533.6 and 306.6 ps from RACK_B to LACK_B and 9.43 fJ on 54.43 um². These figures are from the `make update` run of 2026-12-24, which wrote doc/datasheets/wu_wchb_buf.md; that page lists every arc.

### wu_srst

wu_srst converts single-rail data D with a four-phase REQ and ACK into one token on a single-track rail, R0 for D low and R1 for D high. Its driver and rail keeper are those of the STFB stages (doc/stfb_sizing.md), REQ reaches the stacks through two gates, and a sent flag, cleared one gate after the buffered REQ has cut the stacks, lets one token out for each request. The flag's pull-up is 0.50/0.40 um, strong enough to raise the flag within the shortest rail pulse that a receiver leaves at the five corners of the limits file. At sf with 1.08 V and −40 °C it is not, and with the least rail load wu_srst sends a second token for one request. With 0.15/0.40, the first drawn size, the extracted cell sent a new token every 0.52 ns from one request (doc/design_review.rst). It is drawn on 58 sites (105.24 um²) and was clean in the kit's DRC, in LVS and in abutment in a `signoff run --only drc,lvs,lef,abutment,original` of a configuration that holds it alone (2026-12-23), but it is not a cell of the library yet, so no LEF, Liberty, Verilog or datasheet of it is committed.

| Port | Direction | Function |
|---|---|---|
| D | input | single-rail data, stable while REQ is high |
| REQ | input | four-phase request |
| RESET_B | input | clears both rails, turns the driver off, forgets a sent token and holds ACK low while low |
| ACK | output | rises once the receiver has pulled the sent rail low, falls after REQ falls |
| R0, R1 | inout | single-track rails |
| VDD, VSS | supply | Metal1 rails |

In Liberty a rail is an inout pin with `function : "RESET_B"` and `three_state : "RESET_B & S0"`, where S0 and S1 are internal pins, and its load index runs from the least to the greatest rail load (3.4 to 21.4 fF). The Verilog model drives a rail where three_state is false and leaves it at z otherwise. doc/design_review.rst records how the sign-off checks read these views. benches/single_track_handover.sp sends requests through wu_srst into three wu_stfb_buf stages with both rail loads, REQ at the least and greatest transition and a reset in the middle of a hand-over. In a `signoff run` of 2026-12-23 with wu_srst added to the library's configuration, the bench ran on the extracted wu_srst and the bench's schematic copy of wu_stfb_buf, and gave no token error at any of the five corners; the acknowledge pulled the greatest load at least 18.71% of VDD below the keeper's trip point (fs, 1.08 V, 125 °C; the limit is 10%). At ff with 1.32 V and 125 °C, outside those five corners, the same bench fails: with the greatest rail load the acknowledge leaves the rail near the keeper's trip point, and the receiver sends a second token for one request. The same run found what still keeps wu_srst out of the library, which the pending row library:wu_srst lists: the liberty check requires three_state_disable arcs from RESET_B rising, which the characteriser does not measure yet, and in the routed block the cell's lowest Metal2 track, 0.21 um above its bottom edge, came 0.065 um from the Metal2 of the power grid's via stack under a TopMetal1 strap. Its rail keeper fights are not in the margins run yet either.

### STFB stages

wu_stfb_buf and wu_stfb_init exist as schematics only (cells/wu_stfb_buf and cells/wu_stfb_init), with no layout yet. doc/stfb_sizing.md gives their circuit, every device size with its reason, the two rail loads, the acknowledge pulse at every corner and the ring's limits, from `make stfb-sizing`, and the ring's throughput curve and longest wire, from `make study`. doc/stfb/handover.md and doc/stfb/ring.md hold every figure of the two benches that `make stfb-sizing` runs, and the rebuilt check of `signoff run` holds them equal to a fresh run.

## Timing views

The Liberty files in lib/ are characterised by `python -m wutrack.timing.characterise --project`, which `make` runs, with ngspice 45 on the netlist that `signoff extract` writes, never on the schematic.

| File | Corner | Process | VDD | Temperature |
|---|---|---|---|---|
| lib/wutrack_typ_1p20V_25C.lib | tt | mos_tt | 1.20 V | 25 °C |
| lib/wutrack_slow_1p08V_125C.lib | ss | mos_ss | 1.08 V | 125 °C |
| lib/wutrack_fast_1p32V_m40C.lib | ff | mos_ff | 1.32 V | −40 °C |

The units and thresholds are the kit's (ns, pF, 50% delay, 20% and 80% slew). The tables are 5 by 5, on points 1, 2, 4, 6 and 7 of the kit's seven input transitions and loads, so every entry is also a point of the kit's tables. Each deck drives the input with a straight ramp whose 20% to 80% time is the table's transition. A cell that holds state has an arc from each stable state that an input edge leaves, and its delay is taken from the side state that gives the slowest response. A C-element is written with a `statetable` and an output pin with `internal_node` and `state_function`, because `function` on a state node stops the flow's synthesis step. A cell with two state nodes (wu_wchb_buf) has one `statetable` over both, joined from the two nodes' tables, and an output that reads both nodes (LACK_B) has `state_function` alone.

The characteriser runs the library, the kit reference cells and the kit builds in one pool of worker processes, one ngspice session a worker. For each cell and corner:

| Step | What it does |
|---|---|
| Screen | One session drives a copy of the cell for every input edge from every stable state into its state, through the shortest legal input sequence (inputs change together only where no order decides the state), and measures every copy at one grid point, the kit's fourth input transition and load (329.4 ps, 64.8 fF), and again at the same input transition and the least load (1 fF). It gives each pin's capacitance and the fastest output transition at both loads. A second deck gives the leakage of every stable state at its operating point. |
| Sweep | The copies whose delay at the screening point lies within 2% of the slowest side state of any of their arcs run over the whole grid, each started in its state from initial conditions on its outputs, 0.2 ns before the edge. A copy whose delay or transition there differs from the screened one by more than 2.5% or 1 ps, or that does not settle when started (an internal node that its outputs do not set may start in another state), is swept again from its preset. |
| Choose | At each grid point the side state with the greatest delay gives the arc's delay, transition and energy. Side states within 1% of it count as equal and the first in the function's order is taken, so that a small numerical change cannot swap them. |
| Hold | After each edge the deck runs for (1 ns + 30 ns/pF × load) × 1.5, scaled by the ratio of sg13g2_inv_1's transitions at the corner to those at tt in the kit's Liberty. A copy whose output is off its rail by more than 2% as the edge begins or at the end, or whose supply still draws more than 100 nA plus half the end state's leakage, runs again alone with twice the hold, then four times; the rest of its session is kept. |
| Energy | The supply charge from the edge to the end of the hold, less the leakage over that time, times VDD, less C·V² for each output that rises, split evenly over the outputs that the edge moves. |
| Step | Up to the kit's second load (23.4 fF) the largest time step is an eighth of the fastest output transition, read on the line through the screened figures at the least load and at the screening point, and no more than 10 ps (wu_wchb_buf at ff takes 2.0 ps at the least load in the `make update` run of 2026-12-24). Above 23.4 fF it is a hundredth of the hold, and no more than an eighth of the fastest output transition at the screening point scaled to the load, nor less than 10 ps. A deck that moves a single-track rail keeps 10 ps. ngspice runs with KLU and a truncation tolerance of 1. |

A cell's input vectors are only those that its function file allows: wu_wchb_buf's `legal` states the dual-rail code, so no deck drives L0 and L1 high together. Each cell's JSON in build/char records the copies swept, any copy swept from its preset or run again, and the CPU seconds that it took.

verilog/CELL.v is written from the typical Liberty. A UDP holds each state node, and each `specify` delay is the table entry at the second input transition (96.6 ps) and the second load (23.4 fF), the point that the datasheets quote.

The kit cells of signoff/kitref.toml (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nand2_2, sg13g2_nor2_1 and sg13g2_o21ai_1) are characterised by the same code into build/kitref (never committed), on all seven of the kit's points and two more loads. `signoff run signoff/kitref.toml` compares those tables with the kit's own. The same functions built from kit cells, which the datasheets quote, are wrapped in kitbuild/ and characterised by the same code at tt, at the datasheet's point and the screening point only. kitbuild/datasheets.toml lists their parts and what each datasheet sets its cell beside.

## Setting up

You need the IHP SG13G2 kit under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME`, ngspice 45, Magic, Netgen and KLayout, and the `signoff` command installed on the machine. Python 3.11 or later builds a virtual environment in `.venv` with gdstk, klayout, numpy and pytest from PyPI.

| Command | What it does |
|---|---|
| `make` | Installs the `wutrack` package into `.venv`, draws every cell into build/gds, writes its LEF, extracts it with `signoff extract`, characterises it at three corners with the kit reference cells and kit builds in one pool, writes Liberty, Verilog and datasheets into build/, routes the block and runs the keeper margins |
| `make views` | Draws every cell into build/gds and writes its LEF into build/lef, which takes seconds |
| `make block` | Places and routes the block of block/ with OpenROAD-flow-scripts into build/block |
| `make update` | Runs `make` and `make stfb-sizing` and copies the LEF, Liberty, Verilog, datasheets, keeper margins and STFB bench pages just built over the committed ones |
| `make test` | Runs `make`, the unit tests, `make stfb-sizing`, then `signoff run signoff/wutrack.toml` and `signoff run signoff/kitref.toml` side by side, prints both reports and signoff/pending |
| `make unit` | Runs `make`, then each file of tests/ in its own pytest process, side by side over the cores (`make unit-test_characterise` runs one file) |
| `make margins` | Runs every keeper fight of the extracted C-elements at tt and at the skewed corners and writes build/margins/margins.md; part of `make` |
| `make stfb-sizing` | Runs the STFB schematic benches at tt, ss, ff and the four skewed corners: the hand-over of every pairing of rail loads and the 9-stage ring with its limits, into build/stfb; part of `make test` |
| `make study` | Runs the STFB ring studies, which gate nothing, into build/stfb/ring_study.md. These are the throughput against token count at tt with its hand count, and the longest Metal2 wire at every corner; not part of `make test` |
| `make keeper` | Runs the keeper fights of wu_c2_1 and wu_ac2_1, and of one rail of wu_wchb_buf with its clear, on the schematic's devices alone, the second simulation of the margins tests |

Pins sit on the Metal2 tracks of the technology LEF (every 0.48 um), each with a Via1 landing. The platform's make_tracks.tcl lays its Metal2 routing tracks every 0.42 um instead, so at most sites the router reaches a pin off its own track. Committed LEF, Liberty, Verilog, datasheets, doc/margins.md and the STFB bench pages in doc/stfb must equal the ones just built (Liberty figures within 1% or 0.5 ps), and `signoff run` checks that. After you change a cell, run `make update` and commit the views with the source.

## Using the library in OpenROAD-flow-scripts

The cells place and route with the kit's own on the ihp-sg13g2 platform. Add the library's views to your design's config.mk, as examples/pipeline/config.mk does:

| Variable | Value |
|---|---|
| ADDITIONAL_LEFS | lef/CELL.lef of every cell that you use |
| ADDITIONAL_GDS | build/gds/CELL.gds of the same cells, from `make views` |
| ADDITIONAL_TYP_LIBS | lib/wutrack_typ_1p20V_25C.lib |
| ADDITIONAL_SLOW_LIBS | lib/wutrack_slow_1p08V_125C.lib |
| ADDITIONAL_FAST_LIBS | lib/wutrack_fast_1p32V_m40C.lib |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 |
| DIE_AREA, CORE_AREA | a fixed floorplan, for example `0 0 100 100` and `20 20 80 80` |

Set FILL_CELLS to the fill cells alone, because the platform's default list adds the decap cells, which break M1.b. On this platform, ADDITIONAL_LIBS does not reach the flow's LIB_FILES, so use the three corner variables instead. Instantiate the cells by name in your Verilog. Synthesis keeps them as instances, because the flow reads every Liberty cell as a black box.

A small block needs a fixed floorplan. With `CORE_UTILIZATION = 30` a block of a few cells gets a core so narrow that the platform's power grid stops in 2_4_floorplan_pdn with `[ERROR PDN-0185] Insufficient width (23.52 um) to add straps on layer TopMetal1`. A core of 60 um inside a 100 um die works, because the platform's power ring needs 20 um around the core.

The Liberty files hold every cell of the library. When your ADDITIONAL_LEFS lists only the cells that you use, the flow prints `[WARNING ORD-2056] The following 1 liberty cell(s) do not have LEF masters and will be marked as dont-use` for the others (wu_c2_2 in the example). The warning is harmless, because synthesis never picks a Wutrack cell by itself.

block/config.mk does the same for the library's own routed block, a six-stage four-phase Muller pipeline of wu_c2_1 whose last stage, which drives the outputs and the flag, is wu_c2_2, with sg13g2_inv_1 and sg13g2_nand2_1 and a done flag of wu_ac2_1, beside a two-stage dual-rail pipeline of wu_wchb_buf (block/wutrack_block.v). It takes the LEF, Liberty and GDS just built in build/, which the rebuilt check holds equal to the committed views. It sizes the die at 150 um square with a 110 um core 20 um inside it. `make block` runs the flow into build/block, never into the flow's own folders:

    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/block/config.mk WORK_HOME=$PWD/build/block

The flow's own `make lvs` fails as installed, so the block's DRC and LVS are left to the routed check of `signoff run`, which passed on the run of 2026-12-23 with zero KLayout DRC violations and all 180 devices matched in LVS.

### Timing the handshake loops

A handshake pipeline has no clock, and every stage closes a loop with its neighbour through the acknowledge. Give the ports a virtual clock, then cut each loop at a named arc with sdc/wutrack_loops.tcl, which your SDC sources:

    source $::env(WUTRACK_ROOT)/sdc/wutrack_loops.tcl
    wutrack_cut_wchb
    wutrack_cut_c [get_cells {stage0 stage1}] B

Export WUTRACK_ROOT in your config.mk, because the flow copies the SDC into its results folder before it reads it. The procedures are:

| Procedure | Cuts | Left timed |
|---|---|---|
| `wutrack_cut_wchb` | RACK_B to R0 and R1 of every wu_wchb_buf | the forward chain L to R, the data to acknowledge arcs L to LACK_B and the acknowledge chain RACK_B to LACK_B |
| `wutrack_cut_c cells pin` | pin to Y of the listed C-elements | the other input's arcs |
| `wutrack_report_untimed` | nothing | lists every arc that OpenSTA cut by itself, beside the cuts above |

The arcs that a cut removes (RACK_B to R of a half buffer, the acknowledge input of a C-element) are not timed in that run. In a Muller pipeline of C-elements both chains run through the same two arcs of each stage, so the forward chain is timed with the acknowledge inputs cut (block/wutrack_block.sdc) and the acknowledge chain needs a second run with the request inputs cut. The recipe gives no cycle time, which is the sum of the four transitions around one loop.

The OpenSTA on this machine (3.1.0, also inside OpenROAD) breaks every loop by itself while it levelizes the graph, and it does so without regard to `set_disable_timing`. The recipe's cuts therefore come on top of its own, and an arc that it picks stays untimed whatever the SDC says. Call `wutrack_report_untimed` after reading the SDC to see which. In the routed block, the forward and acknowledge chains of the half buffers and the forward chain of the Muller pipeline are timed, and OpenSTA leaves buffer1's L0 to LACK_B arc untimed. In the three stages of examples/pipeline it cuts the middle stage's RACK_B to LACK_B arc as well, so the acknowledge chain there is untimed (tests/test_block.py keeps that case as a listed miss). tests/test_block.py runs OpenSTA on the routed block and checks that a forward and an acknowledge path are reported with a delay on every library arc, that every loop holds one of the recipe's cuts, and that the SDC without the cuts leaves all seven loops uncut.

### Simulating the models

verilog/CELL.v holds a UDP for each state node and a `specify` block. Icarus Verilog applies the specify delays only with `-gspecify`, for example on the example's routed netlist with the kit's models:

    iverilog -gspecify -o pipeline.vvp $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
      verilog/wu_wchb_buf.v verilog/wu_c2_1.v verilog/wu_ac2_1.v your_testbench.v 6_final.v

Icarus prints a warning for each timing check and each `ifnone` path of the kit's models, which it does not support.

## Sign-off

The library is signed off by `signoff`, a command installed on the machine and not part of this repository. `signoff run signoff/wutrack.toml` checks the kit's DRC on each cell and on abutted cells, LVS against the schematic, extraction, the LEF against the layout, that no cell equals a kit cell, the logic, Liberty and timing arcs against its own ngspice runs on the extracted netlist at the corners of the limits file, DRC and LVS of the routed block, and the locked specification in signoff/wutrack.limits.toml. The logic check runs at all five corners of the limits file: the three with Liberty, and fs at 1.08 V and 125 °C and sf at 1.32 V and −40 °C, where the single-track fights are thinnest. `signoff run signoff/kitref.toml` holds the characteriser to the kit's own Liberty tables: on the run of 2026-12-24 that followed the light-load step, the median error of the kit reference cells' delays and transitions was 4.7% at tt, 4.0% at ss and 4.7% at ff, against a limit of 10%, and sg13g2_inv_1 was furthest from the kit at each corner (6.2%, 5.0% and 5.8%). Only a last line of `SIGNOFF PASS` means signed off. While anything is still open the verdict is `SIGNOFF OPEN`, and every open item stands in signoff/pending with its reason and the release that closes it. `make test` fails when either verdict is `SIGNOFF FAIL`.

## Repository

| Path | Contents |
|---|---|
| cells/CELL/ | the CDL schematic, stick description, function and datasheet text of each cell |
| block/ | the routed block: netlist, SDC and the flow's config.mk |
| sdc/ | the loop recipe for handshake timing |
| examples/ | a user's block with its config.mk |
| kitbuild/ | the kit-cell builds of the library's functions, and the references of each datasheet |
| wutrack/ | the generator: kit files, CDL reading and ngspice runs at the top; layout/ (template, rule table, drawing, LEF, picture), timing/ (function models, characterisation decks, sessions and tables, Liberty, Verilog, datasheets) and benches/ (keeper margins, STFB hand-over and ring, wu_wchb_buf hand-over), layout/ and timing/ import only from the top, and benches/ from the top and timing/ |
| lef/ | committed LEF abstracts |
| lib/ | committed Liberty at three corners |
| verilog/ | committed Verilog models |
| benches/ | ngspice benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, the keeper margins, the STFB sizing with its bench pages (doc/stfb), the CI budget (doc/ci_budget.md) and the datasheets (doc/datasheets) |
| tests/ | unit tests, with inputs written here in tests/cases, files from elsewhere in tests/fixtures, and the patches of the fault entries (deliberate test bugs) in tests/faults |
