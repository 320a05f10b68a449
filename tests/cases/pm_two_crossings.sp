* loop gains with two falling 0 db crossings, the smaller margin at the last and at the first
.subckt pole in out c=1
e1 a 0 in 0 1
r1 a out 1k
c1 out 0 {c}
.ends
.subckt zero in out l=1
g1 0 out in 0 1m
r1 out b 1k
l1 b 0 {l}
.ends
vin in 0 dc 0 ac 1
* last worse: t = 100 (1 + s/wz)^2 / ((1 + s/w1) (1 + s/wp)^4), 1 khz, wz 300 khz, wp 5 mhz
* |t| = 1 falling at 114.42 khz (margin 127.01 degrees), rising at 845.9 khz, falling at 6.5009 mhz (54.98)
ea a0 0 in 0 100
xa1 a0 a1 pole c=159.155n
xa2 a1 a2 zero l=530.516u
xa3 a2 a3 zero l=530.516u
xa4 a3 a4 pole c=31.831p
xa5 a4 a5 pole c=31.831p
xa6 a5 a6 pole c=31.831p
xa7 a6 a7 pole c=31.831p
* first worse: t = 1e4 (1 + s/wz)^3 / ((1 + s/w1)^2 (1 + s/wp)^3), 1 khz, wz 300 khz, wp 10 mhz
* |t| = 1 falling at 109.89 khz (margin 59.51 degrees), rising at 3.0376 mhz, falling at 14.264 mhz (101.49)
eb b0 0 in 0 1e4
xb1 b0 b1 pole c=159.155n
xb2 b1 b2 pole c=159.155n
xb3 b2 b3 zero l=530.516u
xb4 b3 b4 zero l=530.516u
xb5 b4 b5 zero l=530.516u
xb6 b5 b6 pole c=15.9155p
xb7 b6 b7 pole c=15.9155p
xb8 b7 b8 pole c=15.9155p
.control
set num_threads=1
ac dec 100 1 1g
let m_t = v(a7)
.include ../../benches/lib/pm.inc
echo "last_ugf1 = $&m_ugf1"
echo "last_ugf = $&m_ugf"
echo "last_pm = $&m_pm"
let m_t = v(b8)
.include ../../benches/lib/pm.inc
echo "first_ugf1 = $&m_ugf1"
echo "first_ugf = $&m_ugf"
echo "first_pm = $&m_pm"
.endc
.end
