* follower pair, for the model
.option sparse
.param ibs=5u vcmi_v=0.5
vsup vdd 0 dc {vdd}
vcmv cm 0 dc {vcmi_v}
vd vd 0 dc 0 ac 1
bp ip 0 v = v(cm) + v(vd) / 2
bn in 0 v = v(cm) - v(vd) / 2
* input currents through sense sources
vsp ip inp 0
vsn in inn 0
iib ib 0 dc {ibs}
xdut vdd 0 inp inn outp outn ib sf
* the next stage
cop outp 0 1p
con outn 0 1p

.control
set num_threads=1
set wr_singlescale
op
let m_vocm = (v(outp) + v(outn)) / 2
echo "sf_vocm = $&m_vocm"
set appendwrite
foreach s_f 10k 1meg
  ac lin 1 $s_f $s_f
  let hr = real(v(outp) - v(outn))
  let hi = imag(v(outp) - v(outn))
  let cr = real(i(vsp) - i(vsn))
  let ci = imag(i(vsp) - i(vsn))
  wrdata sf_ac.dat hr hi cr ci
end
unset appendwrite
noise v(outp, outn) vd dec 10 10k 10meg
setplot previous
let sn = onoise_spectrum
wrdata sf_noise.dat sn
.endc
.end
