* wu_c2_1 from its schematic with its state node named S, so it has no net X
.subckt wu_c2_1 Y A B VDD VSS
xp0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xp1 S B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xn0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xn1 S B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xpk S Y VDD VDD sg13_lv_pmos w=0.15u l=0.59u ng=1
xnk S Y VSS VSS sg13_lv_nmos w=0.15u l=0.59u ng=1
xp2 Y S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xn2 Y S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends
