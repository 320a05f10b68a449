* cmfb block, one integrator's common-mode loop
* loop broken at vpo, dc point kept: vpoc reaches vpos through 1 gh, ac drives vpos through 1 f
* stand-in for the ota's output stage: its own source and cascode units, an ideal sink with 20 meg across it

.include ../../build/models/tt.spice
.param vsup=1.8
.temp 27
.param vcmv=0.5 ibias=3.25u vcas=0.51
* ibias: I0/4, what the bias block sinks from the cmfb at I0 = 13 uA
.include ../../build/cells/cmfb.spice

vdd vdd 0 {vsup}
vcm vcm 0 {vcmv}
vdmy vdmy 0 {vsup-0.6}

* one 20-unit output source with its cascode (stand-in, the ota's MS1/MC1): d g vdd cascode-gate
vcas vcas 0 {vcas}
.subckt src20 d g vdd vcg
xs a g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=20 m=20
xc d vcg a vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=20 m=20
.ends src20

* one integrator's CM loop, broken at vpo; vddc feeds the cmfb alone (its current is measured there)
.subckt cml vdd vddc vcm vdmy vcas r=800
xc vddc 0 0 outp outn vcm vpoc ib cmfb
iib ib 0 {ibias}
lbrk vpoc vpos 1g
cbrk vpos tst 1
vtst tst 0 dc 0 ac 1
xdl1 vdmy vpoc vdd vcas src20
xdl2 vdmy vpoc vdd vcas src20
xsp outp vpos vdd vcas src20
isp outp 0 6.24u
rsp outp 0 20meg
clp outp mp 10p
rlp mp 0 {r}
xsn outn vpos vdd vcas src20
isn outn 0 6.24u
rsn outn 0 20meg
cln outn mn 10p
rln mn 0 {r}
.ends cml

vi5 vdd vdd5 0
vi8 vdd vdd8 0
vi3 vdd vdd3 0
x5 vdd vdd5 vcm vdmy vcas cml r=5k
x8 vdd vdd8 vcm vdmy vcas cml r=800
x3 vdd vdd3 vcm vdmy vcas cml r=300

* open-loop copy: outputs forced to vcm + vo +- vd/2, vpo loaded by the two output sources' gates
vo vo vcm dc 0
vd dd 0 dc 0 sin(0 0.15 1meg)
edp op vo dd 0 0.5
edn on vo dd 0 -0.5
xd vdd 0 0 op on vcm vpod ibd cmfb
iibd ibd 0 {ibias}
xdd1 vdmy vpod vdd vcas src20
xdd2 vdmy vpod vdd vcas src20

.control
set num_threads=1
* operating point, loop closed at DC
op
let cm_err_mv = 1000*((v(x8.outp)+v(x8.outn))/2-v(vcm))
let idd_ua = 1e6*i(vi8)
let vpo_v = v(x8.vpoc)
let vpo_open_v = v(vpod)
print cm_err_mv idd_ua vpo_v vpo_open_v
set vpo0 = $&vpo_open_v
* loop gain at the three values of r
ac dec 50 10k 1g
let t5 = -v(x5.vpoc)/v(x5.vpos)
let t8 = -v(x8.vpoc)/v(x8.vpos)
let t3 = -v(x3.vpoc)/v(x3.vpos)
let db5 = db(t5)
let db8 = db(t8)
let db3 = db(t3)
let ph5 = 180 + 180/pi*cph(t5)
let ph8 = 180 + 180/pi*cph(t8)
let ph3 = 180 + 180/pi*cph(t3)
let ugf5 = -1
let ugf8 = -1
let ugf3 = -1
let pm5 = -999
let pm8 = -999
let pm3 = -999
meas ac ugf5 when db5=0 cross=last
meas ac ugf8 when db8=0 cross=last
meas ac ugf3 when db3=0 cross=last
meas ac pm5 find ph5 at=ugf5
meas ac pm8 find ph8 at=ugf8
meas ac pm3 find ph3 at=ugf3
let pm_deg_r5k = pm5
let pm_deg_r800 = pm8
let pm_deg_r300 = pm3
let ugf_mhz_r5k = ugf5/1e6
let ugf_mhz_r800 = ugf8/1e6
let ugf_mhz_r300 = ugf3/1e6
let t_dc_db = db8[0]
print pm_deg_r5k pm_deg_r800 pm_deg_r300
print ugf_mhz_r5k ugf_mhz_r800 ugf_mhz_r300 t_dc_db
* cmfb gain alone: dvpo/dvcm, open loop, +-10 mV of output CM
dc vo -0.01 0.01 0.001
let a_cmfb = (v(vpod)[20]-v(vpod)[0])/0.02
print a_cmfb
* purely differential output, 300 mVpp: static sweep, then a 1 MHz sine (last two periods)
dc vd -0.15 0.15 0.005
let dvs = abs(v(vpod) - v(vpod)[30])
let vpo_dc_mv = 1000*vecmax(dvs)
set vdcmv = $&vpo_dc_mv
tran 2n 4u 2u
* vpo0: vpo with both outputs at vcm (operating point above)
let dvt = abs(v(vpod) - $vpo0)
let vpo_tran_mv = 1000*vecmax(dvt)
let vpo_dc_mv = $vdcmv
let vpo_diff_mv = vpo_dc_mv
if vpo_tran_mv > vpo_dc_mv
  let vpo_diff_mv = vpo_tran_mv
end
print vpo_dc_mv vpo_tran_mv vpo_diff_mv
.endc
.end
