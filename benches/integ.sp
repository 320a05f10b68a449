* thd of one integrator in its place
.param vc_set=0.8 va=0.15
.include ../spice/params.spice
vsup vdd 0 dc {vdd}
iref vdd iref dc 10u
vvc vc_s 0 dc {vc_set}
rvc vc_s vc 1k
vvp vp_s 0 dc {vp_nom}
rvp vp_s vp 1k
xbias vdd 0 iref vc vp vcm vcmi ib1 ib2 ib3 ib4 ibc1 ibc2 ibs1 ibs2 bias
xdut vdd 0 0 inp inn outp outn ib1 ibc1 vcmi vp vpo vpo integ

* the next stage
* the other integrator's ota: its outputs are joined onto its own output sources' gate, so that they
* settle with no element of the bench
xload vdd 0 0 outp outn lo lo ib2 lo lvpr ota
xsf vdd 0 outp outn sfp sfn ibs1 sf
csfp sfp 0 1p
csfn sfn 0 1p

* input from the vcm port through 1 kOhm a side
* the dc servo is the bench's own, outside the ip: 1 % of the differential output back to each input,
* a loop gain of about 18 at dc and 0.02 at 1 MHz; its settling (8 us) is over by 60 us
vsp ap vcm dc 0 ac 0.5 sin(0 {va/2} 1meg 1u)
vsn an vcm dc 0 ac -0.5 sin(0 {-va/2} 1meg 1u)
esp bp ap outp outn -0.01
esn bn an outp outn 0.01
rsp bp inp 1k
rsn bn inn 1k

.control
set num_threads=1

* v_c for unity gain at 1 mhz
* gain from the integrator's own input pins, so the servo does not enter it; 14 halvings of 0.4..1.4 V
set s_lo = 0.4
set s_hi = 1.4
repeat 14
  let m_mid = ($s_lo + $s_hi) / 2
  set s_vc = "$&m_mid"
  alterparam vc_set = $s_vc
  reset
  .include lib/optran.inc
  ac lin 1 1meg 1meg
  let m_g = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
  if m_g < 1
    set s_lo = "$s_vc"
  else
    set s_hi = "$s_vc"
  end
end
echo "vc_v = $s_vc"
echo "gain = $&m_g"

* tone for 300 mvpp out
* the gain compresses with amplitude, so the tone is scaled twice by the swing it gave
set s_va = 0.15
repeat 2
  alterparam va = $s_va
  reset
  .include lib/optran.inc
  save v(outp) v(outn)
  tran 5n 70u 0 5n
  let vout = v(outp) - v(outn)
  meas tran m_pp pp vout from=60u to=70u
  let m_va = $s_va * 0.302 / m_pp
  set s_va = "$&m_va"
end
alterparam va = $s_va
reset
.include lib/optran.inc
save v(outp) v(outn)
tran 5n 70u 0 5n
linearize
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata out.dat vout
.endc
.end
