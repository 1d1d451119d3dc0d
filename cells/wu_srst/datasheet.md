wu_srst converts single-rail data D with a four-phase REQ and ACK into one token on a single-track rail: R0 for D low, R1 for D high. While REQ is high and no token has been sent, the stack of the buffered REQ, D (or its inverse), the rails' NOR and the sent flag pulls the state node S0 or S1 low, and three 1.12/0.13 um PMOS devices in parallel raise the rail. The rail rising cuts the stack and sets the sent flag F, so the driver lets one token out for each request. The receiver takes the token by pulling the rail low, and ACK rises once F is set and both rails are low; ACK falls after REQ falls, which clears F one gate after the buffered REQ has cut the stacks. Each rail has the STFB stages' keeper, a 0.15/0.13 um sense inverter and a 0.15/0.40 um feedback inverter, which holds the rail at the level last driven; it is the only keeper on the rail, and a receiver's 1.00/0.13 um acknowledge pull-down overpowers it. While RESET_B is low, a 0.3/0.13 um NMOS on each rail clears it, the driver is off, F is cleared and ACK is low. D must be stable while REQ is high. R0 and R1 are inout pins: the Liberty gives them `function : "RESET_B"` with `three_state : "RESET_B & S0"` (S1 for R1), so a rail is driven low in reset, driven high by its driver while its state node is low, and left to its keeper otherwise. The cell is 58 sites wide.

| Pin | Function |
|---|---|
| ACK | Acknowledge to the sender, high once the sent token has been taken |
| D | Single-rail data, stable while REQ is high |
| R0 | Single-track rail of a 0 token |
| R1 | Single-track rail of a 1 token |
| REQ | Four-phase request |
| RESET_B | Clear, active low: both rails low, the driver off, the sent token forgotten and ACK low |
| VDD | Power supply |
| VSS | Ground |
