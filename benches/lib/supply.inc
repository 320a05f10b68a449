* the corner's supply as s_vdd
* control cannot read .param values
op
let m_vdd = v(vdd)
set s_vdd = "$&m_vdd"
