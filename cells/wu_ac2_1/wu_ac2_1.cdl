* wu_ac2_1: asymmetric C-element, plus input on A only, drive 1
.SUBCKT wu_ac2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* pull-down stack of A and B onto the state node X
MN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 X B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* pull-up by B alone, two devices in series so that it fights the keeper as the C-element's stack does
MP0 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 X B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* weak keeper, narrow and long so that either side overpowers it
MPK X Y VDD VDD sg13_lv_pmos w=0.15u l=0.59u ng=1
MNK X Y VSS VSS sg13_lv_nmos w=0.15u l=0.59u ng=1
* output inverter
MP2 Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN2 Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
