* loop gains with no falling 0 db crossing: below 1 everywhere, and above 1 over the whole sweep
vin in 0 dc 0 ac 1
* t = 0.5 / (1 + s/w1), 1 khz
e1 a 0 in 0 0.5
r1 a low 1k
c1 low 0 159.155n
* t = 10
e2 high 0 in 0 10
.control
set num_threads=1
ac dec 100 1 1g
let m_t = v(low)
.include ../../benches/lib/pm.inc
echo "below_ugf = $&m_ugf"
echo "below_pm = $&m_pm"
let m_t = v(high)
.include ../../benches/lib/pm.inc
echo "above_ugf = $&m_ugf"
echo "above_pm = $&m_pm"
.endc
.end
