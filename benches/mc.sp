* mismatch sample: q and offset
.include lib/fixture.spice
.include ../build/spice/biquad_sch.spice
xdut vdd 0 iref vc vp inp inn bpp bpn lpp lpn vcm biquad_sch
vip inp_s icm dc {vi_cm} ac 0.5
vin inn_s icm dc {vi_cm} ac -0.5
.control
set num_threads=1
.include lib/optran.inc

* tune f0, V_P at its published value
set s_lo = 0.4
set s_hi = 1.4
.include lib/search_f0.inc
* the last search step's q; -1 (no peak) fails the row
echo "vc_v = $s_vc"
echo "q = $&m_q"

* offset from a supply ramp, inputs at the common mode
alterparam ramp = 1
reset
.include lib/optran.inc
save v(bpp) v(bpn) v(lpp) v(lpn)
tran 20n 60u 50u 50n
linearize
let vbp = v(bpp) - v(bpn)
let vlp = v(lpp) - v(lpn)
set wr_singlescale
set wr_vecnames
wrdata offset.dat vbp vlp
.endc
.end
