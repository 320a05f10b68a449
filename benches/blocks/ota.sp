* ota and ota_damp blocks

.include ../../build/models/tt.spice
.include ../../build/cells/ota.spice
.include ../../build/cells/ota_damp.spice
.temp 27
.param vsup=1.8 vcm=0.5 i0=13u vocm=0.5

* supplies: one vdd source per cell under test, so that each cell's current is read alone
Vdd1 vdd1 0 {vsup}
Vdd vdd 0 {vsup}
Vdd3 vdd3 0 {vsup}
Vcm cm 0 {vcm}
* differential input: DC sweep, AC 1 and a 1 MHz, 150 mV peak tone on one source
Vd vd 0 dc 0 ac 1 sin(0 0.15 1meg)
Bp inp 0 V=v(cm)+v(vd)/2
Bn inn 0 V=v(cm)-v(vd)/2

* X1: ota, outputs held at vocm by voltage sources (short circuit); vpo tied to vpr (as gm_i)
Iib1 ib1 0 {i0}
Vo1p o1p 0 {vocm}
Vo1n o1n 0 {vocm}
X1 vdd1 0 0 inp inn o1p o1n ib1 vpr1 vpr1 ota

* X2: ota into 10 pF per output; a large inductor holds each output's DC at vocm and is open at 1 MHz
Iib2 ib2 0 {i0}
X2 vdd 0 0 inp inn o2p o2n ib2 vpr2 vpr2 ota
C2p o2p 0 10p
C2n o2n 0 10p
L2p o2p h2 10k
L2n o2n h2 10k
Vh2 h2 0 {vocm}

* X3: ota_damp, outputs held
Iib3 ib3 0 {i0}
Vo3p o3p 0 {vocm}
Vo3n o3n 0 {vocm}
X3 vdd3 0 0 inp inn o3p o3n ib3 vpr3 vpr3 ota_damp

* X4: output resistance (inputs at the common mode, AC 1 V on outp)
Iib4 ib4 0 {i0}
Vo4p o4p 0 dc {vocm} ac 1
Vo4n o4n 0 {vocm}
X4 vdd 0 0 cm cm o4p o4n ib4 vpr4 vpr4 ota

* X5: vpo driven at V(vpr) + AC 1 V (no DC current through Vpo5): d(I_out)/d(vpo) and C at vpo
Iib5 ib5 0 {i0}
Vo5p o5p 0 {vocm}
Vo5n o5n 0 {vocm}
Vpo5 vpo5 vpr5 dc 0 ac 1
X5 vdd 0 0 cm cm o5p o5n ib5 vpo5 vpr5 ota

* X6: input capacitance, AC 1 V on inp only
Iib6 ib6 0 {i0}
Vi6p i6p 0 dc {vcm} ac 1
Vo6p o6p 0 {vocm}
Vo6n o6n 0 {vocm}
X6 vdd 0 0 i6p cm o6p o6n ib6 vpr6 vpr6 ota

* plain pair of the same input devices: ideal tail equal to X1's quiescent tail, drains held near the
* mirror diodes' voltage; the reference for gerr_plain_pct
Vpd1 pd1 0 0.55
Vpd2 pd2 0 0.55
XP1 pd1 inp pcs pcs sky130_fd_pr__pfet_01v8_lvt L=2 W=17.5 nf=1 ad=5.075 as=5.075 pd=35.58 ps=35.58 nrd=0.0166 nrs=0.0166 sa=0 sb=0 sd=0
XP2 pd2 inn pcs pcs sky130_fd_pr__pfet_01v8_lvt L=2 W=17.5 nf=1 ad=5.075 as=5.075 pd=35.58 ps=35.58 nrd=0.0166 nrs=0.0166 sa=0 sb=0 sd=0
Btail vdd pcs I=v(itail)
Vtailset itail 0 13u

