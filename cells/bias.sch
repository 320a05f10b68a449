v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: iref mirror; V_C to I0 = (V_C - V_0)/R with V_0 a ratio of like resistors times a V_GS; I0 copies; vcm and vcmi; vp pull-down} -200 -400 0 0 0.3 0.3 {}
T {vcmi = min of 2/3 vref (R13, R14) and the replica ceiling vdd - 0.25 V - V_SG of the ota input device (R12, M30); only the cmfb gates see it} -200 -375 0 0 0.3 0.3 {}
T {vcm: the port, a copy of vcmi through M36 and M37 that sources and sinks 2 uA without moving vcmi} -200 -350 0 0 0.3 0.3 {}
T {loop: V_C amplifier and M24 follower, one loop, C1 dominant} -200 -325 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=iref}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=vc}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vp}
C {opin.sym} -300 0 0 0 {name=p6 lab=vcm}
C {opin.sym} -300 40 0 0 {name=p7 lab=vcmi}
C {opin.sym} -300 80 0 0 {name=p8 lab=ibo1}
C {opin.sym} -300 120 0 0 {name=p9 lab=ibo2}
C {opin.sym} -300 160 0 0 {name=p10 lab=ibo3}
C {opin.sym} -300 200 0 0 {name=p11 lab=ibo4}
C {opin.sym} -300 240 0 0 {name=p12 lab=ibc1}
C {opin.sym} -300 280 0 0 {name=p13 lab=ibc2}
C {opin.sym} -300 320 0 0 {name=p14 lab=ibs1}
C {opin.sym} -300 360 0 0 {name=p15 lab=ibs2}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=8 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 130 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {M1: iref diode, 5 units of 4/8 at 2 uA; 32 um2 a unit keeps copies within about 1%, L 8 for low lambda} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=M2 L=8 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l5 sig_type=std_logic lab=ibc1}
C {lab_pin.sym} 640 130 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 100 0 0 {name=l7 sig_type=std_logic lab=dn}
C {lab_pin.sym} 640 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M2: ibc1, one unit of the I0 mirror: I0/4} 560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=M3 L=8 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l9 sig_type=std_logic lab=ibc2}
C {lab_pin.sym} 1060 130 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l11 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1060 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {M3: ibc2, one unit: I0/4} 980 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=M4 L=8 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 1 {name=l13 sig_type=std_logic lab=ibs1}
C {lab_pin.sym} 1480 130 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 100 0 0 {name=l15 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1480 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {M4: ibs1, one unit: 2 uA} 1400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=M5 L=8 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l17 sig_type=std_logic lab=ibs2}
C {lab_pin.sym} 1900 130 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 100 0 0 {name=l19 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1900 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {M5: ibs2, one unit: 2 uA} 1820 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=M6 L=8 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2320 130 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 100 0 0 {name=l23 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2320 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {M6: 2 uA into the pmos diode M10} 2240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M7 L=8 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l25 sig_type=std_logic lab=vceil}
C {lab_pin.sym} 220 430 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l27 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {M7: 2 uA through the replica M30} 140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 400 0 0 {name=M8 L=8 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 370 0 1 {name=l29 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 640 430 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 400 0 0 {name=l31 sig_type=std_logic lab=iref}
C {lab_pin.sym} 640 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {M8: 4 uA, 2 uA of M33 and 2 uA of M36} 560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=M9 L=8 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l33 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 430 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l35 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1060 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {M9: 6 uA through the port follower M37; +-2 uA at the port leaves it 4..8 uA} 980 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 400 0 0 {name=M19 L=20 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 370 0 1 {name=l37 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1480 430 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 400 0 0 {name=l39 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1480 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {M19: vp pull-down, W/L 1/20 of a unit: about 0.1 uA, so an open vp falls to 0} 1400 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 400 0 0 {name=M10 L=8 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 370 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 430 0 1 {name=l42 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1860 400 0 0 {name=l43 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1900 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {M10: pmos diode, unit 16/8 lvt: 128 um2 for about 1% mismatch, L 8 for low lambda from 1.62 to 1.98 V} 1820 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 400 0 0 {name=M11 L=8 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 430 0 1 {name=l46 sig_type=std_logic lab=ta}
C {lab_pin.sym} 2280 400 0 0 {name=l47 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2320 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {M11: 2 uA tail of the V_C amplifier} 2240 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 700 0 0 {name=M13 L=8 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 730 0 1 {name=l50 sig_type=std_logic lab=nmin}
C {lab_pin.sym} 180 700 0 0 {name=l51 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 700 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {M13: 4 uA into the min node, 2 uA to the selected side and 2 uA to M33} 140 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 700 0 0 {name=M14 L=8 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 670 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 730 0 1 {name=l54 sig_type=std_logic lab=vref}
C {lab_pin.sym} 600 700 0 0 {name=l55 sig_type=std_logic lab=pb}
C {lab_pin.sym} 640 700 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {M14: 6 uA into the vref diode M15, R10 and the vfix divider} 560 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 700 0 0 {name=M16 L=8 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 670 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 730 0 1 {name=l58 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1020 700 0 0 {name=l59 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1060 700 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {M16: 2 uA down M36 into vcmi} 980 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 700 0 0 {name=R1 L=125 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1460 670 0 1 {name=l61 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1460 730 0 1 {name=l62 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1440 700 0 0 {name=l63 sig_type=std_logic lab=vss}
T {R1..R8: vc divided by 8, eight equal units of 125 kOhm; 1 MOhm loads vc by 0.1% through 1 kOhm} 1400 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1880 700 0 0 {name=R2 L=125 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1880 670 0 1 {name=l64 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1880 730 0 1 {name=l65 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1860 700 0 0 {name=l66 sig_type=std_logic lab=vss}
T {R2: divider unit, 125 kOhm} 1820 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 700 0 0 {name=R3 L=125 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 670 0 1 {name=l67 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2300 730 0 1 {name=l68 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2280 700 0 0 {name=l69 sig_type=std_logic lab=vss}
T {R3: divider unit, 125 kOhm} 2240 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1000 0 0 {name=R4 L=125 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 970 0 1 {name=l70 sig_type=std_logic lab=d3}
C {lab_pin.sym} 200 1030 0 1 {name=l71 sig_type=std_logic lab=d4}
C {lab_pin.sym} 180 1000 0 0 {name=l72 sig_type=std_logic lab=vss}
T {R4: divider unit, 125 kOhm} 140 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 1000 0 0 {name=R5 L=125 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 970 0 1 {name=l73 sig_type=std_logic lab=d4}
C {lab_pin.sym} 620 1030 0 1 {name=l74 sig_type=std_logic lab=d5}
C {lab_pin.sym} 600 1000 0 0 {name=l75 sig_type=std_logic lab=vss}
T {R5: divider unit, 125 kOhm} 560 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1000 0 0 {name=R6 L=125 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 970 0 1 {name=l76 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1040 1030 0 1 {name=l77 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1020 1000 0 0 {name=l78 sig_type=std_logic lab=vss}
T {R6: divider unit, 125 kOhm} 980 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 1000 0 0 {name=R7 L=125 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1460 970 0 1 {name=l79 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1460 1030 0 1 {name=l80 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 1440 1000 0 0 {name=l81 sig_type=std_logic lab=vss}
T {R7: divider unit, 125 kOhm} 1400 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1880 1000 0 0 {name=R8 L=125 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1880 970 0 1 {name=l82 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 1880 1030 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 1000 0 0 {name=l84 sig_type=std_logic lab=vss}
T {R8: divider unit; vdiv = V_C/8 keeps the amplifier tail in saturation at 1.62 V, V_C = 1.4 V} 1820 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1000 0 0 {name=M20 L=4 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 970 0 1 {name=l85 sig_type=std_logic lab=ta}
C {lab_pin.sym} 2320 1030 0 1 {name=l86 sig_type=std_logic lab=da}
C {lab_pin.sym} 2280 1000 0 0 {name=l87 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 2320 1000 0 1 {name=l88 sig_type=std_logic lab=ta}
T {M20, M21: amplifier pair, 8/4 = 32 um2 for offset (x8 into V_0), body to tail; regular V_T lifts ta so that ao reaches vs + V_GS of M24} 2240 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=M21 L=4 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l89 sig_type=std_logic lab=ta}
C {lab_pin.sym} 220 1330 0 1 {name=l90 sig_type=std_logic lab=ao}
C {lab_pin.sym} 180 1300 0 0 {name=l91 sig_type=std_logic lab=vs}
C {lab_pin.sym} 220 1300 0 1 {name=l92 sig_type=std_logic lab=ta}
T {M21: inverting input, fed back from vs} 140 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1300 0 0 {name=M22 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1270 0 1 {name=l93 sig_type=std_logic lab=da}
C {lab_pin.sym} 640 1330 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1300 0 0 {name=l95 sig_type=std_logic lab=da}
C {lab_pin.sym} 640 1300 0 1 {name=l96 sig_type=std_logic lab=vss}
T {M22, M23: amplifier mirror load, 1 uA each, 16 um2 for offset} 560 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=M23 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 1 {name=l97 sig_type=std_logic lab=ao}
C {lab_pin.sym} 1060 1330 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1300 0 0 {name=l99 sig_type=std_logic lab=da}
C {lab_pin.sym} 1060 1300 0 1 {name=l100 sig_type=std_logic lab=vss}
T {M23: mirror load, output side} 980 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1300 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 1270 0 1 {name=l101 sig_type=std_logic lab=ao}
C {lab_pin.sym} 1460 1330 0 1 {name=l102 sig_type=std_logic lab=vss}
T {C1: 1 pF, dominant pole of the V_C loop} 1400 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 1300 0 0 {name=M24 L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 1270 0 1 {name=l103 sig_type=std_logic lab=dr}
C {lab_pin.sym} 1900 1330 0 1 {name=l104 sig_type=std_logic lab=vs}
C {lab_pin.sym} 1860 1300 0 0 {name=l105 sig_type=std_logic lab=ao}
C {lab_pin.sym} 1900 1300 0 1 {name=l106 sig_type=std_logic lab=vss}
T {M24: follower onto R9, lvt 2x4/1, low V_GS keeps ao in range} 1820 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 1300 0 0 {name=R9 L=16.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 1270 0 1 {name=l107 sig_type=std_logic lab=vs}
C {lab_pin.sym} 2300 1330 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1300 0 0 {name=l109 sig_type=std_logic lab=vss}
T {R9: degeneration, I_R = (V_C - V_0)/(8 R9 || R10); with I0 = 4 I_R the slope is 33.5 kOhm at tt} 2240 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1600 0 0 {name=R10 L=297 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1570 0 1 {name=l110 sig_type=std_logic lab=vref}
C {lab_pin.sym} 200 1630 0 1 {name=l111 sig_type=std_logic lab=vs}
C {lab_pin.sym} 180 1600 0 0 {name=l112 sig_type=std_logic lab=vss}
T {R10: 17.9 x R9 from vref: V_0 = 8 vref R9/(R9 + R10) = 0.45 vref, about 0.32 V, a ratio of like resistors} 140 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1600 0 0 {name=M15 L=8 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1570 0 1 {name=l113 sig_type=std_logic lab=vref}
C {lab_pin.sym} 640 1630 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1600 0 0 {name=l115 sig_type=std_logic lab=vref}
C {lab_pin.sym} 640 1600 0 1 {name=l116 sig_type=std_logic lab=vss}
T {M15: vref diode, one unit at about 3.2 uA: 0.73..0.79 V over corners, so V_0 stays 0.30..0.34 V} 560 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1600 0 0 {name=M25 L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1630 0 1 {name=l118 sig_type=std_logic lab=dr}
C {lab_pin.sym} 1020 1600 0 0 {name=l119 sig_type=std_logic lab=dr}
C {lab_pin.sym} 1060 1600 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {M25: pmos diode of I_R = I0/4, 2 units of 4/2 lvt} 980 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1600 0 0 {name=M26 L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1570 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1630 0 1 {name=l122 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1440 1600 0 0 {name=l123 sig_type=std_logic lab=dr}
C {lab_pin.sym} 1480 1600 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {M26: copies I_R into dn} 1400 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1600 0 0 {name=M27 L=8 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1570 0 1 {name=l125 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1900 1630 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 1600 0 0 {name=l127 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1900 1600 0 1 {name=l128 sig_type=std_logic lab=vss}
T {M27: nmos diode at I0/4, one unit of 4/8} 1820 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1600 0 0 {name=M40 L=8 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1570 0 1 {name=l129 sig_type=std_logic lab=ibo1}
C {lab_pin.sym} 2320 1630 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1600 0 0 {name=l131 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2320 1600 0 1 {name=l132 sig_type=std_logic lab=vss}
T {M40..M43: I0 sinks, 4 units each; 128 um2 each, copies match to about 0.3% sigma} 2240 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1900 0 0 {name=M41 L=8 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1870 0 1 {name=l133 sig_type=std_logic lab=ibo2}
C {lab_pin.sym} 220 1930 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1900 0 0 {name=l135 sig_type=std_logic lab=dn}
C {lab_pin.sym} 220 1900 0 1 {name=l136 sig_type=std_logic lab=vss}
T {M41: I0 to gm1} 140 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1900 0 0 {name=M42 L=8 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1870 0 1 {name=l137 sig_type=std_logic lab=ibo3}
C {lab_pin.sym} 640 1930 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1900 0 0 {name=l139 sig_type=std_logic lab=dn}
C {lab_pin.sym} 640 1900 0 1 {name=l140 sig_type=std_logic lab=vss}
T {M42: I0 to gm2} 560 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1900 0 0 {name=M43 L=8 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1870 0 1 {name=l141 sig_type=std_logic lab=ibo4}
C {lab_pin.sym} 1060 1930 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1900 0 0 {name=l143 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1060 1900 0 1 {name=l144 sig_type=std_logic lab=vss}
T {M43: I0 to gm3} 980 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 1900 0 0 {name=R13 L=420 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1460 1870 0 1 {name=l145 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1460 1930 0 1 {name=l146 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 1440 1900 0 0 {name=l147 sig_type=std_logic lab=vss}
T {R13, R14: vfix = 2/3 vref, 0.49..0.53 V over corners; 1.3 MOhm takes 0.6 uA from vref} 1400 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1880 1900 0 0 {name=R14 L=840 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1880 1870 0 1 {name=l148 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 1880 1930 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 1900 0 0 {name=l150 sig_type=std_logic lab=vss}
T {R14: twice R13} 1820 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 1900 0 0 {name=R12 L=125 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 1870 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 1930 0 1 {name=l152 sig_type=std_logic lab=trep}
C {lab_pin.sym} 2280 1900 0 0 {name=l153 sig_type=std_logic lab=vss}
T {R12: 125 kOhm, 0.25 V below vdd: the ota tail V_SD,sat 0.15 V + 50 mV input-cm crossing + 50 mV margin} 2240 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2200 0 0 {name=M30 L=1.5 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l154 sig_type=std_logic lab=trep}
C {lab_pin.sym} 220 2230 0 1 {name=l155 sig_type=std_logic lab=vceil}
C {lab_pin.sym} 180 2200 0 0 {name=l156 sig_type=std_logic lab=vceil}
C {lab_pin.sym} 220 2200 0 1 {name=l157 sig_type=std_logic lab=trep}
T {M30: replica of the ota input device, lvt, body to source, 3/1.5 at 2 uA: the density of 6.5 uA in 10/1.5} 140 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 2200 0 0 {name=M31 L=1.5 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 2170 0 1 {name=l158 sig_type=std_logic lab=nmin}
C {lab_pin.sym} 640 2230 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 2200 0 0 {name=l160 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 640 2200 0 1 {name=l161 sig_type=std_logic lab=nmin}
T {M31, M32: min selector, 4 units of 3/1.5 near weak inversion, so the lower gate takes the 2 uA sharply} 560 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2200 0 0 {name=M32 L=1.5 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 1 {name=l162 sig_type=std_logic lab=nmin}
C {lab_pin.sym} 1060 2230 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2200 0 0 {name=l164 sig_type=std_logic lab=vceil}
C {lab_pin.sym} 1060 2200 0 1 {name=l165 sig_type=std_logic lab=nmin}
T {M32: replica ceiling side} 980 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 2200 0 0 {name=M33 L=1.5 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 2170 0 1 {name=l166 sig_type=std_logic lab=nmin}
C {lab_pin.sym} 1480 2230 0 1 {name=l167 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1440 2200 0 0 {name=l168 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1480 2200 0 1 {name=l169 sig_type=std_logic lab=nmin}
T {M33: down-shifter at the same density, vcmi = min of vfix and vceil} 1400 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 2200 0 0 {name=M36 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 2170 0 1 {name=l170 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1900 2230 0 1 {name=l171 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1860 2200 0 0 {name=l172 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1900 2200 0 1 {name=l173 sig_type=std_logic lab=vss}
T {M36: lifts vcmi by one V_GS at 2 uA, lvt 4/4} 1820 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 2200 0 0 {name=M37 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 2170 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 2230 0 1 {name=l175 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2280 2200 0 0 {name=l176 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2320 2200 0 1 {name=l177 sig_type=std_logic lab=vss}
T {M37: port follower at the density of M36, vcm = vcmi; port current flows from vdd, not through vcmi} 2240 2250 0 0 0.2 0.2 {}
C {capa.sym} 200 2500 0 0 {name=C2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 2470 0 1 {name=l178 sig_type=std_logic lab=dn}
C {lab_pin.sym} 200 2530 0 1 {name=l179 sig_type=std_logic lab=vss}
T {C2: wiring of dn to the six sinks} 140 2550 0 0 0.2 0.2 {}
C {capa.sym} 620 2500 0 0 {name=C3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 2470 0 1 {name=l180 sig_type=std_logic lab=iref}
C {lab_pin.sym} 620 2530 0 1 {name=l181 sig_type=std_logic lab=vss}
T {C3: wiring of the iref gates} 560 2550 0 0 0.2 0.2 {}
C {capa.sym} 1040 2500 0 0 {name=C4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 2470 0 1 {name=l182 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 2530 0 1 {name=l183 sig_type=std_logic lab=vss}
T {C4: wiring of the pb gates} 980 2550 0 0 0.2 0.2 {}
