* whole circuit at v_c = 0.5, 0.9 and 1.3 V, v_p at the published q = 10 setting, for the model
.include ../lib/fixture.spice
xdut vdd 0 iref vc vp inp inn bpp bpn lpp lpn vcm biquad
vip inp_s icm dc {vi_cm} ac 0.5
vin inn_s icm dc {vi_cm} ac -0.5

.control
set num_threads=1
.include ../lib/optran.inc
.include ../lib/supply.inc
* the model is run at the v_p that the pin sees through the bench's 1 kOhm, read at the published point
let m_vp = v(vp)
set s_vpin = "$&m_vp"
foreach s_v 0.5 0.9 1.3
  alterparam vc_set = $s_v
  reset
  .include ../lib/optran.inc
  ac dec 1000 100k 10meg
  let m_h = v(bpp) - v(bpn)
  .include ../lib/ac_f0q.inc
  echo "point $s_v $s_vpin $&m_f0 $&m_q"
end
.endc
.end
