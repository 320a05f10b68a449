v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -60 0 0 {name=p2 lab=vss}
C {iopin.sym} 50 -60 0 0 {name=p10 lab=vsub}
C {ipin.sym} 100 -60 0 0 {name=p3 lab=inp}
C {ipin.sym} 200 -60 0 0 {name=p4 lab=inn}
C {opin.sym} 300 -60 0 0 {name=p5 lab=outp}
C {opin.sym} 400 -60 0 0 {name=p6 lab=outn}
C {ipin.sym} 500 -60 0 0 {name=p7 lab=ib}
C {ipin.sym} 600 -60 0 0 {name=p8 lab=vpo}
C {opin.sym} 700 -60 0 0 {name=p9 lab=vpr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M1 L=2 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l100 sig_type=std_logic lab=cs}
C {lab_pin.sym} 20 230 0 1 {name=l101 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 200 0 0 {name=l102 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 200 0 1 {name=l103 sig_type=std_logic lab=cs}
T {M1: input pair, two 9 um fingers common-centroid with M2: W/L 9 gives g_m = G = 62.8 uS at 6.7 uA; 36 um^2 for offset; well on cs} -20 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M2 L=2 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l104 sig_type=std_logic lab=cs}
C {lab_pin.sym} 320 230 0 1 {name=l105 sig_type=std_logic lab=d2}
C {lab_pin.sym} 280 200 0 0 {name=l106 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 200 0 1 {name=l107 sig_type=std_logic lab=cs}
T {M2: input pair, inn side: matched to M1} 280 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MB0 L=2 W=5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 230 0 1 {name=l109 sig_type=std_logic lab=ib}
C {lab_pin.sym} 580 200 0 0 {name=l110 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 200 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {MB0: I0 diode: 16 units of 0.81 uA at I0 = 13 uA; W/L 2.5 keeps V_SD,sat low for the tail and follower sources} 580 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=MT1 L=2 W=5 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 230 0 1 {name=l113 sig_type=std_logic lab=cs}
C {lab_pin.sym} 880 200 0 0 {name=l114 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 200 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {MT1: fixed part of the tail: 6 units of I0/16; with MT2 sets G = 63 uS at I0 = 13 uA; W 5 holds it clear of triode at ss_cold, V_C 1.4 V, where the input common mode would steer the tail} 880 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 380 0 0 {name=MT2 L=1 W=2.5 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 410 0 1 {name=l117 sig_type=std_logic lab=cs}
C {lab_pin.sym} -20 380 0 0 {name=l118 sig_type=std_logic lab=gsq}
C {lab_pin.sym} 20 380 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {MT2: squarer copy into the tail: 11 units over MPD's 2, for the flattest G against amplitude over the five corners; L 1 so that the copy ratio holds against V_SD from 1.62 to 1.98 V (gsq stays near 20 MHz)} -20 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 380 0 0 {name=MFA L=2 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 410 0 1 {name=l121 sig_type=std_logic lab=spa}
C {lab_pin.sym} 280 380 0 0 {name=l122 sig_type=std_logic lab=ib}
C {lab_pin.sym} 320 380 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {MFA: follower-a source: I0/8, two MB0 units (W/L 2.5) so that it keeps V_SD,sat under spa at ss_cold, V_C 1.4 V} 280 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 380 0 0 {name=MFB L=2 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 350 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 410 0 1 {name=l125 sig_type=std_logic lab=spb}
C {lab_pin.sym} 580 380 0 0 {name=l126 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 380 0 1 {name=l127 sig_type=std_logic lab=vdd}
T {MFB: follower-b source: I0/8, two MB0 units (W/L 2.5) so that it keeps V_SD,sat under spb at ss_cold, V_C 1.4 V} 580 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 380 0 0 {name=MLA L=4 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 350 0 1 {name=l128 sig_type=std_logic lab=spa}
C {lab_pin.sym} 920 410 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 380 0 0 {name=l130 sig_type=std_logic lab=inp}
C {lab_pin.sym} 920 380 0 1 {name=l131 sig_type=std_logic lab=spa}
T {MLA: follower a: spa = inp + V_SG; 4 units so the squarer takes 1/5 of its current; well on spa; drain on vss, so vnc is free of the squarer} 880 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 560 0 0 {name=MLB L=4 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l132 sig_type=std_logic lab=spb}
C {lab_pin.sym} 20 590 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 560 0 0 {name=l134 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 560 0 1 {name=l135 sig_type=std_logic lab=spb}
T {MLB: follower b: spb = inn + V_SG; matched to MLA} -20 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 560 0 0 {name=MQA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l136 sig_type=std_logic lab=spa}
C {lab_pin.sym} 320 590 0 1 {name=l137 sig_type=std_logic lab=sqd}
C {lab_pin.sym} 280 560 0 0 {name=l138 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 560 0 1 {name=l139 sig_type=std_logic lab=spa}
T {MQA: squarer a: V_SG = V_x + v_d, one follower unit so V_x = the follower overdrive (about 0.2 V, above v_d = 0.15 V)} 280 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 560 0 0 {name=MQB L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l140 sig_type=std_logic lab=spb}
C {lab_pin.sym} 620 590 0 1 {name=l141 sig_type=std_logic lab=sqd}
C {lab_pin.sym} 580 560 0 0 {name=l142 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 560 0 1 {name=l143 sig_type=std_logic lab=spb}
T {MQB: squarer b: V_SG = V_x - v_d; ia + ib = beta_q (V_x^2 + v_d^2)} 580 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 560 0 0 {name=MQD L=1 W=0.75 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=l144 sig_type=std_logic lab=sqd}
C {lab_pin.sym} 920 590 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 560 0 0 {name=l146 sig_type=std_logic lab=sqd}
C {lab_pin.sym} 920 560 0 1 {name=l147 sig_type=std_logic lab=vsub}
T {MQD: squarer sum diode (about 0.65 uA); short L keeps sqd fast; sqd also biases the PMOS cascodes} 880 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 740 0 0 {name=MQM L=1 W=0.75 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l148 sig_type=std_logic lab=gsq}
C {lab_pin.sym} 20 770 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 740 0 0 {name=l150 sig_type=std_logic lab=sqd}
C {lab_pin.sym} 20 740 0 1 {name=l151 sig_type=std_logic lab=vsub}
T {MQM: x2 copy of the squarer sum into MPD: twice the current, a faster gsq node} -20 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 740 0 0 {name=MPD L=1 W=2.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 710 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 770 0 1 {name=l153 sig_type=std_logic lab=gsq}
C {lab_pin.sym} 280 740 0 0 {name=l154 sig_type=std_logic lab=gsq}
C {lab_pin.sym} 320 740 0 1 {name=l155 sig_type=std_logic lab=vdd}
T {MPD: squarer PMOS diode, 2 units of MT2's size: MT2 copies it} 280 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 740 0 0 {name=MN1 L=1.5 W=0.63 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 710 0 1 {name=l156 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 770 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 740 0 0 {name=l158 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 740 0 1 {name=l159 sig_type=std_logic lab=vsub}
T {MN1: mirror diode: 5 units of 0.63/1.5, W/L 0.42 for about half the g_m of a weakly inverted mirror at 6.5 uA (noise); 4.7 um^2 a device for the output offset, the most that the lag allows with Q at V_P = vdd below 40} 580 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 740 0 0 {name=MN2 L=1.5 W=0.63 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 710 0 1 {name=l160 sig_type=std_logic lab=d2}
C {lab_pin.sym} 920 770 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 740 0 0 {name=l162 sig_type=std_logic lab=d2}
C {lab_pin.sym} 920 740 0 1 {name=l163 sig_type=std_logic lab=vsub}
T {MN2: mirror diode, inn side} 880 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 920 0 0 {name=MO1 L=1.5 W=0.63 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l164 sig_type=std_logic lab=on1}
C {lab_pin.sym} 20 950 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 920 0 0 {name=l166 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 920 0 1 {name=l167 sig_type=std_logic lab=vsub}
T {MO1: output mirror: the diode's units, 1:1} -20 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 920 0 0 {name=MO2 L=1.5 W=0.63 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 890 0 1 {name=l168 sig_type=std_logic lab=on2}
C {lab_pin.sym} 320 950 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 920 0 0 {name=l170 sig_type=std_logic lab=d2}
C {lab_pin.sym} 320 920 0 1 {name=l171 sig_type=std_logic lab=vsub}
T {MO2: output mirror to outn} 280 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 920 0 0 {name=MK1 L=0.5 W=4 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 890 0 1 {name=l172 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 950 0 1 {name=l173 sig_type=std_logic lab=on1}
C {lab_pin.sym} 580 920 0 0 {name=l174 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 620 920 0 1 {name=l175 sig_type=std_logic lab=vsub}
T {MK1: NMOS cascode, 10 units: W/L 8 per unit for a low V_GS; L = 0.5 keeps the on1 node fast (lag)} 580 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 920 0 0 {name=MK2 L=0.5 W=4 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 890 0 1 {name=l176 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 950 0 1 {name=l177 sig_type=std_logic lab=on2}
C {lab_pin.sym} 880 920 0 0 {name=l178 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 920 920 0 1 {name=l179 sig_type=std_logic lab=vsub}
T {MK2: NMOS cascode, outn} 880 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=MFD L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l180 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 20 1130 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=l182 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 20 1100 0 1 {name=l183 sig_type=std_logic lab=vsub}
T {MFD: vnc diode on MFC: W/L 1/40 gives vnc about V_T + 0.33 V, which holds MO and MK each 50 mV above V_DSsat at the output's lowest; a long L lets vnc fall less than V_T when hot} -20 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1100 0 0 {name=MS1 L=1.5 W=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1130 0 1 {name=l185 sig_type=std_logic lab=xp}
C {lab_pin.sym} 280 1100 0 0 {name=l186 sig_type=std_logic lab=vpo}
C {lab_pin.sym} 320 1100 0 1 {name=l187 sig_type=std_logic lab=vdd}
T {MS1: output source for outp, gate vpo: 20 units (I_T/2); L = 1.5 halves the gate capacitance on vpo against L = 3 and keeps the cmfb's replica pole above its crossover} 280 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1100 0 0 {name=MS2 L=1.5 W=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1130 0 1 {name=l189 sig_type=std_logic lab=xn}
C {lab_pin.sym} 580 1100 0 0 {name=l190 sig_type=std_logic lab=vpo}
C {lab_pin.sym} 620 1100 0 1 {name=l191 sig_type=std_logic lab=vdd}
T {MS2: output source for outn} 580 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1100 0 0 {name=MC1 L=1 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1070 0 1 {name=l192 sig_type=std_logic lab=xp}
C {lab_pin.sym} 920 1130 0 1 {name=l193 sig_type=std_logic lab=outp}
C {lab_pin.sym} 880 1100 0 0 {name=l194 sig_type=std_logic lab=sqd}
C {lab_pin.sym} 920 1100 0 1 {name=l195 sig_type=std_logic lab=vdd}
T {MC1: PMOS cascode: L = 1 (W/L 1 per unit) for R_out, about 25 MOhm per side; gate on sqd (V_GS of MQD, about 0.5 V)} 880 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1280 0 0 {name=MC2 L=1 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l196 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 1310 0 1 {name=l197 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 1280 0 0 {name=l198 sig_type=std_logic lab=sqd}
C {lab_pin.sym} 20 1280 0 1 {name=l199 sig_type=std_logic lab=vdd}
T {MC2: PMOS cascode, outn} -20 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1280 0 0 {name=MR1 L=1 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1250 0 1 {name=l200 sig_type=std_logic lab=rn}
C {lab_pin.sym} 320 1310 0 1 {name=l201 sig_type=std_logic lab=mr1a}
C {lab_pin.sym} 280 1280 0 0 {name=l202 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 1280 0 1 {name=l203 sig_type=std_logic lab=vsub}
T {MR1: replica sink: top of a stack of 4 units of W 0.45 (MR1A..MR1C below), I_T/40 per side as measured; follows the common-mode current only} 280 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1280 0 0 {name=MR2 L=1 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1250 0 1 {name=l204 sig_type=std_logic lab=rn}
C {lab_pin.sym} 620 1310 0 1 {name=l205 sig_type=std_logic lab=mr2a}
C {lab_pin.sym} 580 1280 0 0 {name=l206 sig_type=std_logic lab=d2}
C {lab_pin.sym} 620 1280 0 1 {name=l207 sig_type=std_logic lab=vsub}
T {MR2: replica sink, inn side, stacked as MR1} 580 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1280 0 0 {name=MRK L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1250 0 1 {name=l208 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 920 1310 0 1 {name=l209 sig_type=std_logic lab=rn}
C {lab_pin.sym} 880 1280 0 0 {name=l210 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 920 1280 0 1 {name=l211 sig_type=std_logic lab=vsub}
T {MRK: replica NMOS cascode: one MK unit, so MR1/MR2 see the V_DS of MO} 880 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1460 0 0 {name=MRP L=1.5 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1490 0 1 {name=l213 sig_type=std_logic lab=vpr}
C {lab_pin.sym} -20 1460 0 0 {name=l214 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 20 1460 0 1 {name=l215 sig_type=std_logic lab=vdd}
T {MRP: replica diode: 2 output-source units carry I_T/20, so vpo = vpr matches MO; no cascode (V_SD = V_SG)} -20 1505 0 0 0.2 0.2 {}
T {ota: linearized fully differential transconductor (gm_i, gm1, gm2)} -100 -400 0 0 0.3 0.3 {}
T {ports: vdd vss vsub inp inn outp outn ib vpo vpr; ib sinks I0 (13 uA at tt for 1 MHz), vpo gates the output sources,} -100 -380 0 0 0.3 0.3 {}
T {vpr is the replica gate that gives matched output sources when tied to vpo; v(inp) > v(inn) drives current out of outp} -100 -360 0 0 0.3 0.3 {}
T {tail = MT1 (fixed) + MT2 (squarer copy, grows with v_d^2): the pair keeps its overdrive and i1 - i2 stays linear in v_d} -100 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1640 0 0 {name=MR1A L=1 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1610 0 1 {name=l301 sig_type=std_logic lab=mr1a}
C {lab_pin.sym} 20 1670 0 1 {name=l302 sig_type=std_logic lab=mr1b}
C {lab_pin.sym} -20 1640 0 0 {name=l303 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 1640 0 1 {name=l304 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1640 0 0 {name=MR1B L=1 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1610 0 1 {name=l305 sig_type=std_logic lab=mr1b}
C {lab_pin.sym} 320 1670 0 1 {name=l306 sig_type=std_logic lab=mr1c}
C {lab_pin.sym} 280 1640 0 0 {name=l307 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 1640 0 1 {name=l308 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1640 0 0 {name=MR1C L=1 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1610 0 1 {name=l309 sig_type=std_logic lab=mr1c}
C {lab_pin.sym} 620 1670 0 1 {name=l310 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1640 0 0 {name=l311 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 1640 0 1 {name=l312 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1820 0 0 {name=MR2A L=1 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l313 sig_type=std_logic lab=mr2a}
C {lab_pin.sym} 20 1850 0 1 {name=l314 sig_type=std_logic lab=mr2b}
C {lab_pin.sym} -20 1820 0 0 {name=l315 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 1820 0 1 {name=l316 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1820 0 0 {name=MR2B L=1 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1790 0 1 {name=l317 sig_type=std_logic lab=mr2b}
C {lab_pin.sym} 320 1850 0 1 {name=l318 sig_type=std_logic lab=mr2c}
C {lab_pin.sym} 280 1820 0 0 {name=l319 sig_type=std_logic lab=d2}
C {lab_pin.sym} 320 1820 0 1 {name=l320 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1820 0 0 {name=MR2C L=1 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1790 0 1 {name=l321 sig_type=std_logic lab=mr2c}
C {lab_pin.sym} 620 1850 0 1 {name=l322 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1820 0 0 {name=l323 sig_type=std_logic lab=d2}
C {lab_pin.sym} 620 1820 0 1 {name=l324 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1640 0 0 {name=MFC L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1610 0 1 {name=l325 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1670 0 1 {name=l326 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 880 1640 0 0 {name=l327 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 1640 0 1 {name=l328 sig_type=std_logic lab=vdd}
T {MFC: vnc bias: an MB0 unit at twice the length, about I0/32} 880 1685 0 0 0.2 0.2 {}
C {capa.sym} 0 2040 0 0 {name=CW1 m=1 value=33f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 0 2010 0 1 {name=l329 sig_type=std_logic lab=d1}
C {lab_pin.sym} 0 2070 0 1 {name=l330 sig_type=std_logic lab=vss}
C {capa.sym} 100 2040 0 0 {name=CW2 m=1 value=33f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 100 2010 0 1 {name=l331 sig_type=std_logic lab=d2}
C {lab_pin.sym} 100 2070 0 1 {name=l332 sig_type=std_logic lab=vss}
C {capa.sym} 200 2040 0 0 {name=CW3 m=1 value=65f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 200 2010 0 1 {name=l333 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 200 2070 0 1 {name=l334 sig_type=std_logic lab=vss}
C {capa.sym} 300 2040 0 0 {name=CW4 m=1 value=81f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 300 2010 0 1 {name=l335 sig_type=std_logic lab=cs}
C {lab_pin.sym} 300 2070 0 1 {name=l336 sig_type=std_logic lab=vss}
C {capa.sym} 400 2040 0 0 {name=CW5 m=1 value=27f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 400 2010 0 1 {name=l337 sig_type=std_logic lab=gsq}
C {lab_pin.sym} 400 2070 0 1 {name=l338 sig_type=std_logic lab=vss}
C {capa.sym} 500 2040 0 0 {name=CW6 m=1 value=42f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 500 2010 0 1 {name=l339 sig_type=std_logic lab=sqd}
C {lab_pin.sym} 500 2070 0 1 {name=l340 sig_type=std_logic lab=vss}
C {capa.sym} 600 2040 0 0 {name=CW7 m=1 value=21f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 600 2010 0 1 {name=l341 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 600 2070 0 1 {name=l342 sig_type=std_logic lab=vss}
C {capa.sym} 700 2040 0 0 {name=CW8 m=1 value=5f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 700 2010 0 1 {name=l343 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 2070 0 1 {name=l344 sig_type=std_logic lab=vss}
C {capa.sym} 800 2040 0 0 {name=CW9 m=1 value=5f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 800 2010 0 1 {name=l345 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 2070 0 1 {name=l346 sig_type=std_logic lab=vss}
T {CW1..CW15: each net's wiring in the drawn integrator's extraction, junctions and gates left to the device models; dropped from the LVS netlist (lvs_ignore)} -100 2100 0 0 0.2 0.2 {}
C {capa.sym} 900 2040 0 0 {name=CW10 m=1 value=27f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 900 2010 0 1 {name=l347 sig_type=std_logic lab=on1}
C {lab_pin.sym} 900 2070 0 1 {name=l348 sig_type=std_logic lab=vss}
C {capa.sym} 1000 2040 0 0 {name=CW11 m=1 value=27f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 1000 2010 0 1 {name=l349 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1000 2070 0 1 {name=l350 sig_type=std_logic lab=vss}
C {capa.sym} 1100 2040 0 0 {name=CW12 m=1 value=33f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 1100 2010 0 1 {name=l351 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1100 2070 0 1 {name=l352 sig_type=std_logic lab=vss}
C {capa.sym} 1200 2040 0 0 {name=CW13 m=1 value=33f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 1200 2010 0 1 {name=l353 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1200 2070 0 1 {name=l354 sig_type=std_logic lab=vss}
C {capa.sym} 1300 2040 0 0 {name=CW14 m=1 value=54f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 1300 2010 0 1 {name=l355 sig_type=std_logic lab=spa}
C {lab_pin.sym} 1300 2070 0 1 {name=l356 sig_type=std_logic lab=vss}
C {capa.sym} 1400 2040 0 0 {name=CW15 m=1 value=54f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 1400 2010 0 1 {name=l357 sig_type=std_logic lab=spb}
C {lab_pin.sym} 1400 2070 0 1 {name=l358 sig_type=std_logic lab=vss}
