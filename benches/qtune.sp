* q tuning at the published v_c
.include lib/fixture.spice
xdut vdd 0 iref vc vp inp inn bpp bpn lpp lpn vcm biquad
vip inp_s icm dc {vi_cm} ac 0.5
vin inn_s icm dc {vi_cm} ac -0.5
.control
set num_threads=1
.include lib/optran.inc
.include lib/supply.inc
* q at v_p = vdd
alterparam vp_set = $s_vdd
reset
.include lib/optran.inc
ac dec 1000 100k 10meg
let m_h = v(bpp) - v(bpn)
.include lib/ac_f0q.inc
set s_qvdd = "$&m_q"
* q at v_p = 0, r_par alone gives the lead
alterparam vp_set = 0
reset
.include lib/optran.inc
ac dec 1000 100k 10meg
let m_h = v(bpp) - v(bpn)
.include lib/ac_f0q.inc
set s_qvp0 = "$&m_q"
* v_p for q = 5, 10, 20
set s_qt = 5
set s_lo = 0
set s_hi = $s_vdd
.include lib/search_q.inc
set s_q5 = "$s_q"
set s_f5 = "$s_f0"
set s_v5 = "$s_vp"
set s_qt = 10
set s_lo = 0
set s_hi = $s_vdd
.include lib/search_q.inc
set s_q10 = "$s_q"
set s_f10 = "$s_f0"
set s_v10 = "$s_vp"
set s_qt = 20
set s_lo = 0
set s_hi = $s_vdd
.include lib/search_q.inc
set s_q20 = "$s_q"
set s_f20 = "$s_f0"
set s_v20 = "$s_vp"
* f0 move against the q = 10 setting's f0; a missing f0 makes it 100 %
let m_fs = vector(3)
let m_fs[0] = $s_f5
let m_fs[1] = $s_f10
let m_fs[2] = $s_f20
let m_shift = (vecmax(m_fs) - vecmin(m_fs)) / $s_f10 * 100
if vecmin(m_fs) <= 0
  let m_shift = 100
end
echo "vp5_v = $s_v5"
echo "vp10_v = $s_v10"
echo "vp20_v = $s_v20"
echo "q5 = $s_q5"
echo "q10 = $s_q10"
echo "q20 = $s_q20"
echo "f0_shift_pct = $&m_shift"
echo "q_vdd = $s_qvdd"
echo "q_vp0 = $s_qvp0"
.endc
.end
