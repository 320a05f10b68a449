* published operating point: f0 = 1 MHz and Q = 10 at tt, 1.8 V, 27 C, extracted integrator
.param vc_nom=0.7840
.param vp_nom=0.9083
