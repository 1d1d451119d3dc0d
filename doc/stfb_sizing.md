# STFB stage sizing for SG13G2

wu_stfb_buf is a dual-rail Single-Track Full-Buffer stage drawn after the template of the back-end flow slides (High Performance Asynchronous ASIC Back-End Design Flow Using Single-Track Full-Buffer Standard Cells, slides 7 and 11 to 15). wu_stfb_init is the same stage that leaves a token of value D on its output when RESET_B rises. Both exist as schematics only (cells/wu_stfb_buf/wu_stfb_buf.cdl and cells/wu_stfb_init/wu_stfb_init.cdl). No layout is drawn yet, so every figure below is from the schematic, with the wire on each rail as a lumped capacitance or a Metal2 RC line.

## How the stage works

Each output rail has a state node S. An N stack of the input rail, the right completion signal B and RESET_B pulls S low, and S low turns on the PMOS driver of the output rail. B is a balanced NOR of the two output rails, so it falls as soon as an output rail rises. B low restores S through a PMOS and cuts the stack, so the driver is on for only a few gate delays and the rail is then held by the stage's own rail keeper. The acknowledge A is a balanced NAND of the two state nodes, so it is a pulse from S falling to S being restored. A turns on the NMOS pull-down on each input rail, which is the single-track acknowledge to the sender. B rises again when the next stage pulls the output rail low, and that re-enables the stack for the next token.

In reset (RESET_B low) every stack is cut by its series device, each S is forced high, the stage clears its own output rails and the acknowledge stays low, so the stage pulls nothing on its input rails and nothing fights. wu_stfb_init sets rail D instead of clearing it: a second stack, gated by the inverted RESET_B, by D or its inverse and by B, pulls the state node of rail D low once, so the rail is set by the normal driver and the driver stops through B as in a normal hand-over. A flag (DONEN) falls once rail D is high and holds the set stack off until RESET_B rises, and it is cleared by a device gated by the inverted RESET_B, so it can only clear after the set stack is cut. A receiver that leaves reset first can therefore take the token while the init stage is still in reset, and the token is not set a second time. The acknowledge of wu_stfb_init is held low in reset, so that its own set does not pull its input rails, which may hold the token of another init stage.

The flag is armed while RESET_B is high. You must therefore hold RESET_B high for a few nanoseconds after the supply is up, and then assert the reset that loads the ring. A supply that comes up with RESET_B held low can leave the token out: in a one-off run of a single wu_stfb_init with 10 ns and 1 us supply ramps, the rail rose part of the way during the ramp and disarmed the flag at every corner. This stays open in signoff/pending under library:wu_stfb_init. The ring benches apply the sequence above (RESET_B high from 0.2 ns to 0.5 ns, then reset).

## Method

The slides size the Async1 stage from a few rules rather than from a table, and the same rules are kept here for SG13G2 at L = 0.13 um:

- The N stack has about twice the strength of a minimum NMOS. A minimum device is 0.15 um wide, and the stack is three devices in series, so each is 0.90 um wide and the stack conducts about as well as one 0.30 um device.
- The output driver is 4 to 5 times as strong as the stack. It is three 1.12 um PMOS fingers. Two fingers gave a ratio of 3.2 at tt and left the acknowledge pulse too long with the greatest output load.
- Everything that the rail must overpower is weak by length, and everything on the S and B paths is small, so the stack pulls S down with little load and B restores it quickly.

The 0.25 um widths of the slides are not used, because the rail loads here are much smaller: a rail carries at most 20 fF of wire, about 118 um of Metal2 at the flow's 0.169 fF/um, where the Async1 stages drove up to 1 mm.

## Devices

