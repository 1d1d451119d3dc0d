* wu_c2_1 from its schematic with the N stack cut: MN0 has no path to VSS, so X can never fall
.subckt wu_c2_1 Y A B VDD VSS
xp0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xp1 X B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xn0 n1 A cut VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xn1 X B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xpk X Y VDD VDD sg13_lv_pmos w=0.15u l=0.59u ng=1
xnk X Y VSS VSS sg13_lv_nmos w=0.15u l=0.59u ng=1
xp2 Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xn2 Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends
