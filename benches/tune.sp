* f0 tuning window
.include lib/fixture.spice
xdut vdd 0 iref vc vp inp inn bpp bpn lpp lpn vcm biquad
vip inp_s icm dc {vi_cm} ac 0.5
vin inn_s icm dc {vi_cm} ac -0.5
.control
set num_threads=1
.include lib/optran.inc
.include lib/supply.inc
* f0 at the ends of the window
alterparam vc_set = 0.4
reset
.include lib/optran.inc
ac dec 1000 100k 10meg
let m_h = v(bpp) - v(bpn)
.include lib/ac_f0q.inc
set s_f0lo = "$&m_f0"
alterparam vc_set = 1.4
reset
.include lib/optran.inc
ac dec 1000 100k 10meg
let m_h = v(bpp) - v(bpn)
.include lib/ac_f0q.inc
set s_f0hi = "$&m_f0"
* tune f0
set s_lo = 0.4
set s_hi = 1.4
.include lib/search_f0.inc
.include lib/vc_window.inc
* largest q at v_p = vdd, v_c at both ends and tuned
alterparam vp_set = $s_vdd
set s_qn = -1
.include lib/pick_max_q.inc
foreach s_v 0.4 $s_vc 1.4
  alterparam vc_set = $s_v
  reset
  .include lib/optran.inc
  ac dec 1000 100k 10meg
  let m_h = v(bpp) - v(bpn)
  .include lib/ac_f0q.inc
  .include lib/pick_max_q.inc
end
let m_flo = $s_f0lo / 1e6
let m_fhi = $s_f0hi / 1e6
echo "f0_lo_mhz = $&m_flo"
echo "f0_hi_mhz = $&m_fhi"
echo "vc_v = $s_vcp"
echo "f0_err_pct = $s_err"
echo "q_vpmax = $s_q"
.endc
.end
