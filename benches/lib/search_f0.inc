* bisection of vc_set for a bp peak at 1 mhz, 14 steps in s_lo..s_hi
* a step with no peak counts as below 1 mhz: that happens only at the low end, where the otas starve
set s_vc = 0
set s_f0 = -1
repeat 14
  let m_mid = ($s_lo + $s_hi) / 2
  set s_vc = "$&m_mid"
  alterparam vc_set = $s_vc
  reset
  .include optran.inc
  ac dec 1000 100k 10meg
  let m_h = v(bpp) - v(bpn)
  .include ac_f0q.inc
  set s_f0 = "$&m_f0"
  if m_f0 < 1e6
    set s_lo = "$s_vc"
  else
    set s_hi = "$s_vc"
  end
end
