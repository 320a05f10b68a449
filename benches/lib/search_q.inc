* search of vp_set for a q of s_qt in s_lo..s_hi, at most 14 steps, stopping within 0.02 %
* q rises with v_p, and 1/q is smoother in v_p than q: once both ends of the bracket have a q, the next
* step interpolates 1/q between them, at least 5 % of the bracket inside its ends; until then it
* bisects. a step with no q counts as above the target
* each step sweeps 0.25..4 mhz on the grid of 1000 points a decade from 100 khz; v_c is tuned, so the
* peak and both -3 db points lie inside for q of 1 and more
set s_vp = 0
set s_q = -1
set s_f0 = -1
set s_qlo = -1
set s_qhi = -1
set s_steps = 0
repeat 14
  let m_lo = $s_lo
  let m_hi = $s_hi
  let m_mid = (m_lo + m_hi) / 2
  if $s_qlo > 0 and $s_qhi > 0
    let m_mid = m_lo + (1 / $s_qt - 1 / $s_qlo) * (m_hi - m_lo) / (1 / $s_qhi - 1 / $s_qlo)
    let m_edge = 0.05 * (m_hi - m_lo)
    if m_mid < m_lo + m_edge
      let m_mid = m_lo + m_edge
    end
    if m_mid > m_hi - m_edge
      let m_mid = m_hi - m_edge
    end
  end
  set s_vp = "$&m_mid"
  alterparam vp_set = $s_vp
  reset
  .include optran.inc
  ac dec 1000 251.188643k 3.98107171meg
  let m_h = v(bpp) - v(bpn)
  .include ac_f0q.inc
  set s_q = "$&m_q"
  set s_f0 = "$&m_f0"
  let m_steps = $s_steps + 1
  set s_steps = "$&m_steps"
  if m_q > 0 and m_q < $s_qt
    set s_lo = "$s_vp"
    set s_qlo = "$s_q"
  else
    set s_hi = "$s_vp"
    set s_qhi = "$s_q"
  end
  if abs(m_q - $s_qt) < 2e-4 * $s_qt
    break
  end
end
