# Keeper margins

The C-elements hold their state node X with a weak keeper, an inverter from the output Y back onto X. When both inputs agree, one stack must pull X through the keeper, so the keeper is made narrow and long. In wu_c2_1 both keeper devices are 0.15 um wide and 0.59 um long. The length is the longest that six sites leave: the two rows fill the cell to its 0.11 um edge margins, and each side of the keeper gate keeps 0.14 um to its contact column because its narrow Activ steps out there (Cnt.c plus Gat.d).

wu_ac2_1 has the same keeper and the same devices in each fight. Its N stack is A and B in series, 0.74/0.13 um each, as in wu_c2_1. Its pull-up is B alone, drawn as two 1.12/0.13 um devices in series, so it fights the NMOS keeper exactly as the P stack of wu_c2_1 does with both inputs low.

## Stack to keeper current

The table gives the current of the pulling stack over the current of the keeper that fights it, with X held at half the supply. The fall fight is the N stack (two 0.74/0.13 um devices in series, gates at the supply) against the PMOS keeper. The rise fight is the P stack (two 1.12/0.13 um devices in series, gates at ground) against the NMOS keeper.

| Fight | Corner | Supply and temperature | Ratio |
|---|---|---|---|
| fall | tt | 1.2 V, 25 °C | 16.24 |
| fall | fs | 1.08 V, 125 °C | 21.27 |
| fall | fs | 1.32 V, −40 °C | 15.97 |
| fall | sf | 1.08 V, 125 °C | 14.91 |
| fall | sf | 1.32 V, −40 °C | 12.58 |
| rise | tt | 1.2 V, 25 °C | 3.473 |
| rise | fs | 1.08 V, 125 °C | 3.394 |
| rise | fs | 1.32 V, −40 °C | 2.786 |
| rise | sf | 1.08 V, 125 °C | 5.301 |
| rise | sf | 1.32 V, −40 °C | 4.253 |

The table holds for both cells, because the bench's devices are those of both schematics. These figures come from `make keeper`, run on 2026-12-22: the ngspice 45 operating point of benches/c2_keeper_ratio.sp, with the schematic's device sizes and no parasitics. The rise fight is the weaker one. It is weakest at fs and 1.32 V, −40 °C, where the stack still carries 2.8 times the keeper current. The unit test that reruns the typical point also checks that a second keeper in parallel halves each ratio.

## Not measured yet

The skewed-corner run of the extracted cells (`wutrack/margins.py`) is not written yet, so no switching time is measured and no limit is applied to the figures above. That run must state, for each fight, a least current ratio and a longest switching time, and `make test` must fail when either is missed or the node does not switch. It stays open as the row library:margins in signoff/pending.
