* wu_stfb_init: dual-rail single-track full buffer that leaves a token of value D on its output at reset
.SUBCKT wu_stfb_init L0 L1 R0 R1 D RESET_B VDD VSS
*.PININFO L0:B L1:B R0:B R1:B D:I RESET_B:I VDD:B VSS:B
* rail 0: N stack of L0, B and RESET_B onto the state node S0
MN00 S0 L0 s0a VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MN01 s0a B s0b VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MN02 s0b RESET_B VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
* S0 restored by B, forced high in reset unless rail 0 is set, held by a staticizer
MP00 S0 B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MP01 S0 RESET_B f0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MP08 f0 DN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MP02 SN0 S0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MN03 SN0 S0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MP03 S0 SN0 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
* output driver, clear in reset unless this rail is set, the rail keeper
MP04 R0 S0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP05 R0 S0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP09 R0 S0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN04 R0 RST c0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MN08 c0 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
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
* S1 restored by B, forced high in reset unless rail 1 is set, held by a staticizer
MP10 S1 B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MP11 S1 RESET_B f1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MP18 f1 D VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MP12 SN1 S1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MN13 SN1 S1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MP13 S1 SN1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
* output driver, clear in reset unless this rail is set, the rail keeper
MP14 R1 S1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP15 R1 S1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP19 R1 S1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN14 R1 RST c1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MN18 c1 DN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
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
* state completion detector: balanced NAND of the state nodes, held low in reset, gives the acknowledge A
MPA0 a2 S0 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
MPA1 a2 S1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
MPA2 A RST a2 VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
MNA0 A S0 a0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
MNA1 a0 S1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
MNA2 A S1 a1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
MNA3 a1 S0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
MNA4 A RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* reset inverter
MPR RST RESET_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MNR RST RESET_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* set of rail D once in each reset: B and D select the state node while DONEN is high
MNS0 S0 B g0 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MNS1 g0 DN g VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MNS2 S1 B g1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MNS3 g1 D g VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MNS4 g DONEN h VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MNS5 h RST VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
* DONEN falls once rail D is high in reset and stays low until RESET_B rises; the latch is skewed
* so that DONEN powers up high, which arms the set when the supply comes up with RESET_B low
MNF0 DONEN R1 k1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MNF1 k1 D k VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MNF2 DONEN R0 k0 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MNF3 k0 DN k VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MNF4 k RST VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MPF0 DONEN RST VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MPF1 DONE DONEN VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
MNF5 DONE DONEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPF2 DONEN DONE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MNF6 DONEN DONE VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
* D inverter
MPD DN D VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MND DN D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ENDS
