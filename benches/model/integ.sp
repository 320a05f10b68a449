* integrator's output impedance against v_p, for the model
.param ib=14u ibc=3.5u vcmi_v=0.5 vp_set=0.9
vsup vdd 0 dc {vdd}
vcmv cm 0 dc {vcmi_v}
iib ib 0 dc {ib}
iibc ibc 0 dc {ibc}
vvp vp 0 dc {vp_set}
xdut vdd 0 0 inp inn outp outn ib ibc cm vp vpo vpo integ

* dc path: the output, low-passed at 0.16 mHz, fed back to the input at 1 %; nothing of it at 100 kHz
bfo fo 0 v = v(outp) - v(outn)
rf fo f 1g
cf f 0 1u
bip inp 0 v = v(cm) - 0.005 * v(f)
bin inn 0 v = v(cm) + 0.005 * v(f)

* differential test current: +0.5 into outp, -0.5 into outn, so v(outp, outn) is the impedance of one side
iip 0 outp dc 0 ac 0.5
iin 0 outn dc 0 ac -0.5

.control
set num_threads=1
set wr_singlescale
set appendwrite
op
let m_vdd = v(vdd)
set s_vdd = "$&m_vdd"
foreach s_vp 0 0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.425 0.45 0.475 0.5 0.525 0.55 0.575 0.6 0.625 0.65 0.675 0.7 0.725 0.75 0.775 0.8 0.825 0.85 0.875 0.9 0.925 0.95 0.975 1 1.025 1.05 1.075 1.1 1.125 1.15 1.175 1.2 1.225 1.25 1.275 1.3 1.325 1.35 1.375 1.4 1.425 1.45 1.475 1.5 1.525 1.55 1.575 1.6 $s_vdd
  alter vvp dc = $s_vp
  ac dec 10 100k 10meg
  let vpv = real(frequency) * 0 + $s_vp
  let zr = real(v(outp) - v(outn))
  let zi = imag(v(outp) - v(outn))
  wrdata integ_z.dat vpv zr zi
end
.endc
.end
