Design review
=============

The plan of the library was reviewed before any cell was drawn, and each fault that a reviewer could show with a concrete case was fixed in the plan. The first table restates those findings. The second holds the cases of a second review of the plan, which were found by reading the plan and the specification without simulation. A row names the test or run that covers it, or the issue or pending row that will.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 32 8 34 26

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A C-element Liberty with ``function : "IQ"`` stops the flow's ``read_liberty -unit_delay -wb -ignore_miss_func`` with "Can't resolve wire name IQ".
     - high
     - Write ``internal_node`` and ``state_function`` without ``function``.
     - ``tests/test_liberty.py`` runs both ``read_liberty`` lines and OpenSTA on every Liberty file, and shows that a copy with ``function`` added fails the synthesis line. The liberty and logic checks of ``signoff run`` pass on wu_c2_1 at every corner. The routed block (``make block``) runs the flow's synthesis on the library's Liberty files, and ``signoff run`` checks it in routed.
   * - One patch that swaps A and B of wu_ac2_1 in both layout and schematic leaves LVS passing, so a fault that must fail LVS is never caught.
     - high
     - Two faults: a layout-only swap that must fail lvs, and a swap of both views that must fail logic.
     - The ``[[fault]]`` entries ac2_swap_ab_layout (tests/faults/ac2_swap_ab_layout.patch, must fail lvs) and ac2_swap_ab (tests/faults/ac2_swap_ab.patch, must fail logic) in signoff/wutrack.toml, each redrawing and re-extracting wu_ac2_1 alone, caught by the faults check of ``signoff run``.
   * - One sg13g2_o21ai_1 and one sg13g2_nand2_1 hold no state, so the planned kit C-element was not a C-element.
     - medium
     - Compare with nand2(nand2(A, B), o21ai(A, B, Y)), 23.59 um². The area goals stay as the specification's bounds.
     - ``tests/test_sequences.py`` simulates the kit build on the extracted kit cells at tt through every sequence of four input vectors from each stable state and checks Y after each. doc/datasheets/wu_c2_1.md sets wu_c2_1 beside it.
   * - Characterisation at the kit's 7 by 7 grid and a 2 ps step costs several times the CI budget.
     - medium
     - A 5 by 5 grid from the kit's indices, a 10 ps largest step, stop times set by the settled output.
     - doc/ci_budget.md, from a stage-by-stage run of a fresh clone.
   * - The technology LEF has no SITE, so the site width could not be found there.
     - medium
     - Read CoreSite from sg13g2_stdcell.lef and check it against the prBoundary of sg13g2_inv_1 and the platform's copy.
     - ``tests/test_template.py``: the site, cell size and rails agree with the kit's LEF, and the platform's LEF gives the same site.
   * - Locked rows of later releases stay open, so no release could ever be cut.
     - high
     - Every pending row names its release. A release is complete when only later releases' rows remain, and the library is tagged only when the list is empty.
     - signoff/pending, where every row names its release.
   * - An idle single-track rail floats to mid-rail within about a microsecond at a skewed hot corner.
     - high
     - A weak keeper on every single-track rail, and the locked idle_hold row.
     - Open: pending row wutrack:spec:idle_hold. The rail keepers join the margins run with wu_srst and the STFB stages (their pending rows say so).
   * - The STFB acknowledge stayed on while the output was full, so a stage fought its sender and acted as a half buffer.
     - high
     - The acknowledge is a pulse of about three gate delays, restored when the output rises.
     - Open: the ring benches and the reset pulse width of Release 2 and 3.
   * - Reset empties every ring, and a ring that loaded nothing passed.
     - high
     - wu_stfb_init and wu_wchb_init leave a token of value D at reset. The ring figure counts positions that differ from the loaded pattern, with a rounds row.
     - Open: pending rows wutrack:spec:ring_keeps_tokens, wutrack:spec:ring_runs and fault:ring_load_cut.
   * - Ratioed fights were judged only at tt, ss and ff, where the PMOS to NMOS ratio stays within 6%; at fs it is 20% lower.
     - medium
     - Run every keeper and hand-over at mos_fs and mos_sf, hot and cold.
     - ``make margins`` (wutrack/margins.py) runs every keeper fight of wu_c2_1, wu_c2_2 and wu_ac2_1 on the extracted netlists at both skewed corners, hot and cold, and writes doc/margins.md. Hand-overs and staticizers join it with wu_srst and the STFB stages.
   * - Removing the mismatch sections stopped the Monte Carlo run instead of showing no spread.
     - low
     - Neutralise the sections with mm_ok = 0 for the no-spread case, and stop with an error only when they are not found by name.
     - Open: pending rows fault:mc_no_mismatch_spread and fault:mc_garbled_output.
   * - CI did not fit in 60 minutes through Release 3, and pooled ngspice sessions oversubscribed the cores.
     - high
     - Faults redraw and re-extract one cell, ``num_threads=1`` in the copied .spiceinit, and a measured budget.
     - ``wutrack/spice.py`` copies the .spiceinit with one thread. doc/ci_budget.md gives each stage's measured time and the projection through Release 3.
   * - A mean of 0.975 over 20 samples tolerates no failing sample, so a ring at the 2.5% target passes 20 fixed seeds only 60% of the time.
     - high
     - Size the STFB stages for about 3.4 sigma on each single-track wire, and start ``make mc`` with the seeds that signoff used.
     - Open: pending rows wutrack:spec:ring_mc_survival and study:mc_200.
   * - Five sites leave a keeper of 0.18 um at most, with a stack to keeper ratio near 2.5.
     - medium
     - wu_c2_1 takes six sites with its keeper length and ratio stated.
     - The lvs area figure of ``signoff run`` (10.886 um², six sites) and doc/margins.md (0.59 um keeper, rise ratio 3.47 at tt and 2.78 at its worst skewed corner, from ``make margins``).
   * - Eight sites of o21ai_1 and inv_1 take 14.5152 um², over the locked bound of 14.51 um².
     - medium
     - The wu_ac2_1 goal is seven sites.
     - The goal wu_ac2_1.area_um2 of ``signoff run``: wu_ac2_1 is six sites, 10.886 um².

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 32 8 34 26

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - In reset, wu_stfb_init drives R1 high while the next stage's reset transistor pulls the same wire low. Either no token loads, or supply current flows through the whole reset and the next N stack fights the device that sets S.
     - high
     - Each sender, wu_srst too, clears its own output rails in reset and wu_stfb_init sets one. No stage resets its input rails, and the N stacks are cut while RESET_B is low.
     - Not built yet: pending rows library:wu_srst, library:wu_stfb_buf and library:wu_stfb_init carry the rule.
   * - The acknowledge pulse is timed by the output wire, so a short output with a 150 fF input wire leaves the input near 0.7 V and sends a token twice, and the opposite case discharges the next token.
     - high
     - State the least and greatest rail load, size the pulse for all four combinations, and run the ring with alternating loads at every corner.
     - Not built yet: pending row wutrack:spec:ring_keeps_tokens carries the bench rule.
   * - No cell is given the rail keeper, so a wu_srst output can float down and raise ACK for a token that was never taken.
     - high
     - The sender holds the only keeper on each single-track rail, wu_srst included. The idle-hold bench adds a stalled wu_srst to wu_stfb_buf channel.
     - Not built yet: pending rows library:wu_srst and wutrack:spec:idle_hold carry the rule.
   * - The skewed-corner margin run only records ratios, so a keeper with 0.94 of its stack's current at sf passes CI.
     - medium
     - Each fight gets a least current ratio and a longest switching time, and ``make test`` fails when either is missed or the node does not switch.
     - tests/test_margins.py: a ratio of 1.99 and a time of 2.01 times tt fail, 2.0 passes; a stack cut in the extracted wu_c2_1 never switches and fails the run unless each miss is listed; the worst corner is picked in both orders; garbled, truncated and missing output fail; the ratio agrees with the schematic bench within 10%. ``make margins`` is part of ``make``, so ``make test`` fails on an unlisted miss. On the run of 2026-12-22 the least ratio was 2.78 (wu_c2_1 and wu_ac2_1, rise, fs, 1.32 V, −40 °C) and the greatest time over tt 1.27 (wu_c2_2, fall, sf, 1.08 V, 125 °C).

