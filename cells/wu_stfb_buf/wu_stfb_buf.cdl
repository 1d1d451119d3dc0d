* wu_stfb_buf: dual-rail single-track full buffer
.SUBCKT wu_stfb_buf L0 L1 R0 R1 RESET_B VDD VSS
*.PININFO L0:B L1:B R0:B R1:B RESET_B:I VDD:B VSS:B
* rail 0: N stack of L0, B and RESET_B onto the state node S0
MN00 S0 L0 s0a VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MN01 s0a B s0b VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MN02 s0b RESET_B VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
* S0 restored by B, forced high in reset, held by a staticizer
MP00 S0 B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MP01 S0 RESET_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MP02 SN0 S0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MN03 SN0 S0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MP03 S0 SN0 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
* output driver, clear in reset, the rail keeper
MP04 R0 S0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP05 R0 S0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP09 R0 S0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN04 R0 RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP06 RN0 R0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MN05 RN0 R0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MP07 R0 RN0 VDD VDD sg13_lv_pmos w=0.15u l=0.4u ng=1
MN06 R0 RN0 VSS VSS sg13_lv_nmos w=0.15u l=0.4u ng=1
* acknowledge pull-down on the input rail
MN07 L0 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
* rail 1: N stack of L1, B and RESET_B onto the state node S1
MN10 S1 L1 s1a VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MN11 s1a B s1b VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MN12 s1b RESET_B VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
* S1 restored by B, forced high in reset, held by a staticizer
MP10 S1 B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MP11 S1 RESET_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MP12 SN1 S1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MN13 SN1 S1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MP13 S1 SN1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
* output driver, clear in reset, the rail keeper
MP14 R1 S1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP15 R1 S1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP19 R1 S1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN14 R1 RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP16 RN1 R1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MN15 RN1 R1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MP17 R1 RN1 VDD VDD sg13_lv_pmos w=0.15u l=0.4u ng=1
MN16 R1 RN1 VSS VSS sg13_lv_nmos w=0.15u l=0.4u ng=1
* acknowledge pull-down on the input rail
MN17 L1 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
* right completion detector: balanced NOR of the output rails gives B
MPB0 b0 R0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPB1 B R1 b0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPB2 b1 R1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPB3 B R0 b1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNB0 B R0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNB1 B R1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* state completion detector: balanced NAND of the state nodes gives the acknowledge A
MPA0 A S0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPA1 A S1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNA0 A S0 a0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
MNA1 a0 S1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
MNA2 A S1 a1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
MNA3 a1 S0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* reset inverter
MPR RST RESET_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MNR RST RESET_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ENDS
