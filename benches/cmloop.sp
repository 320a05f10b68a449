* common-mode loop stability
.include lib/fixture.spice
xdut vdd 0 iref vc vp inp inn bpp bpn lpp lpn vcm vpoc1 vpo1 vpoc2 vpo2 biquad_core
vip inp_s icm dc {vi_cm}
vin inn_s icm dc {vi_cm}
.param lgv1=0 lgi1=0 lgv2=0 lgi2=0
vlg1 vpo1 vpoc1 dc 0 ac {lgv1}
ilg1 0 vpoc1 dc 0 ac {lgi1}
vlg2 vpo2 vpoc2 dc 0 ac {lgv2}
ilg2 0 vpoc2 dc 0 ac {lgi2}
.control
set num_threads=1
.include lib/optran.inc
.include lib/supply.inc
* the smallest margin of each loop over v_c and v_p, then of both
foreach s_loop 1 2
  set s_lgv = vlg$s_loop
  set s_lgx = vpoc$s_loop
  set s_lgy = vpo$s_loop
  set s_lgpv = lgv$s_loop
  set s_lgpi = lgi$s_loop
  set s_pmn = -1
  .include lib/pick_min_pm.inc
  foreach s_vcx 0.4 vc_nom 1.4
    foreach s_vpx 0 vp_nom $s_vdd
      alterparam vc_set = $s_vcx
      alterparam vp_set = $s_vpx
      .include lib/loopgain.inc
      .include lib/pick_min_pm.inc
    end
  end
  set s_pm$s_loop = "$s_pm"
  set s_ugf$s_loop = "$s_ugf"
end
set s_pmn = -1
.include lib/pick_min_pm.inc
let m_pm = $s_pm1
let m_ugf = $s_ugf1
.include lib/pick_min_pm.inc
let m_pm = $s_pm2
let m_ugf = $s_ugf2
.include lib/pick_min_pm.inc
let m_ugfm = $s_ugf / 1e6
echo "pm_int1_deg = $s_pm1"
echo "pm_int2_deg = $s_pm2"
echo "pm_deg = $s_pm"
echo "ugf_mhz = $&m_ugfm"
.endc
.end