STFB review
-----------

One reviewer was given the requirements, the architecture, the schematics of wu_stfb_buf and wu_stfb_init and the sizing document, before its measured tables were added. Each finding came with ngspice runs of the schematics. The schematics were then changed as below, and ``make stfb-sizing`` was run again on the changed schematics.

.. list-table::
   :header-rows: 1
   :widths: 32 8 34 26

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - With a 0.6 um acknowledge pull-down, an init stage with 20 fF on its input and 2 fF on its output left the input rail at 0.47 V against a trip point of 0.465 V at fs, 1.08 V, 125 °C. The ring then fired one token three times.
     - high
     - The pull-down is 1.0 um, the driver three fingers, and the acknowledge pull-up of wu_stfb_init is widened for its series reset device. The hand-over now needs the rail a tenth of the supply below the trip point.
     - ``make stfb-sizing``: the hand-over of every load pairing at seven corners (least margin 305 mV) and the ring at seven corners (no token error); tests/test_handover.py for the limit.
   * - The flag that stops the set of wu_stfb_init latched too weakly, so at fs, 1.32 V, −40 °C a receiver released 0.3 ns early took the token and the stage set it again.
     - high
     - The flag is now disarmed by an NMOS stack gated by the rail itself, with a latch the stack overpowers, and it is armed only after the inverted RESET_B has cut the set stack.
     - A one-off rerun of the reviewer's early-release case at tt showed one set and one token. The ring bench releases every receiver 0.3 ns early and kept its tokens at seven corners.
   * - A supply that comes up with RESET_B held low leaves the token of wu_stfb_init out at several corners and ramps.
     - high
     - Not fixed. The sizing document states that RESET_B must be high for a few nanoseconds after the supply is up, before the loading reset. A flag with a certain power-up state is still needed.
     - Open: pending row library:wu_stfb_init.
   * - Cutting the staticizer's feedback gives a false token only at fs, 1.08 V, 125 °C, because the S restore device holds S whenever B is low.
     - medium
     - The charge-sharing bench and its fault must run at that corner.
     - Open: pending rows wutrack:spec:charge_share and fault:staticizer_cut.
   * - The drive ratio of two driver fingers over the stack was 2.7 to 4.5, below the method's 4 to 5.
     - low
     - Three fingers: 4.83 at tt, 4.10 to 6.74 over the corners.
     - The device ratios of ``make stfb-sizing``, reported without a limit.
   * - The sizing document gave the reset inverter's PMOS as 0.30/0.15 um; the schematic has 0.30/0.13 um.
     - low
     - Corrected.
     - doc/stfb_sizing.md, read against the schematic.