| Device | Per rail | W/L (um) | Reason |
|---|---|---|---|
| N stack (input rail, B, RESET_B) | 3 in series | 0.90/0.13 each | twice the strength of a minimum NMOS |
| S restore (gate B) | 1 | 0.60/0.13 | restores S within a gate delay of B falling, so A is a short pulse |
| S force in reset (gate RESET_B) | 1 | 0.15/0.13 | only holds S high through reset, never fights the stack, which reset cuts |
| Staticizer inverter (S to SN) | 1 pair | 0.15/0.13 | small load on S |
| Staticizer feedback PMOS (gate SN) | 1 | 0.15/0.50 | holds S high against leakage and charge sharing, weak so that the stack overpowers it |
| Output driver (gate S) | 3 fingers | 1.12/0.13 each | 4 to 5 times the stack, the drive ratio of the method |
| Rail clear in reset | 1 | 0.30/0.13 | clears the stage's own rail while RESET_B is low |
| Rail keeper sense inverter (R to RN) | 1 pair | 0.15/0.13 | sets the keeper's trip point near mid-rail |
| Rail keeper feedback inverter (RN to R) | 1 pair | 0.15/0.40 | the only keeper on the rail, weak enough for the driver and the receiver's pull-down |
| Acknowledge pull-down (gate A) | 1 | 1.00/0.13 | pulls the greatest input load a tenth of the supply below the keeper's trip point within the pulse |
| RCD NOR of R0 and R1, PMOS | 2 legs of 2 in series | 0.60/0.13 each | balanced: each input sees the same stack position |
| RCD NOR, NMOS | 2 | 0.30/0.13 | B falls within a gate delay of a rail rising |
| SCD NAND of S0 and S1, NMOS | 2 legs of 2 in series | 0.60/0.13 each | balanced in the same way |
| SCD NAND, PMOS | 2 | 0.60/0.13 | A rises within a gate delay of S falling |
| Reset inverter | 1 pair | 0.30/0.13 PMOS and 0.15/0.13 NMOS | drives the two clear devices |

