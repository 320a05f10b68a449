* smallest phase margin m_pm of a series of runs, with the m_ugf of that run, as s_pm and s_ugf
* a series starts with s_pmn = -1 and one include before its runs, which sets s_pm to -1000 and s_ugf to -1,
* as pm.inc leaves a loop with no crossing: a series with no run fails as one with no margin
* each run then includes it after pm.inc; a run with no m_pm, or one that is not a number, counts as -1000.
* of equal margins the first stays; s_pmn counts the runs
if $s_pmn < 0
  set s_pm = -1000
  set s_ugf = -1
  set s_pmn = 0
else
  let m_pmp = -1000
  if m_pm > -1000
    let m_pmp = m_pm
  end
  if $s_pmn = 0 or m_pmp < $s_pm
    set s_pm = "$&m_pmp"
    set s_ugf = "$&m_ugf"
  end
  let m_pmn = $s_pmn + 1
  set s_pmn = "$&m_pmn"
end
