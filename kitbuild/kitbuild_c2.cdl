* kitbuild_c2: C-element of kit cells, Y = nand2(nand2(A, B), o21ai(A, B, Y))
.SUBCKT kitbuild_c2 Y A B VDD VSS
xfirst both A B VDD VSS sg13g2_nand2_1
xhold held A B Y VDD VSS sg13g2_o21ai_1
xlast Y both held VDD VSS sg13g2_nand2_1
.ENDS
