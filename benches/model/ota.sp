* ota and ota_damp against their bias current, for the model
.option sparse
.param ib=14u vcmi_v=0.5
vsup vdd 0 dc {vdd}
vcmv cm 0 dc {vcmi_v}
vd vd 0 dc 0 ac 1
bp inp 0 v = v(cm) + v(vd) / 2
bn inn 0 v = v(cm) - v(vd) / 2
* each cell's input current through sense sources
vi1p inp i1p 0
vi1n inn i1n 0
vi2p inp i2p 0
vi2n inn i2n 0

* ota with its output sources from its own replica, as gm_i; outputs held at the common mode by sense sources
iib ibx 0 dc {ib}
vsib ib1 ibx 0
x1 vdd 0 0 i1p i1n o1p o1n ib1 r1 r1 ota
vo1p o1p op dc 0
vo1n o1n on dc 0
* ota_damp on a copy of the same current
fib ib2 0 vsib 1
x2 vdd 0 0 i2p i2n o2p o2n ib2 r2 r2 ota_damp
vo2p o2p op dc 0
vo2n o2n on dc 0
* differential output voltage about the common mode
vo vo 0 dc 0 ac 0
bop op 0 v = v(cm) + v(vo) / 2
bon on 0 v = v(cm) - v(vo) / 2
* differential output currents as voltages, for .noise
h1p n1p 0 vo1p 1
h1n n1n 0 vo1n 1
h2p n2p 0 vo2p 1
h2n n2n 0 vo2n 1

.control
set num_threads=1
set wr_singlescale
set appendwrite
foreach s_ib 8.0000e-07 1.0000e-06 1.2500e-06 1.5625e-06 1.9531e-06 2.4414e-06 3.0518e-06 3.8147e-06 4.7684e-06 5.9605e-06 7.4506e-06 9.3132e-06 1.1642e-05 1.4552e-05 1.8190e-05 2.2737e-05 2.8422e-05 3.5527e-05 4.4409e-05 5.5511e-05 6.9389e-05
  alter iib dc = $s_ib
  alter vd dc = 0
  * static transfer, at 50 mV steps: the transconductance itself comes from the ac analysis
  dc vd -0.6 0.6 0.05
  let ibv = vd * 0 + $s_ib
  let i1 = i(vo1p) - i(vo1n)
  let i2 = i(vo2p) - i(vo2n)
  wrdata ota_dc.dat ibv i1 i2
  * transconductance and input admittance at 1 mhz, at v_d = 0 and 0.1 V
  foreach s_vd 0 0.1
    alter vd dc = $s_vd
    ac lin 1 1meg 1meg
    let ibv = $s_ib
    let vdv = $s_vd
    let y1r = real(i(vo1p) - i(vo1n))
    let y1i = imag(i(vo1p) - i(vo1n))
    let y2r = real(i(vo2p) - i(vo2n))
    let y2i = imag(i(vo2p) - i(vo2n))
    let x1r = real(i(vi1p) - i(vi1n))
    let x1i = imag(i(vi1p) - i(vi1n))
    let x2r = real(i(vi2p) - i(vi2n))
    let x2i = imag(i(vi2p) - i(vi2n))
    wrdata ota_gm.dat ibv vdv y1r y1i y2r y2i x1r x1i x2r x2i
  end
  * output admittance at 1 mhz, input at rest
  alter vd dc = 0
  alter vd ac = 0
  alter vo ac = 1
  ac lin 1 1meg 1meg
  let ibv = $s_ib
  let y1r = real(i(vo1p) - i(vo1n))
  let y1i = imag(i(vo1p) - i(vo1n))
  let y2r = real(i(vo2p) - i(vo2n))
  let y2i = imag(i(vo2p) - i(vo2n))
  wrdata ota_yo.dat ibv y1r y1i y2r y2i
  alter vd ac = 1
  alter vo ac = 0
  * output-current noise
  noise v(n1p, n1n) vd dec 10 10k 10meg
  setplot previous
  let ibv = frequency * 0 + $s_ib
  let s1 = onoise_spectrum
  wrdata ota_n1.dat ibv s1
  noise v(n2p, n2n) vd dec 10 10k 10meg
  setplot previous
  let ibv = frequency * 0 + $s_ib
  let s2 = onoise_spectrum
  wrdata ota_n2.dat ibv s2
end
* output current against output voltage, input at rest, at every third ib
alter vd dc = 0
foreach s_ib 8.0000e-07 1.5625e-06 3.0518e-06 5.9605e-06 1.1642e-05 2.2737e-05 4.4409e-05 6.9389e-05
  alter iib dc = $s_ib
  dc vo -1 1 0.04
  let ibv = vo * 0 + $s_ib
  let i1 = i(vo1p) - i(vo1n)
  let i2 = i(vo2p) - i(vo2n)
  wrdata ota_out.dat ibv i1 i2
end
.endc
.end
