wu_c2_1 is a two-input Muller C-element of drive 1. Y rises when A and B are both high, falls when both are low, and holds its value while they differ. Two series stacks drive the inverted state node, an inverter sized like sg13g2_inv_1 drives Y, and a weak keeper (0.15 um wide, 0.59 um long) holds the state node. The cell is six sites wide.

| Pin | Function |
|---|---|
| Y | Output of the C-element |
| A | First input |
| B | Second input |
| VDD | Power supply |
| VSS | Ground |
