* wu_lefcase: one input on an L-shaped pin, for the LEF writer's test
.SUBCKT wu_lefcase A VDD VSS
*.PININFO A:I VDD:B VSS:B
MN0 VSS A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
.ENDS
