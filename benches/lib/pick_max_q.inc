* largest q m_q of a series of runs as s_q; a missing peak (m_q of -1), a run with no m_q or one that is not
* a number counts as q = 1000
* a series starts with s_qn = -1 and one include before its runs, which sets s_q to 1000: a series with no
* run fails as one with a missing peak
* each run then includes it after ac_f0q.inc; s_qn counts the runs
if $s_qn < 0
  set s_q = 1000
  set s_qn = 0
else
  let m_qp = 1000
  if m_q > 0
    let m_qp = m_q
  end
  if $s_qn = 0 or m_qp > $s_q
    set s_q = "$&m_qp"
  end
  let m_qn = $s_qn + 1
  set s_qn = "$&m_qn"
end