Metal2 in wu_wchb_buf
---------------------

The plan keeps Metal2 out of the cells. wu_wchb_buf breaks that rule for one wire, so the change went to one reviewer with the requirements and the plan. In one row of columns the buffer's connections form a ring: stack 0, X0, inverter and keeper 0, R0, the NOR, R1, inverter and keeper 1, X1, stack 1, and RACK_B and RESET_B back to stack 0. One link of the ring must therefore pass over all the others. With two Metal1 rows in the channel, no Metal1 or GatPoly path passes an inverter-and-keeper group (the X and R nets cross the channel there and fill both rows) or the NOR (LACK_B crosses the channel). The cell therefore carries R0 from its inverter to the NOR's R0 gate on one Metal2 wire over the PMOS row. It lies 0.105 um inside the cell's sides, and the LEF lists it and its Via1 as obstructions. RACK_B is joined by poly above the PMOS row over the 0.74 um reset PMOS, and RESET_B by poly below the NMOS row. The reviewer found no Metal1 and GatPoly layout of the cell, and noted that the kit's own sg13g2_sdfbbp_1 carries an internal Metal2 wire as an obstruction.

.. list-table::
   :header-rows: 1
   :widths: 32 8 34 26

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M2.a and M2.b are written once in the deck, as ``M#{met_no}.a`` with the value under ``Mn_a``. M2.c1 has no key in the values file at all, only its value in the deck's message. The rule-table test, which looks for each name and for the name with the dot changed to an underscore, fails on them.
     - medium
     - A rule entry may name its key in the values file (M2.a under Mn_a), the test matches the deck's ``#{...}`` templates, and a rule without a key takes its value from the deck's message (M2.c1, 0.05 um).
     - tests/test_rules.py: every entry against the installed deck, and M2.b at 0.20 um, M2.c1 at 0.045 um and a made-up M2.zz, which must each fail.
   * - A Via1 half off its Metal1 still connects, so LVS passes, and only V1.c1 of the deck's extra rules catches it.
     - medium
     - Each Via1 is drawn by one generator call with its own Metal1 landing of 0.21 by 0.29 um (V1.a, V1.c, V1.c1 from the table) and its Metal2 landing (M2.c, M2.c1).
     - A one-off run of ``signoff run --only drc`` on a copy of the cell whose west Via1 was moved 0.1 um off its strap without a landing failed on V1.c1, so the cell's DRC runs those rules. The product cell passes drc.
   * - The platform's make_tracks.tcl lays its Metal2 tracks every 0.42 um, not at the technology LEF's 0.48 um. From one site to the next the tracks move 0.06 um against a cell, so a pin landing on a 0.48 um track is on a routing track only at some sites, and a landing near the Metal2 wire could be left without access.
     - low
     - README states the 0.42 um routing grid. The pins of wu_wchb_buf keep their Via1 landings at least 0.27 um from the Metal2 wire, more than the 0.21 um that a router's Metal2 needs beside an obstruction, so an access point off the track still fits.
     - The routed check of ``signoff run``, on the block with two wu_wchb_buf stages.

