* wu_c2_1: Muller C-element with a weak keeper, drive 1
.SUBCKT wu_c2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* pull-up and pull-down stacks onto the state node X
MP0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 X B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 X B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* weak keeper, narrow and long so that either stack overpowers it
MPK X Y VDD VDD sg13_lv_pmos w=0.15u l=0.59u ng=1
MNK X Y VSS VSS sg13_lv_nmos w=0.15u l=0.59u ng=1
* output inverter
MP2 Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN2 Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
