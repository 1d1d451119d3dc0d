wu_ac2_1 is an asymmetric C-element of drive 1, with its plus input on A only. Y rises when A and B are both high, falls when B is low whatever A is, and holds its value while A is low and B high. The N stack holds A and B in series, and B alone pulls the state node up through two series devices, so that the pull-up fights the keeper as the C-element's stack does. An inverter sized like sg13g2_inv_1 drives Y, and a weak keeper (0.15 um wide, 0.59 um long) holds the state node. The cell is six sites wide.

| Pin | Function |
|---|---|
| Y | Output of the C-element |
| A | Plus input, which only the rise of Y waits for |
| B | Common input, which both edges of Y wait for |
| VDD | Power supply |
| VSS | Ground |
