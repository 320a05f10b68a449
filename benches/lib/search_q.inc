* bisection of vp_set for a q of s_qt, 14 steps in s_lo..s_hi
* q rises with v_p; a step with no q counts as above the target
set s_vp = 0
set s_q = -1
set s_f0 = -1
repeat 14
  let m_mid = ($s_lo + $s_hi) / 2
  set s_vp = "$&m_mid"
  alterparam vp_set = $s_vp
  reset
  .include optran.inc
  ac dec 1000 100k 10meg
  let m_h = v(bpp) - v(bpn)
  .include ac_f0q.inc
  set s_q = "$&m_q"
  set s_f0 = "$&m_f0"
  if m_q > 0 and m_q < $s_qt
    set s_lo = "$s_vp"
  else
    set s_hi = "$s_vp"
  end
end
