* im3 of two tones at the bp output
.param va=1m vb=1m
.include lib/fixture.spice
xdut vdd 0 iref vc vp inp inn bpp bpn lpp lpn vcm biquad
vipa inp_s ipb dc {vi_cm} ac 0.5 sin({vi_cm} {va/2} 0.98meg 12u)
vipb ipb icm dc 0 sin(0 {vb/2} 1.02meg 12u)
vina inn_s inb dc {vi_cm} ac -0.5 sin({vi_cm} {-va/2} 0.98meg 12u)
vinb inb icm dc 0 sin(0 {-vb/2} 1.02meg 12u)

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

* tones for 75 mV peak each, a 300 mVpp envelope
* m_h is still the ac response at the found V_C and V_P, from the last run of search_q.inc
let m_mag = mag(m_h)
meas ac m_ga find m_mag at=0.98e6
meas ac m_gb find m_mag at=1.02e6
let m_a = 0.075 / m_ga
let m_b = 0.075 / m_gb
set s_a = "$&m_a"
set s_b = "$&m_b"

* first pass from a supply ramp
alterparam va = $s_a
alterparam vb = $s_b
alterparam ramp = 1
reset
.include lib/optran.inc
save v(bpp) v(bpn)
tran 5n 60u 0 10n

* rescale both tones
* compression lowers the envelope, so both tones are scaled once by the first pass's swing over one
* beat (25 us); the ring-up (Q/(pi f0) = 3.2 us) from the tones' start at 12 us has settled by 35 us
let vbp = v(bpp) - v(bpn)
meas tran m_pp1 pp vbp from=35u to=60u
let m_a2 = $s_a * 0.30 / m_pp1
let m_b2 = $s_b * 0.30 / m_pp1
set s_a = "$&m_a2"
set s_b = "$&m_b2"
let m_mvpp = 2 * (m_a2 + m_b2) * 1e3
echo "vin_mvpp = $&m_mvpp"

* second pass
alterparam va = $s_a
alterparam vb = $s_b
reset
.include lib/optran.inc
save v(bpp) v(bpn)
tran 5n 100u 0 10n
linearize
let vbp = v(bpp) - v(bpn)
set wr_singlescale
set wr_vecnames
wrdata two.dat vbp
.endc
.end
