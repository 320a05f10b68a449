.subckt integ vdd vss vsub inp inn outp outn ib ibc vcm vp vpo_c vpo
* vpo_c and vpo are joined in biquad; two ports let the common-mode loop bench break the loop
* without an element inside this cell
xota vdd vss vsub inp inn outp outn ib vpo vpr ota
xcmfb vdd vss vsub outp outn vcm vpo_c ibc cmfb

* integrating capacitors
* 10.0 pF a side for w0 = G/C with G = 62.8 uS at 1 MHz; 8 units of 24.85 um a side, interleaved in the layout
xc1a outp mp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
xc1b outp mp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
xc1c outp mp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
xc1d outp mp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
xc1e outp mp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
xc1f outp mp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
xc1g outp mp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
xc1h outp mp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
xc2a outn mn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
xc2b outn mn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
xc2c outn mn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
xc2d outn mn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
xc2e outn mn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
xc2f outn mn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
xc2g outn mn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
xc2h outn mn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1

* phase lead
* MP hangs from vss, so r_d follows neither the output common mode nor the signal; its p-well body, inside
* its own deep n-well, is on vss and not on the substrate
* W 20 in two fingers: Q = 20 at V_P = 1.59 V at tt, Q at V_P = vdd below 40 at V_C = 0.4 V, and Q = 10 at 0.91 V, where the overdrive keeps Q at ss_cold off its floor; L 1.5 so r_d falls at cold
xmp1 mp vp vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xmp2 mn vp vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
* about 5 kOhm keeps the capacitors in the loop with V_P low or open; drawn over the substrate
xrp1 mp vss vsub sky130_fd_pr__res_high_po_0p35 L=4.2 mult=1 m=1
xrp2 mn vss vsub sky130_fd_pr__res_high_po_0p35 L=4.2 mult=1 m=1

* estimated wiring, each net's total in the drawn integrator's extraction less the leaves' own
cw_outp outp vss 205f
cw_outn outn vss 205f
cw_mp mp vss 265f
cw_mn mn vss 264f
cw_vpo vpo vss 38f
cw_vpo_c vpo_c vss 33f
cw_ib ib vss 52f
cw_ibc ibc vss 65f
cw_vcm vcm vss 12f
.ends integ
