* wu_srst: single-rail to single-track converter
.SUBCKT wu_srst ACK D R0 R1 REQ RESET_B VDD VSS
*.PININFO ACK:O D:I R0:B R1:B REQ:I RESET_B:I VDD:B VSS:B
* data inverter
MPD DN D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MND DN D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* REQ through an inverter and a NOR with the reset gives REQB, held low in reset
MPQ0 REQN REQ VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MNQ0 REQN REQ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPQ1 q1 REQN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPQ2 REQB RST q1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNQ1 REQB REQN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MNQ2 REQB RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* REQC clears the sent flag one gate after REQB has cut the stacks
MPQ3 REQC REQB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MNQ3 REQC REQB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* rail 0: N stack of REQB, DN, B and FN onto the state node S0
MN00 S0 REQB s0a VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MN01 s0a DN s0b VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MN02 s0b B s0c VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MN03 s0c FN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
* S0 restored by B, forced high in reset, held by a staticizer
MP00 S0 B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MP01 S0 RESET_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MP02 SN0 S0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MN04 SN0 S0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MP03 S0 SN0 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
* output driver, clear in reset, the rail keeper
MP04 R0 S0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP05 R0 S0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP06 R0 S0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN05 R0 RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP07 RN0 R0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MN06 RN0 R0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MP08 R0 RN0 VDD VDD sg13_lv_pmos w=0.15u l=0.4u ng=1
MN07 R0 RN0 VSS VSS sg13_lv_nmos w=0.15u l=0.4u ng=1
* rail 1: N stack of REQB, D, B and FN onto the state node S1
MN10 S1 REQB s1a VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MN11 s1a D s1b VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MN12 s1b B s1c VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
MN13 s1c FN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
* S1 restored by B, forced high in reset, held by a staticizer
MP10 S1 B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MP11 S1 RESET_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MP12 SN1 S1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MN14 SN1 S1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MP13 S1 SN1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
* output driver, clear in reset, the rail keeper
MP14 R1 S1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP15 R1 S1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP16 R1 S1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN15 R1 RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP17 RN1 R1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MN16 RN1 R1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MP18 R1 RN1 VDD VDD sg13_lv_pmos w=0.15u l=0.4u ng=1
MN17 R1 RN1 VSS VSS sg13_lv_nmos w=0.15u l=0.4u ng=1
* completion of the rails: balanced NOR of R0 and R1 gives B
MPB0 b0 R0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPB1 B R1 b0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPB2 b1 R1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPB3 B R0 b1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNB0 B R0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNB1 B R1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* sent flag: set on FN by a rail high while REQB is high, cleared on F by REQC; the 0.50/0.40 pull-up of F
* raises the flag within the shortest rail pulse that a receiver leaves at the five corners of the limits file,
* not at mos_sf, 1.08 V, -40 C, and the 0.30/0.13 REQC device still
* carries 2.35 times its current or more with F at mid-rail (mos_sf, 1.32 V, -40 C, the least; ngspice
* operating points of the two devices alone, 2026-12-23, doc/design_review.rst)
MNF0 FN REQB fa VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
MNF1 fa R0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
MNF2 fa R1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
MNF3 F REQC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPF0 FN F VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MNF4 FN F VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPF1 F FN VDD VDD sg13_lv_pmos w=0.5u l=0.4u ng=1
MNF5 F FN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* ACK: the flag and both rails low
MPA0 ACKN F VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MPA1 ACKN B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MNA0 ACKN F a0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNA1 a0 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPA2 ACK ACKN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MNA2 ACK ACKN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* reset inverter
MPR RST RESET_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MNR RST RESET_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ENDS
