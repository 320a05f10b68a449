* f0 at v_c = 1.4 v
.include lib/fixture.spice
xdut vdd 0 iref vc vp inp inn bpp bpn lpp lpn vcm biquad
vip inp_s icm dc {vi_cm} ac 0.5
vin inn_s icm dc {vi_cm} ac -0.5
.control
set num_threads=1
.include lib/optran.inc
alterparam vc_set = 1.4
reset
.include lib/optran.inc
ac dec 1000 100k 10meg
let m_h = v(bpp) - v(bpn)
.include lib/ac_f0q.inc
let m_fmax = m_f0 / 1e6
echo "f0_max_mhz = $&m_fmax"
.endc
.end
