* kitbuild_ac2: asymmetric C-element of kit cells, Y = inv(o21ai(A, Y, B))
.SUBCKT kitbuild_ac2 Y A B VDD VSS
xhold held A Y B VDD VSS sg13g2_o21ai_1
xout Y held VDD VSS sg13g2_inv_1
.ENDS
