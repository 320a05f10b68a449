* q and f0 against v_p
.include lib/fixture.spice
xdut vdd 0 iref vc vp inp inn bpp bpn lpp lpn vcm biquad
vip inp_s icm dc {vi_cm} ac 0.5
vin inn_s icm dc {vi_cm} ac -0.5

.control
set num_threads=1
.include lib/optran.inc
.include lib/supply.inc

* v_p from 0 to the supply in 36 steps, v_c at vc_nom
* each point's f0 and q go into a plot of their own, which a new analysis does not replace
setplot new
set s_res = "$curplot"
let vp_v = vector(37) * $s_vdd / 36
let f0_hz = vp_v * 0
let q = vp_v * 0
set s_i = 0
repeat 37
  let m_v = {$s_res}.vp_v[$s_i]
  set s_v = "$&m_v"
  alterparam vp_set = $s_v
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
setscale vp_v
set wr_singlescale
set wr_vecnames
wrdata q_vp.dat f0_hz q
let m_qlo = q[0]
let m_qhi = q[36]
echo "q_vp0 = $&m_qlo"
echo "q_vdd = $&m_qhi"
.endc
.end
