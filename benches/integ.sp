* thd of one integrator
.param i0=13u va=0.3
.include ../spice/params.spice
xdut vdd 0 0 inp inn outp outn ib ibc vcm vp vpo vpo integ
vsup vdd 0 dc {vdd}
iib ib 0 dc {i0}
iibc ibc 0 dc {i0/4}
vvcm vcm 0 dc 0.5
vvp vp 0 dc {vp_nom}

* input from 1 kOhm a side
* the dc path feeds 2 % of the output back to the input without loading the output: a loop gain of
* about 18 at dc, 0.02 at 1 MHz; its settling (8 us) is over by 60 us
vsig sig 0 dc 0 ac 1 sin(0 {va} 1meg 1u)
bip inp_x 0 v = 0.5 + v(sig) / 2 - 0.01 * (v(outp) - v(outn))
bin inn_x 0 v = 0.5 - v(sig) / 2 + 0.01 * (v(outp) - v(outn))
rsp inp_x inp 1k
rsn inn_x inn 1k

.control
set num_threads=1

* i0 for unity gain at 1 mhz
* gain from the integrator's own input pins, so the dc path does not enter it; 14 halvings of 4..40 uA
set s_lo = 4e-6
set s_hi = 40e-6
repeat 14
  let m_mid = ($s_lo + $s_hi) / 2
  set s_i0 = "$&m_mid"
  alterparam i0 = $s_i0
  reset
  ac lin 1 1meg 1meg
  let m_g = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
  if m_g < 1
    set s_lo = "$s_i0"
  else
    set s_hi = "$s_i0"
  end
end
let m_i0 = $s_i0 * 1e6
echo "i0_ua = $&m_i0"
echo "gain = $&m_g"

* tone for 300 mvpp out
* the gain compresses with amplitude, so the tone is scaled twice by the swing it gave
set s_va = 0.15
repeat 2
  alterparam va = $s_va
  reset
  save v(outp) v(outn)
  tran 5n 70u 0 5n
  let vout = v(outp) - v(outn)
  meas tran m_pp pp vout from=60u to=70u
  let m_va = $s_va * 0.302 / m_pp
  set s_va = "$&m_va"
end
alterparam va = $s_va
reset
save v(outp) v(outn)
tran 5n 70u 0 5n
linearize
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata out.dat vout
.endc
.end
