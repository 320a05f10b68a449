* two tones scaled until the envelope of v(bpp) - v(bpn) lies within 1 % above s_envaim mvpp (300 in im3)
* s_a and s_b hold the tones (params va and vb) and keep their ratio, at most s_passes passes. the first
* pass runs 60 us and reads one beat (25 us) from 35 us; each later pass runs 100 us and reads its last
* 50 us, the fft's window, so the pass that lands is the record. s_env is the last envelope in mvpp,
* s_landed 1 once one lies in 1.0017..1.01 times the aim (300.5..303 mvpp at 300), since the fft's coarser
* grid reads up to 0.1 % lower; the next tone aims at 1.005 times it (301.5 mvpp): by the envelope's ratio
* after the first pass, then along the secant through the last two passes while the envelope rises with the
* tone, moving it at most 2 times
* the window and the aim as variables, which every plot sees, where a vector stays in the plot it was made in
let m_envlo = $s_envaim * 300.5 / 300
set s_envlo = "$&m_envlo"
let m_envhi = $s_envaim * 303 / 300
set s_envhi = "$&m_envhi"
let m_envto = $s_envaim * 301.5 / 300
set s_envto = "$&m_envto"
set s_landed = 0
set s_env = 0
set s_pass = 0
set s_alast = 0
set s_elast = 0
while $s_pass < $s_passes
  alterparam va = $s_a
  alterparam vb = $s_b
  reset
  .include optran.inc
  save v(bpp) v(bpn)
  if $s_pass = 0
    tran 5n 60u 0 10n
    linearize
    let vbp = v(bpp) - v(bpn)
    meas tran m_pp pp vbp from=35u to=60u
  else
    tran 5n 100u 0 10n
    linearize
    let vbp = v(bpp) - v(bpn)
    meas tran m_pp pp vbp from=50u to=100u
  end
  let m_env = m_pp * 1e3
  set s_env = "$&m_env"
  let m_pass = $s_pass + 1
  set s_pass = "$&m_pass"
  if $s_pass > 1 and m_env >= $s_envlo and m_env <= $s_envhi
    set s_landed = 1
    break
  end
  let m_next = $s_a * $s_envto / m_env
  if $s_pass > 1 and (m_env - $s_elast) * ($s_a - $s_alast) > 0
    let m_next = $s_a + ($s_envto - m_env) * ($s_a - $s_alast) / (m_env - $s_elast)
  end
  if m_next > 2 * $s_a
    let m_next = 2 * $s_a
  end
  if m_next < 0.5 * $s_a
    let m_next = 0.5 * $s_a
  end
  let m_b = $s_b * m_next / $s_a
  set s_alast = "$s_a"
  set s_elast = "$s_env"
  set s_a = "$&m_next"
  set s_b = "$&m_b"
end
