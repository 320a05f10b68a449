* search of vc_set for a bp peak at 1 mhz in s_lo..s_hi, at most 14 steps, stopping within 0.01 %
* f0 is near linear in v_c: once both ends of the bracket have a peak, the next step interpolates
* between them, at least 5 % of the bracket inside its ends; until then it bisects. a step with no peak
* counts as below 1 mhz: that happens only at the low end, where the otas starve
* each step sweeps 0.25..4 mhz on the grid of 1000 points a decade from 100 khz: a peak below the band
* reads as no peak, below 1 mhz, as at the starved low end
set s_vc = 0
set s_f0 = -1
set s_flo = -1
set s_fhi = -1
set s_steps = 0
repeat 14
  let m_lo = $s_lo
  let m_hi = $s_hi
  let m_mid = (m_lo + m_hi) / 2
  if $s_flo > 0 and $s_fhi > 0
    let m_mid = m_lo + (1e6 - $s_flo) * (m_hi - m_lo) / ($s_fhi - $s_flo)
    let m_edge = 0.05 * (m_hi - m_lo)
    if m_mid < m_lo + m_edge
      let m_mid = m_lo + m_edge
    end
    if m_mid > m_hi - m_edge
      let m_mid = m_hi - m_edge
    end
  end
  set s_vc = "$&m_mid"
  alterparam vc_set = $s_vc
  reset
  .include optran.inc
  ac dec 1000 251.188643k 3.98107171meg
  let m_h = v(bpp) - v(bpn)
  .include ac_f0q.inc
  set s_f0 = "$&m_f0"
  let m_steps = $s_steps + 1
  set s_steps = "$&m_steps"
  if m_f0 < 1e6
    set s_lo = "$s_vc"
    set s_flo = "$s_f0"
  else
    set s_hi = "$s_vc"
    set s_fhi = "$s_f0"
  end
  if abs(m_f0 - 1e6) < 100
    break
  end
end
