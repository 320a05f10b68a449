* bench around the biquad
.include ../../spice/biquad.spice
.include ../../spice/params.spice
* with ramp = 1 the supply, v_c and v_p rise from 0 over t_ramp (v_p may wait until t_vp0); with ramp = 0
* they stand from t = 0, as the pseudo-transient operating point needs
.param vc_set=vc_nom vp_set=vp_nom t_ramp=10u t_vp0=1n t_vp1=10u vi_cm=0 ramp=0 vc_ac=0 t_rel=1
vsup vdd 0 dc {vdd} pwl(0 {vdd*(1-ramp)} {t_ramp} {vdd})
* iref hangs from the same supply source
iref vdd iref dc 10u
vvc vc_s 0 dc {vc_set} ac {vc_ac} pwl(0 {vc_set*(1-ramp)} {t_ramp} {vc_set})
rvc vc_s vc 1k
vvp vp_s 0 dc {vp_set} pwl(0 {vp_set*(1-ramp)} {t_vp0} {vp_set*(1-ramp)} {t_vp1} {vp_set})
* the v_p driver lets go at t_rel
svp vp_s vp rel 0 release
.model release sw vt=0.5 vh=0.1 ron=1k roff=1e13
vrel rel 0 dc 1 pwl(0 1 {t_rel} 1 {t_rel+10n} 0)
* inputs through 1 kOhm a side from the vcm port itself, which they load as the driving stage would;
* icm is that port, joined by a 0 V source that reads the current drawn from it, and the input
* sources' own dc value (vi_cm) moves the input common mode for a crossing run
vicm vcm icm dc 0
rip inp_s inp 1k
rin inn_s inn 1k
* the next stage
cbpp bpp 0 1p
cbpn bpn 0 1p
clpp lpp 0 1p
clpn lpn 0 1p
