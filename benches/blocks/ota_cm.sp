* ota common-mode transfer and tail headroom
.param vc_set=1.4 vd_set=0
vsup vdd 0 dc {vdd}
iref vdd iref dc 10u
vvc vc_s 0 dc {vc_set}
rvc vc_s vc 1k
vvp vp 0 dc 0
xbias vdd 0 iref vc vp vcm vcmi ib1 ib2 ib3 ib4 ibc1 ibc2 ibs1 ibs2 bias
* the copies that no cell here takes
vib1 ib1 vdd dc 0
vib3 ib3 vdd dc 0
vibc1 ibc1 vdd dc 0
vibc2 ibc2 vdd dc 0
vibs1 ibs1 vdd dc 0
vibs2 ibs2 vdd dc 0

* inputs about the inner vcm: differential dc vd_set, common-mode ac 1
ecm icx 0 vcmi 0 1
vic ic icx dc 0 ac 1
vd vd 0 dc {vd_set}
bp inp 0 v = v(ic) + v(vd) / 2
bn inn 0 v = v(ic) - v(vd) / 2

* gm1 or gm2: outputs held at the inner vcm, vpo held at its replica's dc voltage, as the cmfb holds it
* against a held output
eo oc 0 vcmi 0 1
x1 vdd 0 0 inp inn o1p o1n ib2 vpo1 vpr1 ota
vo1p o1p oc dc 0
vo1n o1n oc dc 0
vpo1 vpo1 0 dc 0.9

* gm3 the same way
x4 vdd 0 0 inp inn o4p o4n ib4 vpo4 vpr4 ota_damp
vo4p o4p oc dc 0
vo4n o4n oc dc 0
vpo4 vpo4 0 dc 0.9

.control
set num_threads=1
* the bias cell's v_c loop settles by the same pseudo-transient as every other bench
.include ../lib/optran.inc
op
let m_vpr1 = v(vpr1)
let m_vpr4 = v(vpr4)
alter vpo1 dc = m_vpr1
alter vpo4 dc = m_vpr4
op
let m_i0 = abs(@m.x1.xmb0.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
echo "i0_ua = $&m_i0"

* headroom of the tails, the follower sources and the output source, at v_d = vd_set
let m_room = (abs(@m.x1.xmt1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmt1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_gds = @m.x1.xmt1.msky130_fd_pr__pfet_01v8_lvt[gds] * 1e6
echo "mt1_room_mv = $&m_room"
echo "mt1_gds_us = $&m_gds"
let m_room = (abs(@m.x1.xmt2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmt2.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_gds = @m.x1.xmt2.msky130_fd_pr__pfet_01v8_lvt[gds] * 1e6
echo "mt2_room_mv = $&m_room"
echo "mt2_gds_us = $&m_gds"
let m_room = (abs(@m.x1.xmfa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmfa.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_gds = @m.x1.xmfa.msky130_fd_pr__pfet_01v8_lvt[gds] * 1e6
echo "mfa_room_mv = $&m_room"
echo "mfa_gds_us = $&m_gds"
let m_room = (abs(@m.x1.xmfb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmfb.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_gds = @m.x1.xmfb.msky130_fd_pr__pfet_01v8_lvt[gds] * 1e6
echo "mfb_room_mv = $&m_room"
echo "mfb_gds_us = $&m_gds"
let m_room = (abs(@m.x1.xms1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xms1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_gds = @m.x1.xms1.msky130_fd_pr__pfet_01v8_lvt[gds] * 1e6
echo "ms1_room_mv = $&m_room"
echo "ms1_gds_us = $&m_gds"

* output common-mode current, both outputs together, per volt of input common mode
ac lin 1 1 1
let m_gcm1 = real(i(vo1p) + i(vo1n)) * 1e6
let m_gcm4 = real(i(vo4p) + i(vo4n)) * 1e6
echo "gcm_us = $&m_gcm1"
echo "gcm_damp_us = $&m_gcm4"
.endc
.end
