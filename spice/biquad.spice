.subckt biquad vdd vss iref vc vp inp inn bpp bpn lpp lpn vcm
xcore vdd vss iref vc vp inp inn bpp bpn lpp lpn vcm vpo1 vpo1 vpo2 vpo2 biquad_core
.ends biquad

* biquad with each common-mode loop brought out as two nets (vpoNc from the cmfb, vpoN to the ota), so that
* the common-mode loop bench can break the loops; biquad joins them
.subckt biquad_core vdd vss iref vc vp inp inn bpp bpn lpp lpn vcm vpo1c vpo1 vpo2c vpo2
xbias vdd vss iref vc vp vcm vcmi ib1 ib2 ib3 ib4 ibc1 ibc2 ibs1 ibs2 bias

* the substrate (each leaf's vsub) is joined to vss here

* gm_i, +G, output sources from its own replica
xgi vdd vss vss inp inn bp_p bp_n ib1 vpri vpri ota
* gm1 from LP, inputs crossed (-G), integrating on BP
xint1 vdd vss vss lp_n lp_p bp_p bp_n ib2 ibc1 vcmi vp vpo1c vpo1 integ
* gm2 from BP, +G, integrating on LP
xint2 vdd vss vss bp_p bp_n lp_p lp_n ib3 ibc2 vcmi vp vpo2c vpo2 integ
* gm3 from BP to BP, inputs crossed (-G/20): Q-hat = 20
xg3 vdd vss vss bp_n bp_p bp_p bp_n ib4 vpr3 vpr3 ota_damp

* followers into the next stage's 1 pF
xsfb vdd vss bp_p bp_n bpp bpn ibs1 sf
xsfl vdd vss lp_p lp_n lpp lpn ibs2 sf

* estimated wiring between cells
cw_bp_p bp_p vss 60f
cw_bp_n bp_n vss 60f
cw_lp_p lp_p vss 40f
cw_lp_n lp_n vss 40f
cw_ib1 ib1 vss 20f
cw_ib2 ib2 vss 20f
cw_ib3 ib3 vss 20f
cw_ib4 ib4 vss 20f
cw_vcm vcm vss 30f
cw_vcmi vcmi vss 30f
cw_vp vp vss 30f
.ends biquad_core
