* whole circuit at v_c = 0.5, 0.9 and 1.3 V and the v_p for q = 5, 10 and 20 at the published v_c, for the model
* q = 10 at the published v_p, which is the q = 10 setting at tt
* v_p as set: the pull-down's 0.1 uA moves the pin 0.1 mV through the bench's 1 kOhm
.include ../lib/fixture.spice
xdut vdd 0 iref vc vp inp inn bpp bpn lpp lpn vcm biquad
vip inp_s icm dc {vi_cm} ac 0.5
vin inn_s icm dc {vi_cm} ac -0.5

.control
set num_threads=1
.include ../lib/optran.inc
.include ../lib/supply.inc
* the published v_p, as the pin sees it, from the operating point at the published v_c and v_p
let m_vp = v(vp)
set s_vp10 = "$&m_vp"
set s_qt = 5
set s_lo = 0
set s_hi = $s_vdd
.include ../lib/search_q.inc
set s_vp5 = $s_vp
set s_qt = 20
set s_lo = 0
set s_hi = $s_vdd
.include ../lib/search_q.inc
set s_vp20 = $s_vp
foreach s_p $s_vp5 $s_vp10 $s_vp20
  alterparam vp_set = $s_p
  foreach s_v 0.5 0.9 1.3
    alterparam vc_set = $s_v
    reset
    .include ../lib/optran.inc
    ac dec 1000 100k 10meg
    let m_h = v(bpp) - v(bpn)
    .include ../lib/ac_f0q.inc
    echo "point $s_v $s_p $&m_f0 $&m_q"
  end
end
.endc
.end
