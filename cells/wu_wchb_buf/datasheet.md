wu_wchb_buf is a dual-rail weak-condition half buffer of drive 1 with an active-low clear. Each rail holds an inverting C-element of its input, L0 or L1, and RACK_B, so R0 rises when L0 and RACK_B are both high, falls when both are low, and holds its value while they differ; R1 does the same with L1. LACK_B is the NOR of R0 and R1, sized like sg13g2_nor2_1, and falls while a token is on the outputs. Inverters sized like sg13g2_inv_1 drive R0 and R1, and a weak keeper (0.15 um wide, 0.59 um long) holds each state node. While RESET_B is low, a device in series with each N stack cuts it and a 0.74 um PMOS pulls each state node high, so R0 and R1 fall and LACK_B rises whatever L0, L1 and RACK_B do. The inputs are a dual-rail code: L0 and L1 are never high together, and no figure on this page comes from a state with both high. The cell is nineteen sites wide.

| Pin | Function |
|---|---|
| LACK_B | Acknowledge to the sender, low while a token is on R0 or R1 |
| R0 | Output rail of a 0 token |
| R1 | Output rail of a 1 token |
| L0 | Input rail of a 0 token |
| L1 | Input rail of a 1 token |
| RACK_B | Acknowledge from the receiver, high while it can take a token |
| RESET_B | Clear, active low, which empties the buffer |
| VDD | Power supply |
| VSS | Ground |