The wu_srst probe
-----------------

Before wu_srst's views were written, ``signoff run tests/cases/srst_probe/probe.toml --only logic,liberty,arcs`` was run on a configuration of kind models that holds wu_srst's schematic (cells/wu_srst/wu_srst.cdl) with hand-written views of the plan's model: R0 and R1 as inout pins with ``function : "RESET_B"`` and ``three_state : "RESET_B & S0"`` (S0 and S1 internal pins), the sent flag F in a statetable over REQ, RESET_B, R0 and R1, ACK as ``F & !R0 & !R1``, and made-up timing figures. The files are in tests/cases/srst_probe. The runs of 2026-12-23 showed the following.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Seen
     - What it means for the views
   * - Icarus Verilog stops on the model's ``trireg`` rails ("sorry: trireg nets not supported"), so the logic check cannot compile it.
     - The Verilog model cannot hold a rail with ``trireg``.
   * - The logic check drives only D, REQ and RESET_B. It reads R0 and R1 as outputs and judges each by pulling it up and then down through about 5.7 kΩ (a conductance of 0.176 mS). The rail keeper (0.15/0.40 feedback inverter) loses to that pull, so the check sees a held rail as floating, and a model whose rail is z when undriven matches it on R0 and R1. A model with a weak keeper (``buf (weak0, weak1)`` from the rail to itself) gives a known level where the check sees a float, and fails on R0 and R1 in 10 of 25 steps.
     - An undriven rail must be z in the Verilog model and in Liberty (``three_state``), which the views of the plan already say.
   * - Because the check never drives an inout pin, the model's rails are z in every step after reset, and ACK, which reads them, is never a known level ("the model never gave ACK two known levels in 25 steps"). In the transistor run the pulls act as a receiver, and ACK rises.
     - No model of the cell alone can pass the ACK items. This is the case that the plan foresaw as a ``tool:`` row, with the hand-over bench standing in.
   * - The liberty check takes the clear in reset as a three-state enable arc. Written as a combinational arc from RESET_B to R0, it fails senses ("by the function R0 falls as RESET_B falls") and lists RESET_B fall to R0 fall as missing. It asks for the three_state_disable arcs from RESET_B rising, which the arcs check does not simulate.
     - RESET_B to R0 and R1 is written as three_state_enable (fall) and three_state_disable, and REQ to R0 and R1 as three_state_enable (rise).
   * - The arcs check finds no input sequence that shows any arc of wu_srst ("no delay of wu_srst could be simulated"), because every arc passes through a rail that its model leaves at z. Only the capacitances of REQ and RESET_B were compared.
     - The arcs of wu_srst cannot be re-simulated by ``signoff run``. The project's own characterisation must be compared once with a second simulation, and the hand-over bench stands in.

The views were then written from the characteriser's own run of wu_srst's schematic at tt (tests/cases/srst_probe/wu_srst_tt.json, written by ``python -m wutrack.timing.characterise wu_srst`` on a netlist made from the CDL, 938 CPU s) and checked in the same way on 2026-12-23, with ``signoff run --only logic,liberty,arcs`` on a configuration of kind models that holds that Liberty and Verilog.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Seen
     - What was done, or what stays open
   * - Written as three_state_enable with positive_unate, the RESET_B arcs to R0 and R1 fail senses. With non_unate the liberty check passes, and only the three_state_disable arcs from RESET_B rising are noted as left out.
     - A pin that appears in both the rail's function and its three_state gets non_unate, which is true of RESET_B (it both enables the clear and, released with REQ high, lets the driver raise the rail). The disable arcs are not measured yet.
   * - The ACK items of the logic check fail as in the first probe, since the Verilog model leaves the rails at z when nothing outside drives them.
     - Stays open under library:wu_srst until the cell enters the library, then as a ``tool:`` row with the hand-over bench standing in.
   * - The arcs check compares the leakage of the state with D and REQ high in reset: the Liberty gives 1960 pW, ngspice's operating point 930.6 pW. The characteriser walks a rail cell into each state and reads its supply 50 ns later, because its sent flag has no operating point of its own, and a floating stack node has not settled by then.
     - Open under library:wu_srst. The walked leakage must wait for the floating nodes or start from the operating point with the flag set.

wu_srst in the library
----------------------

