* im3 of two tones at the bp output
.param va=1m vb=1m envelope=0.3
* control sees envelope through .csparam, which takes the last .param of that name
.csparam envelope={envelope}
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

* tones for a quarter of the envelope each at the output: 75 mV peak each for the row's 300 mVpp
* m_h is still the ac response at the found V_C and V_P, from the last run of search_q.inc
let m_mag = mag(m_h)
meas ac m_ga find m_mag at=0.98e6
meas ac m_gb find m_mag at=1.02e6
let m_a = envelope / 4 / m_ga
let m_b = envelope / 4 / m_gb
let m_aim = envelope * 1e3
set s_envaim = "$&m_aim"
set s_a = "$&m_a"
set s_b = "$&m_b"

* rescale both tones from a supply ramp
* compression lowers the envelope, so the tones are scaled until it lies within 1 % above its aim; the
* ring-up (Q/(pi f0) = 3.2 us) from the tones' start at 12 us has settled by 35 us
alterparam ramp = 1
set s_passes = 5
.include lib/envelope.inc
let m_mvpp = 2 * ($s_a + $s_b) * 1e3
echo "vin_mvpp = $&m_mvpp"
echo "env_mvpp = $s_env"
echo "env_passes = $s_pass"

* the pass that landed is the record; without one the deck writes none and the post fails
if $s_landed = 1
  let vbp = v(bpp) - v(bpn)
  set wr_singlescale
  set wr_vecnames
  wrdata two.dat vbp
else
  echo "no envelope within 1 % above $s_envaim mVpp in $s_passes passes"
end
.endc
.end
