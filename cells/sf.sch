v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sf: pair of pmos source followers, the filter output buffer. Ports in order: vdd vss inp inn outp outn ib} -200 -400 0 0 0.3 0.3 {}
T {inp, inn: filter nodes at vcm, 0.45..0.55 V, high impedance. outp, outn: inp/inn + V_SG (0.94 V at tt, 1.11 V ss cold, 0.76 V ff hot), into 1 pF each.} -200 -375 0 0 0.3 0.3 {}
T {ib: the bias block sinks 2 uA from it; M1 mirrors it x4 to the follower sources. 18 uA for the pair, ib included.} -200 -350 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -40 0 0 {name=p5 lab=outp}
C {opin.sym} -300 0 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 40 0 0 {name=p7 lab=ib}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=M1 L=2 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -70 0 1 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 -100 0 0 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {M1: pmos diode, takes the 2 uA that the bias block sinks from ib; unit 8/2 lvt} 140 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -100 0 0 {name=M2 L=2 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 -130 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -70 0 1 {name=l6 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 -100 0 0 {name=l7 sig_type=std_logic lab=ib}
C {lab_pin.sym} 640 -100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {M2: 4 units = 8 uA source of the outp follower; W/L 4 for V_SD,sat about 0.15 V at 1.62 V, L 2 for the output offset} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -100 0 0 {name=M3 L=2 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -70 0 1 {name=l10 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 -100 0 0 {name=l11 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {M3: 4 units = 8 uA source of the outn follower} 980 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -100 0 0 {name=M4 L=1 W=40 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -130 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 -70 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -100 0 0 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1480 -100 0 1 {name=l16 sig_type=std_logic lab=outp}
T {M4: follower, lvt 40/1 in its own n-well tied to outp: no body effect, W/L 40 puts the 1 pF pole above 15 MHz at 8 uA, 40 um^2 for the output offset} 1400 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -100 0 0 {name=M5 L=1 W=40 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 -130 0 1 {name=l17 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1900 -70 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 -100 0 0 {name=l19 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1900 -100 0 1 {name=l20 sig_type=std_logic lab=outn}
T {M5: follower of inn, as M4, own n-well tied to outn} 1820 -50 0 0 0.2 0.2 {}
C {capa.sym} 0 200 0 0 {name=CW1 m=1 value=11f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 0 170 0 1 {name=l21 sig_type=std_logic lab=ib}
C {lab_pin.sym} 0 230 0 1 {name=l22 sig_type=std_logic lab=vss}
C {capa.sym} 100 200 0 0 {name=CW2 m=1 value=8f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 100 170 0 1 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 230 0 1 {name=l24 sig_type=std_logic lab=vss}
C {capa.sym} 200 200 0 0 {name=CW3 m=1 value=8f footprint=1206 device="wire estimate" lvs_ignore=open}
C {lab_pin.sym} 200 170 0 1 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 230 0 1 {name=l26 sig_type=std_logic lab=vss}
T {CW1..CW3: estimated wiring, about 0.2 fF per um (ib about 55 um over M1..M3, each output about 40 um); dropped from the LVS netlist (lvs_ignore)} -100 260 0 0 0.2 0.2 {}
