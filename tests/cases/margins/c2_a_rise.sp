wu_c2_1 fall fight, A rising with B held high, X probed inside the extracted cell
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
vdd vdd 0 1.2
* B rises at 1 ns and settles; A then rises at 4 ns with the kit's middle slew,
* 0.3294 ns from 20% to 80%, which is 0.549 ns from rail to rail
vb b 0 pwl(0 0 1n 0 1.02n 1.2)
va a 0 pwl(0 0 4n 0 4.549n 1.2)
x1 y a b vdd 0 wu_c2_1
cload y 0 64.8f
.tran 1p 7n 0 1p
.meas tran hand_time trig v(a) val=0.6 rise=1 targ v(x1.x) val=0.6 fall=1
.end
