* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param vdd=1.8
.param vc_nom=0.8179
.param vp_nom=0.8535
.param vc_set=vc_nom vp_set=vp_nom t_ramp=10u t_vp0=1n t_vp1=10u vi_cm=0 ramp=0 vc_ac=0 t_rel=1
