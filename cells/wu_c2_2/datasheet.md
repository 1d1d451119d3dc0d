wu_c2_2 is the two-input Muller C-element of wu_c2_1 with drive 2. Y rises when A and B are both high, falls when both are low, and holds its value while they differ. Each stack is drawn as two fingers in parallel (0.89 um PMOS, 0.74 um NMOS), an inverter sized like sg13g2_inv_2 drives Y, and the keeper of wu_c2_1 (0.15 um wide, 0.59 um long) holds the state node. The A gates are joined by poly above the PMOS row and the B gates below the NMOS row, so the channel between the rows carries only the state node and the pins. The cell is nine sites wide.

| Pin | Function |
|---|---|
| Y | Output of the C-element |
| A | First input |
| B | Second input |
| VDD | Power supply |
| VSS | Ground |
