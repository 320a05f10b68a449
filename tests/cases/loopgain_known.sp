* known loop
* T(s) = a0 / ((1 + s/w1) (1 + s Ro C)), a0 = 1000, 1 kHz and 3.18 MHz: |T| = 1 at 0.9576 MHz, 73.3 degrees
.param lgv=0 lgi=0
e1 a 0 y 0 -1000
r1 a b 1meg
c1 b 0 159.155p
e2 bb 0 b 0 1
ro bb x 10k
vlg y x dc 0 ac {lgv}
ilg 0 x dc 0 ac {lgi}
cl y 0 5p
.control
set num_threads=1
set s_lgv = vlg
set s_lgx = x
set s_lgy = y
set s_lgpv = lgv
set s_lgpi = lgi
.include ../../benches/lib/loopgain.inc
echo "ugf_hz = $&m_ugf"
echo "pm_deg = $&m_pm"
.endc
.end
