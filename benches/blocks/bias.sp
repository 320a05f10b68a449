* bias block

.include ../../build/models/tt.spice
.param vddv=1.8
.temp 27

.include ../../build/cells/bias.spice

vdd vdd 0 dc {vddv} pwl(0 0 10u {vddv})
iref vdd iref 10u
vcs vcs 0 dc 0.8 ac 1
rvc vcs vc 1k
xb vdd 0 iref vc vp vcm vcmi o1 o2 o3 o4 c1 c2 s1 s2 bias
ivcm 0 vcm dc 0
cvp vp 0 1p
vvp vps 0 dc 1
svp vps vp rel 0 sw
.model sw sw(vt=0.5 vh=0.01 ron=1k roff=1e12)
vrel rel 0 dc 1 pwl(0 1 60u 1 60.01u 0)

* loads: ideal sources at vdd - 0.7 V, apart from vdd so that idd counts the block alone
el vl 0 vdd 0 1
vlo1 vl o1 0.7
vlo2 vl o2 0.7
vlo3 vl o3 0.7
vlo4 vl o4 0.7
vlc1 vl c1 0.7
vlc2 vl c2 0.7
vls1 vl s1 0.7
vls2 vl s2 0.7

.control
set num_threads=1

* I0 against V_C
dc vcs 0 1.98 0.01
let i0 = i(vlo1)*1e6
let i0b = i(vlo2)*1e6
let i0c = i(vlo3)*1e6
let i0d = i(vlo4)*1e6
meas dc i0_ua_0p4 find i0 at=0.4
meas dc i0_ua_0p5 find i0 at=0.5
meas dc i0_ua_0p8 find i0 at=0.8
meas dc i0_ua_1p3 find i0 at=1.3
meas dc i0_ua_1p4 find i0 at=1.4
let i0_slope_us = (i0_ua_1p3 - i0_ua_0p5) / 0.8
let v0_v = 0.5 - i0_ua_0p5 / i0_slope_us
let k = 40
let i0_mono = 1
repeat 100
  if i0[k+1] <= i0[k]
    let i0_mono = 0
  end
  let k = k + 1
end
* largest difference between the four copies (zero without mismatch; shows loading)
let spr = vecmax(abs(i0b - i0))
let sp2 = vecmax(abs(i0c - i0))
let sp3 = vecmax(abs(i0d - i0))
if sp2 > spr
  let spr = sp2
end
if sp3 > spr
  let spr = sp3
end
let i0_spread_pct = 100 * spr / i0_ua_1p4
print i0_ua_0p4 i0_ua_0p8 i0_ua_1p4 i0_slope_us v0_v i0_mono i0_spread_pct

* references at V_C = 0.8 V
op
let vcm_v = v(vcm)
let vcmi_v = v(vcmi)
let ibc_ua = i(vlc1)*1e6
let ibs_ua = i(vls1)*1e6
let ivp_ua = -i(vvp)*1e6
print vcm_v vcmi_v ibc_ua ibs_ua ivp_ua

* +-2 uA forced into the vcm port
dc ivcm -2u 2u 4u
let vcmi_move_mv = 1e3 * (v(vcmi)[1] - v(vcmi)[0])
let vcm_move_mv = 1e3 * (v(vcm)[1] - v(vcm)[0])
print vcmi_move_mv vcm_move_mv

* supply current from a supply ramp, then vp driven to vdd and released at 60 us
alter vvp dc = 1.8
tran 0.1u 400u
meas tran idd_ua avg i(vdd) from=50u to=60u
let idd_ua = -idd_ua*1e6
let vp_fall_us = -1
meas tran m_tfall when v(vp)=0.1 fall=1 from=60u
if m_tfall > 60u
  let vp_fall_us = (m_tfall - 60u) * 1e6
end
print idd_ua vp_fall_us

* V_C loop: vs = A (vdiv - vs), so A = H / (1 - H) with H = v(vs)/v(vdiv), read without breaking the loop
set pmw = 999
set ugfw = 0
foreach vcv 0.4 0.8 1.4
  alter vcs dc = $vcv
  ac dec 40 1k 1g
  let h = v(xb.vs) / v(xb.vdiv)
  let t = h / (1 - h)
  let tm = abs(t)
  let tp = 180 / pi * cph(t)
  let ugf = 0
  meas ac ugf when tm=1 fall=1
  meas ac tpu find tp at=ugf
  let pmx = 180 + tpu
  let tdc = tm[0]
  echo V_C $vcv V loop: ugf $&ugf Hz, phase margin $&pmx deg, dc loop gain $&tdc
  if pmx < $pmw
    set pmw = $&pmx
    let ugfm = ugf / 1e6
    set ugfw = $&ugfm
  end
end
echo pm_deg = $pmw
echo ugf_mhz = $ugfw
.endc
.end
