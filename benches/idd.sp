* supply current
.include lib/fixture.spice
.param ramp=1
xdut vdd 0 iref vc vp inp inn bpp bpn lpp lpn vcm biquad
vip inp_s icm dc {vi_cm}
vin inn_s icm dc {vi_cm}
.control
set num_threads=1
.include lib/optran.inc
save i(vsup)
tran 20n 50u 0 50n
meas tran m_isup avg i(vsup) from=40u to=50u
let m_idd = -m_isup * 1e6
echo "idd_ua = $&m_idd"
.endc
.end