wu_stfb_init adds its set stack (six NMOS of 0.90/0.13), the flag (a disarm stack of five 0.90/0.13 NMOS gated by the rails, D and the inverted RESET_B, a 0.30/0.13 PMOS that arms it, and a latch of a 0.15/0.50 PMOS with a 0.30/0.13 NMOS and a 0.15/0.13 PMOS with a 0.15/0.50 NMOS), a D inverter, and the reset gating of its acknowledge (a 1.80/0.13 PMOS in series with the NAND's 0.90/0.13 PMOS, and a 0.15/0.13 NMOS that holds A low).

wu_srst copies the rail keeper exactly: the sense inverter of 0.15/0.13 devices and the feedback inverter of 0.15/0.40 devices, so a receiver's acknowledge pull-down of 1.00/0.13 meets the same keeper as in an STFB hand-over. Its rail keeper fights are not in the margins run yet (pending row library:wu_srst); the hand-over bench on the extracted wu_srst pulled the greatest load at least 18.71% of VDD below the keeper's trip point (fs, 1.08 V, 125 °C) at the five corners; at ff, 1.32 V, 125 °C the margin is under the limit and the hand-over fails, in a `signoff run` of 2026-12-23 with wu_srst in the library's configuration.

## Rail loads

| Load | Wire | Receiving pin | Sending pin | Total on the rail |
|---|---|---|---|---|
| least | 2 fF | 1.4 fF | 8.2 fF | 11.6 fF |
| greatest | 20 fF | 1.4 fF | 8.2 fF | 29.6 fF |

The pin figures are the charge into each pin over a full 1.2 V swing at tt, from a one-off ngspice run of the schematic on 2026-12-22 that is not part of `make`. As a hand check, the receiving pin is mostly the gate of one 0.90/0.13 um stack device, about 1.0 fF at the kit's 8.5 fF/um² of thin oxide, plus the drain of the 0.60 um pull-down. The sending pin carries the driver's drain, the clear device, the rail keeper and the NOR inputs. The greatest load, 20 fF of wire with the receiving pin (21.4 fF), is the max_capacitance that each single-track pin will carry in Liberty.

## Hand-over

The hand-over is measured in a ring of nine schematic stages that holds eight tokens, so the sender of the stage under test always has its next token ready. For each pairing of the least and greatest input load (the rail that the sender drives into the stage) and output load (the rail that the stage drives), two limits apply at every corner. The input rail must fall at least a tenth of the supply below the trip point of the sender's rail keeper while A is high, so that the keeper flips and finishes the discharge. A must fall through mid-rail before the sender's state node turns its driver on for the next token. `make stfb-sizing` (python -m wutrack.benches.handover) writes every figure of the run into doc/stfb/handover.md, with the pulse length, the first margin and the second (the sender gap) of each pairing at each corner. `make update` copies it from build/stfb, and the rebuilt check of `signoff run` holds the committed page equal to a fresh run, so the figures in this section follow the schematics. The figures quoted below are from the run of 2026-12-22.

At every corner the pulse is longer with the greatest output load, because B falls only once the output rail has risen. The least margin is always at the greatest input load with the least output load, and the least sender gap always at the least input load with the greatest output load, which is the pairing that sets the pulse length. The gap is thinnest at sf, 1.32 V, −40 °C (9.8 ps), so a longer pulse would need a faster B, not a slower S restore.

The same run gives the device ratios at each corner. The drive ratio (driver over stack) is 4.83 at tt and lies between 4.10 (fs, 1.32 V, −40 °C) and 6.74 (sf, 1.08 V, 125 °C). Each rail fight holds the 2.0 of the margins limit with room: the driver over the keeper's NMOS at least 12.9, the receiver's pull-down over the keeper's PMOS at least 21.9, and the stack over the staticizer's PMOS at least 9.5.

## Ring

The ring bench (python -m wutrack.benches.ring, part of `make stfb-sizing`, run on 2026-12-22) loads the pattern 11-0-1--- (a token value or an empty stage for each of the nine stages) into a ring whose every second rail carries the greatest load, releases each receiver of an init stage 0.3 ns before its sender, and reads the tokens at stage 8. At every corner the ring kept its four tokens for at least 12 rounds with no token error, and the supply current during reset settled below 0.6 uA for the whole ring, against a limit of 2 uA.

doc/stfb/ring.md, written by the same run and held equal to a fresh one in the same way, gives the round time, the rounds run, the reset current and the weakest device current at each corner.

Throughput at tt against the number of tokens in the same ring comes from the study that `make study` writes into build/stfb/ring_study.md, here from its run of 2026-12-22. A rerun on 2026-12-23 gave every figure of this table and of the wire study below unchanged, and took 894 CPU seconds (7 min 56 s on two workers). `make test` does not run the study, because of that cost, so nothing in CI holds these tables equal to a fresh run:

| Tokens | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Round (ns) | 1.168 | 1.206 | 1.542 | 2.358 | 3.755 | 6.186 | 11.033 | 25.833 |
| Tokens per ns | 0.856 | 1.658 | 1.946 | 1.696 | 1.331 | 0.970 | 0.634 | 0.310 |

The ring runs fastest with three tokens (1.95 tokens per ns). With one token the round is nine forward latencies: the run measured 1.168 ns against nine times the mean measured stage latency (1.192 ns), a ratio of 0.98.

## Longest wire

In the wire study, which `make study` runs, with a Metal2 wire on every second rail (2.535 ohm/um and 0.169 fF/um from the flow's setRC.tcl, in ten RC sections), the ring kept its tokens with 100 um at every corner and with 200 um at every corner except ss, where it lost tokens. 500 um stopped the ring at every corner where it was run. The stages are therefore sized for the stated greatest load of 20 fF (about 118 um), not for the 1 mm wires of the Async1 chip, whose 0.25 um stages were sized for up to 1 mm. A longer single-track wire needs a larger acknowledge pull-down and a longer pulse, or a repeater stage.
