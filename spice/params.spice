* The published operating point of ardentbiquad: V_C and V_P that give f0 = 1 MHz and Q = 10 at the
* typical corner (tt, 1.8 V, 27 C), with the schematic. Found by the qtune and tune benches' searches
* at tt; the run that found them is named in README.md.
.param vc_nom=0.8019
.param vp_nom=1.1473
