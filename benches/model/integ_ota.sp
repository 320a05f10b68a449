* the ota inside the drawn integrator: transconductance and input admittance against ib, for the model
.param ib=14u ibc=3.5u vcmi_v=0.5
vsup vdd 0 dc {vdd}
vcmv cm 0 dc {vcmi_v}
vvp vp 0 dc 0.9
* outputs held at the common mode through sense sources, inputs through sense sources
iib2 ib2 0 dc {ib}
iibc2 ibc2 0 dc {ibc}
vd vd 0 dc 0 ac 1
bgp gp 0 v = v(cm) + v(vd) / 2
bgn gn 0 v = v(cm) - v(vd) / 2
vgp gp gip 0
vgn gn gin 0
xg vdd 0 0 gip gin gop gon ib2 ibc2 cm vp gpo gpo integ
vgop gop cm dc 0
vgon gon cm dc 0

.control
set num_threads=1
set wr_singlescale
set appendwrite
foreach s_ib 8.0000e-07 1.0000e-06 1.2500e-06 1.5625e-06 1.9531e-06 2.4414e-06 3.0518e-06 3.8147e-06 4.7684e-06 5.9605e-06 7.4506e-06 9.3132e-06 1.1642e-05 1.4552e-05 1.8190e-05 2.2737e-05 2.8422e-05 3.5527e-05 4.4409e-05 5.5511e-05 6.9389e-05
  alter iib2 dc = $s_ib
  foreach s_vd 0 0.1
    alter vd dc = $s_vd
    ac lin 1 1meg 1meg
    let ibv = $s_ib
    let vdv = $s_vd
    let yr = real(i(vgop) - i(vgon))
    let yi = imag(i(vgop) - i(vgon))
    let xr = real(i(vgp) - i(vgn))
    let xi = imag(i(vgp) - i(vgn))
    wrdata integ_gm.dat ibv vdv yr yi xr xi
  end
end
.endc
.end
