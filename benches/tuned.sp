* ring-down, tuned at the corner
.include lib/fixture.spice
xdut vdd 0 iref vc vp inp inn bpp bpn lpp lpn vcm biquad
vip inp_s icm dc {vi_cm} ac 0.5 pwl(0 {vi_cm} 50u {vi_cm} 50.02u {vi_cm+10m})
vin inn_s icm dc {vi_cm} ac -0.5 pwl(0 {vi_cm} 50u {vi_cm} 50.02u {vi_cm-10m})

.control
set num_threads=1
.include lib/optran.inc
.include lib/supply.inc

* tune f0 and q
set s_lo = 0.4
set s_hi = 1.4
.include lib/search_f0.inc
set s_qt = 10
set s_lo = 0
set s_hi = $s_vdd
.include lib/search_q.inc
echo "vc_v = $s_vc"
echo "vp_v = $s_vp"

* supply ramp, v_p held at 0 until 15 us, step at 50 us
alterparam ramp = 1
alterparam t_vp0 = 15u
alterparam t_vp1 = 25u
reset
.include lib/optran.inc
save v(bpp) v(bpn) v(lpp) v(lpn) v(inp_s) v(inn_s) v(xdut.xcore.lp_p) v(xdut.xcore.lp_n)
tran 10n 80u 0 10n
linearize
let vbp = v(bpp) - v(bpn)
let vlp = v(lpp) - v(lpn)
let vin = v(inp_s) - v(inn_s)
let vlpi = v(xdut.xcore.lp_p) - v(xdut.xcore.lp_n)
set wr_singlescale
set wr_vecnames
wrdata ring.dat vbp vlp vin vlpi

* v_p driven to vdd with the supply, let go at 20 us, step at 50 us
alterparam vp_set = $s_vdd
alterparam t_vp0 = 1n
alterparam t_vp1 = 10u
alterparam t_rel = 20u
reset
.include lib/optran.inc
save v(bpp) v(bpn) v(vp)
tran 10n 80u 0 10n
meas tran m_vprel find v(vp) at=50u
echo "vp_rel_v = $&m_vprel"
linearize
let vbp = v(bpp) - v(bpn)
wrdata released.dat vbp
.endc
.end
