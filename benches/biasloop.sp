* biasloop - stability of the one feedback amplifier inside the bias block (project row bias_pm): the
* V_C-to-current converter forces V_C/8 (the divider node vdiv) onto the top of its degeneration resistor (vs),
* a unity-gain follower loop. With an AC source on V_C, the closed-loop gain H = v(vs)/v(vdiv) gives the loop gain
* T = H/(1 - H), exact for unity feedback. In the biquad, at V_C = 0.4 V, the published value and 1.4 V.
* Prints: pm_deg (the worst), ugf_mhz (at that V_C).
.include lib/fixture.spice
xdut vdd 0 iref vc vp inp inn bpp bpn lpp lpn vcm biquad
vip inp_s icm dc {vi_cm}
vin inn_s icm dc {vi_cm}
.control
set num_threads=1
alterparam vc_ac = 1
set s_pmn = -1
.include lib/pick_min_pm.inc
foreach s_vcx 0.4 vc_nom 1.4
  alterparam vc_set = $s_vcx
  reset
  .include lib/optran.inc
  ac dec 100 1k 1g
  let m_hcl = v(xdut.xcore.xbias.vs) / v(xdut.xcore.xbias.vdiv)
  let m_t = m_hcl / (1 - m_hcl)
  .include lib/pm.inc
  .include lib/pick_min_pm.inc
end
let m_ugfm = $s_ugf / 1e6
echo "pm_deg = $s_pm"
echo "ugf_mhz = $&m_ugfm"
.endc
.end
