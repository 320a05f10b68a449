* f0 and q against v_c
.include lib/fixture.spice
xdut vdd 0 iref vc vp inp inn bpp bpn lpp lpn vcm biquad
vip inp_s icm dc {vi_cm} ac 0.5
vin inn_s icm dc {vi_cm} ac -0.5

.control
set num_threads=1

* v_c from 0.4 to 1.4 v in steps of 50 mv, v_p at vp_nom
* each point's f0 and q go into a plot of their own, which a new analysis does not replace
setplot new
set s_res = "$curplot"
let vc_v = vector(21) * 0.05 + 0.4
let f0_hz = vc_v * 0
let q = vc_v * 0
set s_i = 0
repeat 21
  let m_v = {$s_res}.vc_v[$s_i]
  set s_v = "$&m_v"
  alterparam vc_set = $s_v
  reset
  .include lib/optran.inc
  ac dec 1000 100k 10meg
  let m_h = v(bpp) - v(bpn)
  .include lib/ac_f0q.inc
  let {$s_res}.f0_hz[$s_i] = m_f0
  let {$s_res}.q[$s_i] = m_q
  let m_i = $s_i + 1
  set s_i = "$&m_i"
end

* a missing peak or edge stays -1 in the file
setplot $s_res
setscale vc_v
set wr_singlescale
set wr_vecnames
wrdata f0_vc.dat f0_hz q
let m_flo = f0_hz[0] / 1e6
let m_fhi = f0_hz[20] / 1e6
echo "f0_lo_mhz = $&m_flo"
echo "f0_hi_mhz = $&m_fhi"
.endc
.end
