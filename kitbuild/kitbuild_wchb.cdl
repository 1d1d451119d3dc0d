* kitbuild_wchb: WCHB buffer of kit cells without reset, R0 = C(L0, RACK_B), R1 = C(L1, RACK_B), LACK_B = nor2(R0, R1)
.SUBCKT kitbuild_wchb LACK_B R0 R1 L0 L1 RACK_B VDD VSS
xfirst0 both0 L0 RACK_B VDD VSS sg13g2_nand2_1
xhold0 held0 L0 RACK_B R0 VDD VSS sg13g2_o21ai_1
xlast0 R0 both0 held0 VDD VSS sg13g2_nand2_1
xfirst1 both1 L1 RACK_B VDD VSS sg13g2_nand2_1
xhold1 held1 L1 RACK_B R1 VDD VSS sg13g2_o21ai_1
xlast1 R1 both1 held1 VDD VSS sg13g2_nand2_1
xack LACK_B R0 R1 VDD VSS sg13g2_nor2_1
.ENDS
