v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: continuous-time common-mode feedback of one integrator (drives its own OTA only, review R2).} -200 -520 0 0 0.3 0.3 {}
T {Differential-difference pair: senses (outp - vcm) + (outn - vcm) and sets vpo, the gate of the OTA output PMOS sources.} -200 -484 0 0 0.3 0.3 {}
T {Sign: output CM above vcm -> less current in M1+M3 -> M10 sinks less, M2+M4 give more -> replica M12 carries less -> vpo rises.} -200 -448 0 0 0.3 0.3 {}
T {vpo is a low-impedance replica node: gain A = dvpo/dvcm = (2+c)/(2c) * gm(M1)/gm(M12) with c = 1.} -200 -412 0 0 0.3 0.3 {}
T {Ports (order): vdd vss outp outn vcm vpo ib, as architecture.md. outp, outn, vcm: gates, 0.45..0.55 V with +-75 mV differential.} -200 -376 0 0 0.3 0.3 {}
T {ib: the bias block sinks I0/4 from this port (M5 diode to vdd), so the cell's currents follow V_C as the OTA's do. vpo: to the gates of the OTA output sources, about 0.13 pF.} -200 -340 0 0 0.3 0.3 {}
T {Current at tt, I0 = 13 uA: 3.3 uA (ib) + 2 x 3.3 uA (tails) + 3.3 uA (replica) = 13.2 uA (budget 12: 1.2 uA over, for the replica pole).} -200 -304 0 0 0.3 0.3 {}
T {Rule: M12 is a scaled copy of the ota's output source (same unit); its current c x ib must equal (its units / 20) x the ota's output current.} -200 -268 0 0 0.3 0.3 {}
C {ipin.sym} -160 -200 0 0 {name=p1 lab=vdd}
C {ipin.sym} -160 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -155 0 0 {name=p8 lab=vsub}
C {ipin.sym} -160 -140 0 0 {name=p3 lab=outp}
C {ipin.sym} -160 -110 0 0 {name=p4 lab=outn}
C {ipin.sym} -160 -80 0 0 {name=p5 lab=vcm}
C {opin.sym} -100 -50 0 0 {name=p6 lab=vpo}
C {ipin.sym} -160 -20 0 0 {name=p7 lab=ib}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M5 L=2 W=1 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {M5: diode for ib (I0/4, 3.3 uA at tt, sunk by the bias block), 7 units W1 L2 like M6, M7: each tail = ib; L=2 for mirror accuracy} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M6 L=2 W=1 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l6 sig_type=std_logic lab=ta}
C {lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {M6,M7: tails, 7 units each, = ib (3.3 uA at tt) per pair; V_SD >= 0.3 V at ss_cold, vcm 0.55 V} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M7 L=2 W=1 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l10 sig_type=std_logic lab=tb}
C {lab_pin.sym} -20 400 0 0 {name=l11 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M1 L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=ta}
C {lab_pin.sym} 620 30 0 1 {name=l14 sig_type=std_logic lab=dx}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=ta}
T {M1..M4: DDA pairs, own n-wells tied to ta/tb; ib/2 (1.6 uA at tt) each, g_m/I about 15/V (near weak inversion)} 690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M2 L=2 W=22.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l17 sig_type=std_logic lab=ta}
C {lab_pin.sym} 620 230 0 1 {name=l18 sig_type=std_logic lab=f}
C {lab_pin.sym} 580 200 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 200 0 1 {name=l20 sig_type=std_logic lab=ta}
T {L=2: low g_ds, M1/M3 drains sit at dx, M2/M4 at f, about 0.45 V lower; M2/M4 are 5 pct narrower to cancel that systematic offset} 690 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=M3 L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l21 sig_type=std_logic lab=tb}
C {lab_pin.sym} 620 430 0 1 {name=l22 sig_type=std_logic lab=dx}
C {lab_pin.sym} 580 400 0 0 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 400 0 1 {name=l24 sig_type=std_logic lab=tb}
T {W=24 L=2: 48 um^2 for offset (about 1.6 mV sigma) and g_m; about 0.13 pF of gate on each integrator output} 690 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=M4 L=2 W=22.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l25 sig_type=std_logic lab=tb}
C {lab_pin.sym} 620 630 0 1 {name=l26 sig_type=std_logic lab=f}
C {lab_pin.sym} 580 600 0 0 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 600 0 1 {name=l28 sig_type=std_logic lab=tb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M8 L=3 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1420 30 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l31 sig_type=std_logic lab=dx}
C {lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=vsub}
T {M8: mirror input, 4 units W1 L3 carrying M1+M3 (ib, 3.3 uA at tt); dx about 0.55 V at ff_hot keeps M1/M3 saturated} 1490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=M9 L=0.5 W=16 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l33 sig_type=std_logic lab=dx}
C {lab_pin.sym} 1420 230 0 1 {name=l34 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1380 200 0 0 {name=l35 sig_type=std_logic lab=dx}
C {lab_pin.sym} 1420 200 0 1 {name=l36 sig_type=std_logic lab=vsub}
T {M9: self-biased cascode, twice M11: d1 sits at f, so M8 and M10 see equal V_DS (1:1.5 exact)} 1490 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=M10 L=3 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l37 sig_type=std_logic lab=f}
C {lab_pin.sym} 1420 430 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 400 0 0 {name=l39 sig_type=std_logic lab=dx}
C {lab_pin.sym} 1420 400 0 1 {name=l40 sig_type=std_logic lab=vsub}
T {M10: mirror output, 8 units = 2 x (M1+M3): c = 1 leaves ib (3.3 uA at tt) for the replica at balance, whose pole then clears the loop crossover at ff_cold, V_C 1.4 V, V_P at vdd, with the cmfb gain that holds the common-mode ring down kept} 1490 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=M11 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l41 sig_type=std_logic lab=vpo}
C {lab_pin.sym} 1420 630 0 1 {name=l42 sig_type=std_logic lab=f}
C {lab_pin.sym} 1380 600 0 0 {name=l43 sig_type=std_logic lab=dx}
C {lab_pin.sym} 1420 600 0 1 {name=l44 sig_type=std_logic lab=vsub}
T {M11: cascode holding f at 0.12..0.19 V, far below ta, so M2/M4 stay saturated wherever vpo sits (first cut: vpo 0.79 V at ff_hot left them in triode)} 1490 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=M12 L=1.5 W=0.5 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 30 0 1 {name=l46 sig_type=std_logic lab=vpo}
C {lab_pin.sym} 2180 0 0 0 {name=l47 sig_type=std_logic lab=vpo}
C {lab_pin.sym} 2220 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {M12: replica of the OTA output source: 11 of its units (pfet_01v8_lvt W0.5 L1.5, diode). At balance it carries c x tail = 3.3 uA, and 11 units at 3.3 uA = 20 units at 6.0 uA, the ota output current.} 2290 -20 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=CW1 m=1 value=63f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 0 870 0 1 {name=l49 sig_type=std_logic lab=dx}
C {lab_pin.sym} 0 930 0 1 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 100 900 0 0 {name=CW2 m=1 value=66f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 100 870 0 1 {name=l51 sig_type=std_logic lab=ta}
C {lab_pin.sym} 100 930 0 1 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 200 900 0 0 {name=CW3 m=1 value=63f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 200 870 0 1 {name=l53 sig_type=std_logic lab=tb}
C {lab_pin.sym} 200 930 0 1 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 300 900 0 0 {name=CW4 m=1 value=37f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 300 870 0 1 {name=l55 sig_type=std_logic lab=f}
C {lab_pin.sym} 300 930 0 1 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 400 900 0 0 {name=CW5 m=1 value=19f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 400 870 0 1 {name=l57 sig_type=std_logic lab=d1}
C {lab_pin.sym} 400 930 0 1 {name=l58 sig_type=std_logic lab=vss}
T {CW1..CW5: wiring of each net as extracted from the drawn integrator; dropped from the LVS netlist (lvs_ignore)} -100 960 0 0 0.2 0.2 {}
