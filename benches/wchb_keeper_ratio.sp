wu_wchb_buf keeper fights of one rail, pull current over keeper current with the state node at mid-rail
.lib cornerMOSlv.lib mos_tt
.param supply=1.2 half={supply/2}
.temp 25
vdd vdd 0 {supply}

* N stack with L0, RACK_B and RESET_B high against the PMOS keeper with its gate (R0) low
vfall xfall 0 {half}
xn0 xfall vdd na 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xn1 na vdd nb 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xn2 nb vdd 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
vkeepp xkp 0 {half}
xpk xkp 0 vdd vdd sg13_lv_pmos w=0.15u l=0.59u ng=1

* P stack with RACK_B and L0 low against the NMOS keeper with its gate (R0) high
vrise xrise 0 {half}
xp1 xrise 0 pa vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xp0 pa 0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
vkeepn xkn 0 {half}
xnk xkn vdd 0 0 sg13_lv_nmos w=0.15u l=0.59u ng=1

* Clear PMOS with RESET_B low against the same NMOS keeper
vclear xclear 0 {half}
xpr xclear 0 vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1

.control
op
let fall_ratio = abs(i(vfall) / i(vkeepp))
let rise_ratio = abs(i(vrise) / i(vkeepn))
let clear_ratio = abs(i(vclear) / i(vkeepn))
echo "fall_ratio = $&fall_ratio"
echo "rise_ratio = $&rise_ratio"
echo "clear_ratio = $&clear_ratio"
.endc
.end