On 2026-12-23 wu_srst was added, with its drawn layout (58 sites), to the library's configuration and to the routed block (its rails leaving the block as inout ports), and ``signoff run signoff/wutrack.toml`` judged it on its extracted netlist for the first time. It was then taken out again, because two of the items below fail and no row of the locked pending list may hold them; the pending row library:wu_srst lists them. These runs found the following.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Seen
     - What was done, or what stays open
   * - The hand-over bench on the extracted wu_srst gave 112 to 252 token errors at every corner, where the schematic gave none. A run at tt with the rails and the sent flag probed showed R0 pulsing every 0.52 ns from a single request: the flag F never set, because its pull-up, a 0.15/0.40 PMOS, could not raise F before the receiver had pulled R0 low again (F peaked at 0.29 V), and FN was pulled back up once the rail fell.
     - MPF1 became 0.50/0.40 in the CDL and the stick description. On the extracted netlist with only that device changed, 0.30/0.40 still gave 9 to 16 errors at the five corners, and 0.45/0.40 gave none. With 0.50/0.40 the 0.30/0.13 REQC device that clears F still carries at least 2.35 times the pull-up's current with F at mid-rail (mos_sf, 1.32 V, −40 °C; ngspice operating points of the two devices alone). The bench then gave no token error at any corner on the new extraction.
   * - The resizer stopped the routed block in global routing with RSZ-0074 on the net of an inout rail port ("found route to 2 pins, expected 1").
     - A script sourced before the floorplan (PRE_FLOORPLAN_TCL) that marked the rail nets dont_touch and gave them a non-default rule of double spacing on Metal2 to Metal5 (``create_ndr`` and ``assign_ndr``) let the flow finish with no detailed-route violation, and the final DEF carried the rule on both rails. A single-track rail needs dont_touch anyway, since a buffer cannot drive a rail that its receiver pulls. The script left the repository with wu_srst and returns with it.
   * - The kit's DRC of the routed block found M2.b at the converter: the power grid drops a via stack onto the Metal1 rails under every TopMetal1 strap, with 0.29 um of Metal2 centred on the row's edge, and wu_srst's lowest Metal2 track (RST) runs 0.21 um above its bottom edge, 0.065 um from that Metal2.
     - Open under the pending row library:wu_srst. A cell's Metal2 must keep 0.355 um from both edges; wu_wchb_buf does. tests/test_draw.py holds the rule for every cell with a stick description, with wu_srst as a listed miss. Eight Metal2 levels at the least pitch need 3.07 um, the whole band from 0.355 to 3.425 um, but a Via1 on the lowest or highest level cannot sit at its edge: its Metal1 landing must keep 0.18 um from the Metal1 rail, which puts the via's centre at least 0.505 um from the cell's edge. One level must go, or move to another layer.
   * - The arcs check found the slew of the clear, RESET_B falling to R0 and R1 falling, 5.0% below ngspice at the greatest rail load, from the side state with REQ low. The characteriser had swept only the side states with REQ high, which were the slowest in delay at the screening point; at the greatest rail load and the least transition the side state with REQ low is the slowest.
     - The screening now also sweeps, for each arc, the side state with the slowest transition at the screening point and any within 2% of it, and every table of a grid point still comes from the side state with the slowest delay there, as the arcs check takes it (a first try that took each table from its own slowest side state failed the arcs check on wu_wchb_buf's RACK_B to LACK_B fall at 1 fF, 18.3 against 15.5 ps). wu_srst then sweeps 20 of its 22 copies and wu_wchb_buf all 24, and the arcs check passed all 456 items with wu_srst in the configuration.
   * - The liberty check lists the three_state_disable arcs from RESET_B rising to R0 and R1 as missing, at every corner.
     - Open under the pending row library:wu_srst: the characteriser has no deck yet for a driver that turns off without moving its rail.
   * - The ACK items of the logic check fail as the probe foresaw.
     - A ``tool:`` row for them (the locked list allows only those to be added) passed the lock check; it returns with the cell, and the hand-over bench stands in.
   * - The hand-over bench sends a second token for one request at ff, 1.32 V, 125 °C (greatest rail load) and sf, 1.08 V, −40 °C (least).
     - Claims narrowed to the five corners; repair comes with wu_stfb_buf.

Characterisation
----------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Seen
     - What was done
   * - At ff and 1 fF, wu_wchb_buf's LACK_B fall transitions were 20% above a second simulation at a 0.2 ps step (2026-12-24); 10 ps steps left one point per edge.
     - Up to 23.4 fF the step follows the fastest screened transition.
