* thd at the bp output
.param vi_amp=1m swing=0.31
* control sees swing through .csparam, which takes the last .param of that name
.csparam swing={swing}
.include lib/fixture.spice
xdut vdd 0 iref vc vp inp inn bpp bpn lpp lpn vcm biquad
vip inp_s icm dc {vi_cm} ac 0.5 sin({vi_cm} {vi_amp/2} 1meg 15u)
vin inn_s icm dc {vi_cm} ac -0.5 sin({vi_cm} {-vi_amp/2} 1meg 15u)

.control
set num_threads=1
.include lib/optran.inc
.include lib/supply.inc

* tune f0 and Q
set s_lo = 0.4
set s_hi = 1.4
.include lib/search_f0.inc
set s_qt = 10
set s_lo = 0
set s_hi = $s_vdd
.include lib/search_q.inc
echo "vc_v = $s_vc"
echo "vp_v = $s_vp"

* tone for the target swing, differential volts peak to peak
* m_h is still the ac response at the found V_C and V_P, from the last run of search_q.inc
let m_mag = mag(m_h)
meas ac m_g find m_mag at=1e6
let m_amp = swing / 2 / m_g
set s_amp = "$&m_amp"

* first pass from a supply ramp
alterparam vi_amp = $s_amp
alterparam ramp = 1
reset
.include lib/optran.inc
save v(bpp) v(bpn)
tran 5n 45u 0 10n

* rescale the tone
* compression or a tone a little off the peak can leave the swing short, so the tone is scaled
* once by the first pass's swing, read 20 us after the tone's start: six time constants of the ring-up
* (Q/(pi f0) = 3.2 us) leave 0.2 %, against the 3 % that the swing keeps above 300 mVpp
let vbp = v(bpp) - v(bpn)
meas tran m_pp1 pp vbp from=35u to=45u
let m_amp2 = $s_amp * swing / m_pp1
set s_amp = "$&m_amp2"
let m_mvpp = 2 * m_amp2 * 1e3
echo "vin_mvpp = $&m_mvpp"

* second pass
alterparam vi_amp = $s_amp
reset
.include lib/optran.inc
save v(bpp) v(bpn)
tran 5n 65u 0 10n
linearize
let vbp = v(bpp) - v(bpn)
set wr_singlescale
set wr_vecnames
wrdata tone.dat vbp
.endc
.end
