* ring-down at the published operating point
.include lib/fixture.spice
.param ramp=1
xdut vdd 0 iref vc vp inp inn bpp bpn lpp lpn vcm biquad
vip inp_s icm dc {vi_cm} pwl(0 {vi_cm} 40u {vi_cm} 40.02u {vi_cm+10m})
vin inn_s icm dc {vi_cm} pwl(0 {vi_cm} 40u {vi_cm} 40.02u {vi_cm-10m})
.tran 10n 70u 0 10n
.control
set num_threads=1
.include lib/optran.inc
save v(bpp) v(bpn) v(lpp) v(lpn) v(inp_s) v(inn_s) v(xdut.xcore.lp_p) v(xdut.xcore.lp_n)
run
linearize
let vbp = v(bpp) - v(bpn)
let vlp = v(lpp) - v(lpn)
let vin = v(inp_s) - v(inn_s)
let vlpi = v(xdut.xcore.lp_p) - v(xdut.xcore.lp_n)
set wr_singlescale
set wr_vecnames
wrdata ring.dat vbp vlp vin vlpi
.endc
.end
