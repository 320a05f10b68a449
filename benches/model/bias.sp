* bias against v_c, for the model
.param vc_set=0.9
vsup vdd 0 dc {vdd}
iref vdd iref dc 10u
vvc vc 0 dc {vc_set}
xb vdd 0 iref vc vp vcm vcmi o1 o2 o3 o4 c1 c2 s1 s2 bias
cvp vp 0 1p

* loads: the ib diodes of the four otas, each through a sense source, inputs and outputs at vcmi
vl1 l1 o1 0
vl2 l2 o2 0
vl3 l3 o3 0
vl4 l4 o4 0
ecm cm 0 vcmi 0 1
x1 vdd 0 0 cm cm cm cm l1 r1 r1 ota
x2 vdd 0 0 cm cm cm cm l2 r2 r2 ota
x3 vdd 0 0 cm cm cm cm l3 r3 r3 ota
x4 vdd 0 0 cm cm cm cm l4 r4 r4 ota_damp
* cmfb and follower references into sources at vdd - 0.7 V
el vl 0 vdd 0 1
vlc1 vl c1 0.7
vlc2 vl c2 0.7
vls1 vl s1 0.7
vls2 vl s2 0.7

.control
set num_threads=1
set wr_singlescale
dc vvc 0.3 1.5 0.025
let ib = i(vl1)
let ib4 = i(vl4)
let ibc = i(vlc1)
let ibs = i(vls1)
let vcmi = v(vcmi)
wrdata bias.dat ib ib4 ibc ibs vcmi
.endc
.end
