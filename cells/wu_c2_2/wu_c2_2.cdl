* wu_c2_2: Muller C-element with a weak keeper, drive 2
.SUBCKT wu_c2_2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* pull-up and pull-down stacks onto the state node X, two fingers each
MP0 p1 B VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
MP1 X A p1 VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
MP2 p2 B VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
MP3 X A p2 VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
MN0 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 X A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN3 X A n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* weak keeper, narrow and long so that either stack overpowers it
MPK X Y VDD VDD sg13_lv_pmos w=0.15u l=0.59u ng=1
MNK X Y VSS VSS sg13_lv_nmos w=0.15u l=0.59u ng=1
* output inverter, two fingers as in sg13g2_inv_2
MP4 Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP5 Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN4 Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN5 Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
