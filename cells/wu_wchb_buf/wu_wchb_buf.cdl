* wu_wchb_buf: dual-rail weak-condition half buffer with an active-low clear
.SUBCKT wu_wchb_buf LACK_B R0 R1 L0 L1 RACK_B RESET_B VDD VSS
*.PININFO L0:I L1:I RACK_B:I RESET_B:I LACK_B:O R0:O R1:O VDD:B VSS:B
* rail 0: inverting C-element of L0 and RACK_B on X0, N stack cut while RESET_B is low
MP00 pa0 RACK_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP01 X0 L0 pa0 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN00 X0 L0 na0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN01 na0 RACK_B nb0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN02 nb0 RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* clear: X0 high while RESET_B is low, against the keeper alone
MPR0 X0 RESET_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
* weak keeper
MPK0 X0 R0 VDD VDD sg13_lv_pmos w=0.15u l=0.59u ng=1
MNK0 X0 R0 VSS VSS sg13_lv_nmos w=0.15u l=0.59u ng=1
* output inverter onto R0
MP02 R0 X0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN03 R0 X0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* rail 1, the same on L1
MP10 pa1 RACK_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP11 X1 L1 pa1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN10 X1 L1 na1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN11 na1 RACK_B nb1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN12 nb1 RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPR1 X1 RESET_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
MPK1 X1 R1 VDD VDD sg13_lv_pmos w=0.15u l=0.59u ng=1
MNK1 X1 R1 VSS VSS sg13_lv_nmos w=0.15u l=0.59u ng=1
MP12 R1 X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN13 R1 X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* acknowledge: LACK_B = NOR(R0, R1), sized as sg13g2_nor2_1
MP20 pq R1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP21 LACK_B R0 pq VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN20 LACK_B R0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN21 LACK_B R1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
