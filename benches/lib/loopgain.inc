* loop gain m_t at the probe $s_lgv (y side) / current source into $s_lgx (x side), and pm.inc
* run a drives the probe's voltage source, run b its current source; for a driver that sees its load
* only through the loop (a gate load), T = (1 - v_y1 - i_2) / (v_y1 + i_2), positive at low frequency
* for negative feedback
alterparam $s_lgpv = 1
alterparam $s_lgpi = 0
reset
.include optran.inc
ac dec 100 1 1g
let m_vy = v($s_lgy)
set s_pa = "$curplot"
alterparam $s_lgpv = 0
alterparam $s_lgpi = 1
reset
.include optran.inc
ac dec 100 1 1g
let m_i2 = -i($s_lgv)
let m_vy1 = {$s_pa}.m_vy
let m_t = (1 - m_vy1 - m_i2) / (m_vy1 + m_i2)
alterparam $s_lgpi = 0
.include pm.inc
