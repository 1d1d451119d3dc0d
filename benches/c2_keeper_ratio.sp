wu_c2_1 and wu_ac2_1 keeper fights, stack current over keeper current with the state node at mid-rail
.lib cornerMOSlv.lib mos_tt
.param supply=1.2 half={supply/2}
.temp 25
vdd vdd 0 {supply}

* N stack with both gates high against the PMOS keeper with its gate (Y) low
vfall xfall 0 {half}
xn1 xfall vdd n1 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xn0 n1 vdd 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
vkeepp xkp 0 {half}
xpk xkp 0 vdd vdd sg13_lv_pmos w=0.15u l=0.59u ng=1
vkeepp2 xkp2 0 {half}
xpk2a xkp2 0 vdd vdd sg13_lv_pmos w=0.15u l=0.59u ng=1
xpk2b xkp2 0 vdd vdd sg13_lv_pmos w=0.15u l=0.59u ng=1

* P stack with both gates low against the NMOS keeper with its gate (Y) high
vrise xrise 0 {half}
xp1 xrise 0 p1 vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xp0 p1 0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
vkeepn xkn 0 {half}
xnk xkn vdd 0 0 sg13_lv_nmos w=0.15u l=0.59u ng=1
vkeepn2 xkn2 0 {half}
xnk2a xkn2 vdd 0 0 sg13_lv_nmos w=0.15u l=0.59u ng=1
xnk2b xkn2 vdd 0 0 sg13_lv_nmos w=0.15u l=0.59u ng=1

.control
op
let fall_ratio = abs(i(vfall) / i(vkeepp))
let rise_ratio = abs(i(vrise) / i(vkeepn))
let fall_ratio_double = abs(i(vfall) / i(vkeepp2))
let rise_ratio_double = abs(i(vrise) / i(vkeepn2))
echo "fall_ratio = $&fall_ratio"
echo "rise_ratio = $&rise_ratio"
echo "fall_ratio_double = $&fall_ratio_double"
echo "rise_ratio_double = $&rise_ratio_double"
.endc
.end
