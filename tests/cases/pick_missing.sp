* picks fed a run with no margin or no q, or one that is not a number, before and after a real run
v1 a 0 dc 1
r1 a 0 1k
.control
set num_threads=1
op
let m_inf = 1e308 * 10
* margin: missing_first
set s_pmn = -1
.include ../../benches/lib/pick_min_pm.inc
unlet m_pm
let m_ugf = 3e6
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 70
let m_ugf = 2e6
.include ../../benches/lib/pick_min_pm.inc
echo "missing_first_pm = $s_pm"
echo "missing_first_ugf = $s_ugf"
* margin: missing_last
set s_pmn = -1
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 70
let m_ugf = 2e6
.include ../../benches/lib/pick_min_pm.inc
unlet m_pm
let m_ugf = 3e6
.include ../../benches/lib/pick_min_pm.inc
echo "missing_last_pm = $s_pm"
echo "missing_last_ugf = $s_ugf"
* margin: nan_first
set s_pmn = -1
.include ../../benches/lib/pick_min_pm.inc
let m_pm = m_inf - m_inf
let m_ugf = 3e6
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 70
let m_ugf = 2e6
.include ../../benches/lib/pick_min_pm.inc
echo "nan_first_pm = $s_pm"
echo "nan_first_ugf = $s_ugf"
* margin: nan_last
set s_pmn = -1
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 70
let m_ugf = 2e6
.include ../../benches/lib/pick_min_pm.inc
let m_pm = m_inf - m_inf
let m_ugf = 3e6
.include ../../benches/lib/pick_min_pm.inc
echo "nan_last_pm = $s_pm"
echo "nan_last_ugf = $s_ugf"
* q: missing_first
set s_qn = -1
.include ../../benches/lib/pick_max_q.inc
unlet m_q
.include ../../benches/lib/pick_max_q.inc
let m_q = 28.6
.include ../../benches/lib/pick_max_q.inc
echo "missing_first_q = $s_q"
* q: missing_last
set s_qn = -1
.include ../../benches/lib/pick_max_q.inc
let m_q = 28.6
.include ../../benches/lib/pick_max_q.inc
unlet m_q
.include ../../benches/lib/pick_max_q.inc
echo "missing_last_q = $s_q"
* q: nan_first
set s_qn = -1
.include ../../benches/lib/pick_max_q.inc
let m_q = m_inf - m_inf
.include ../../benches/lib/pick_max_q.inc
let m_q = 28.6
.include ../../benches/lib/pick_max_q.inc
echo "nan_first_q = $s_q"
* q: nan_last
set s_qn = -1
.include ../../benches/lib/pick_max_q.inc
let m_q = 28.6
.include ../../benches/lib/pick_max_q.inc
let m_q = m_inf - m_inf
.include ../../benches/lib/pick_max_q.inc
echo "nan_last_q = $s_q"
.endc
.end
