* largest q of a series of runs, a missing peak counting as q = 1000
v1 a 0 dc 1
r1 a 0 1k
.control
set num_threads=1
op
* first
set s_qn = -1
.include ../../benches/lib/pick_max_q.inc
let m_q = 28.6
.include ../../benches/lib/pick_max_q.inc
let m_q = 12
.include ../../benches/lib/pick_max_q.inc
let m_q = 20
.include ../../benches/lib/pick_max_q.inc
echo "first_q = $s_q"
echo "first_runs = $s_qn"
* last
set s_qn = -1
.include ../../benches/lib/pick_max_q.inc
let m_q = 12
.include ../../benches/lib/pick_max_q.inc
let m_q = 20
.include ../../benches/lib/pick_max_q.inc
let m_q = 28.6
.include ../../benches/lib/pick_max_q.inc
echo "last_q = $s_q"
echo "last_runs = $s_qn"
* middle
set s_qn = -1
.include ../../benches/lib/pick_max_q.inc
let m_q = 12
.include ../../benches/lib/pick_max_q.inc
let m_q = 28.6
.include ../../benches/lib/pick_max_q.inc
let m_q = 20
.include ../../benches/lib/pick_max_q.inc
echo "middle_q = $s_q"
echo "middle_runs = $s_qn"
* missing_first
set s_qn = -1
.include ../../benches/lib/pick_max_q.inc
let m_q = -1
.include ../../benches/lib/pick_max_q.inc
let m_q = 12
.include ../../benches/lib/pick_max_q.inc
let m_q = 28.6
.include ../../benches/lib/pick_max_q.inc
echo "missing_first_q = $s_q"
echo "missing_first_runs = $s_qn"
* missing_last
set s_qn = -1
.include ../../benches/lib/pick_max_q.inc
let m_q = 12
.include ../../benches/lib/pick_max_q.inc
let m_q = 28.6
.include ../../benches/lib/pick_max_q.inc
let m_q = -1
.include ../../benches/lib/pick_max_q.inc
echo "missing_last_q = $s_q"
echo "missing_last_runs = $s_qn"
* none
set s_qn = -1
.include ../../benches/lib/pick_max_q.inc
echo "none_q = $s_q"
echo "none_runs = $s_qn"
.endc
.end