.control
set num_threads=1
* a figure is printed in the plot that made it (vectors do not carry across analyses)
* operating point
op
let tail = @m.x1.xm1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
alter vtailset dc = tail
let idd_ua = -i(vdd1)*1e6
let idd3_ua = -i(vdd3)*1e6
let tail_ua = tail*1e6
let vpr_v = v(vpr1)
let iq_ua = abs(@m.x1.xms1.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
* replica match: current out of outp at v_d = 0 with vpo = vpr, in percent of the quiescent output current
let ioff_pct = i(vo1p)*1e6/iq_ua*100
echo "idd_ua = $&idd_ua"
echo "idd3_ua = $&idd3_ua"
echo "tail_ua = $&tail_ua"
echo "vpr_v = $&vpr_v"
echo "iq_ua = $&iq_ua"
echo "ioff_pct = $&ioff_pct"
* DC sweep: G, gain error at 150 mV, linearized and plain
dc vd -0.2 0.2 0.005
let id1 = i(vo1p) - i(vo1n)
let id3 = i(vo3p) - i(vo3n)
let idp = i(vpd2) - i(vpd1)
let g1 = deriv(id1)
let g3 = deriv(id3)
let gp = deriv(idp)
* index 40 is v_d = 0, index 70 is v_d = +150 mV, index 10 is -150 mV
let g_us = g1[40]*1e6
let g3_us = g3[40]*1e6
let ratio = g1[40]/g3[40]
let gerr_pct = ((id1[70]-id1[10])/(0.3*g1[40]) - 1)*100
let gerr_plain_pct = ((idp[70]-idp[10])/(0.3*gp[40]) - 1)*100
let gplain_us = gp[40]*1e6
set gval = $&g_us
echo "g_us = $&g_us"
echo "gerr_pct = $&gerr_pct"
echo "gplain_us = $&gplain_us"
echo "gerr_plain_pct = $&gerr_plain_pct"
echo "g3_us = $&g3_us"
echo "ratio = $&ratio"
* AC at 1 MHz: lag into 10 pF, capacitance at vpo, input capacitance
ac lin 1 1meg 1meg
let h = (v(o2p) - v(o2n))/v(vd)
let lag_rad = -(cph(h) + pi/2)
let cvpo_ff = abs(imag(i(vpo5)))/(2*pi*1e6)*1e15
let cin_ff = abs(imag(i(vi6p)))/(2*pi*1e6)*1e15
echo "lag_rad = $&lag_rad"
echo "cvpo_ff = $&cvpo_ff"
echo "cin_ff = $&cin_ff"
* AC at 10 Hz: R_out per side, d(I_out)/d(vpo) per side
ac lin 1 10 10
let rout_mohm = 1/abs(real(i(vo4p)))/1e6
let gvpo_us = abs(real(i(vo5p)))*1e6
let a0 = $gval*rout_mohm
echo "rout_mohm = $&rout_mohm"
echo "a0 = $&a0"
echo "gvpo_us = $&gvpo_us"
* THD: 150 mV peak at 1 MHz, short-circuited outputs, 4 whole periods after 2 us
tran 2n 6u 2u
linearize i(vo1p) i(vo1n)
let x = i(vo1p) - i(vo1n)
let t = time
let c1 = 2*mean(x*cos(2*pi*1e6*t))
let s1 = 2*mean(x*sin(2*pi*1e6*t))
let h1 = sqrt(c1^2 + s1^2)
let hsum = 0
let k = 2
repeat 8
  let ck = 2*mean(x*cos(2*pi*k*1e6*t))
  let sk = 2*mean(x*sin(2*pi*k*1e6*t))
  let hsum = hsum + ck^2 + sk^2
  let k = k + 1
end
let thd_pct = sqrt(hsum)/h1*100
echo "thd_pct = $&thd_pct"
let k = 2
repeat 4
  let ck = 2*mean(x*cos(2*pi*k*1e6*t))
  let sk = 2*mean(x*sin(2*pi*k*1e6*t))
  let hk = sqrt(ck^2+sk^2)/h1*100
  echo "h$&k = $&hk"
  let k = k + 1
end
* fundamental into 10 pF against amplitude
* py is the lag of the fundamental: the output of a lossless integrator is -cos for a sin input
set gsmall = 1
set psmall = 0
foreach amp 0.005 0.15
  alter @vd[sin] = [ 0 $amp 1meg ]
  tran 2n 6u 2u
  linearize v(o2p) v(o2n)
  let y = v(o2p) - v(o2n)
  let t = time
  let cy = 2*mean(y*cos(2*pi*1e6*t))
  let sy = 2*mean(y*sin(2*pi*1e6*t))
  let gy = sqrt(cy^2 + sy^2)/$amp
  let py = atan(sy/cy)
  let gdf_pct = (gy/$gsmall - 1)*100
  let phdf_mrad = (py - $psmall)*1e3
  set gsmall = "$&gy"
  set psmall = "$&py"
end
echo "gdf_pct = $&gdf_pct"
echo "phdf_mrad = $&phdf_mrad"
* lag with a dc differential input
alter vd dc = 0.15
ac lin 1 1meg 1meg
let h = (v(o2p) - v(o2n))/v(vd)
let lag150_rad = -(cph(h) + pi/2)
echo "lag150_rad = $&lag150_rad"
.endc
.end
