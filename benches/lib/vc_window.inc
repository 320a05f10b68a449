* f0 error of the search's last step, in percent (100 when no peak was found), as s_err
* the found v_c as s_vcp; where no v_c in the window gives f0 within 1 % it is 1.5 v or 0.3 v instead,
* on the side where the search ended, so that a v_c row cannot pass on the window's edge
let m_err = abs($s_f0 - 1e6) / 1e6 * 100
if $s_f0 < 0
  let m_err = 100
end
set s_err = "$&m_err"
set s_vcp = "$s_vc"
if m_err > 1
  set s_vcp = 1.5
  if $s_vc < 0.9
    set s_vcp = 0.3
  end
end
