* smallest phase margin of a series of runs, with its unity-gain frequency
v1 a 0 dc 1
r1 a 0 1k
.control
set num_threads=1
op
* first
set s_pmn = -1
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 40
let m_ugf = 1e6
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 70
let m_ugf = 2e6
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 55
let m_ugf = 3e6
.include ../../benches/lib/pick_min_pm.inc
echo "first_pm = $s_pm"
echo "first_ugf = $s_ugf"
echo "first_runs = $s_pmn"
* last
set s_pmn = -1
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 70
let m_ugf = 1e6
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 55
let m_ugf = 2e6
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 40
let m_ugf = 3e6
.include ../../benches/lib/pick_min_pm.inc
echo "last_pm = $s_pm"
echo "last_ugf = $s_ugf"
echo "last_runs = $s_pmn"
* middle
set s_pmn = -1
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 70
let m_ugf = 1e6
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 40
let m_ugf = 2e6
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 55
let m_ugf = 3e6
.include ../../benches/lib/pick_min_pm.inc
echo "middle_pm = $s_pm"
echo "middle_ugf = $s_ugf"
echo "middle_runs = $s_pmn"
* equal
set s_pmn = -1
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 40
let m_ugf = 1e6
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 40
let m_ugf = 2e6
.include ../../benches/lib/pick_min_pm.inc
echo "equal_pm = $s_pm"
echo "equal_ugf = $s_ugf"
echo "equal_runs = $s_pmn"
* none
set s_pmn = -1
.include ../../benches/lib/pick_min_pm.inc
echo "none_pm = $s_pm"
echo "none_ugf = $s_ugf"
echo "none_runs = $s_pmn"
* nocross_first
set s_pmn = -1
.include ../../benches/lib/pick_min_pm.inc
let m_pm = -1000
let m_ugf = -1
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 70
let m_ugf = 2e6
.include ../../benches/lib/pick_min_pm.inc
echo "nocross_first_pm = $s_pm"
echo "nocross_first_ugf = $s_ugf"
echo "nocross_first_runs = $s_pmn"
* nocross_last
set s_pmn = -1
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 70
let m_ugf = 2e6
.include ../../benches/lib/pick_min_pm.inc
let m_pm = -1000
let m_ugf = 5e6
.include ../../benches/lib/pick_min_pm.inc
echo "nocross_last_pm = $s_pm"
echo "nocross_last_ugf = $s_ugf"
echo "nocross_last_runs = $s_pmn"
* loops_one: each loop's series, then both
set s_pmn = -1
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 80
let m_ugf = 1e6
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 62
let m_ugf = 2e6
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 75
let m_ugf = 3e6
.include ../../benches/lib/pick_min_pm.inc
set s_pm1 = "$s_pm"
set s_ugf1 = "$s_ugf"
set s_pmn = -1
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 90
let m_ugf = 4e6
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 85
let m_ugf = 5e6
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 70
let m_ugf = 6e6
.include ../../benches/lib/pick_min_pm.inc
set s_pm2 = "$s_pm"
set s_ugf2 = "$s_ugf"
set s_pmn = -1
.include ../../benches/lib/pick_min_pm.inc
let m_pm = $s_pm1
let m_ugf = $s_ugf1
.include ../../benches/lib/pick_min_pm.inc
let m_pm = $s_pm2
let m_ugf = $s_ugf2
.include ../../benches/lib/pick_min_pm.inc
echo "loops_one_pm1 = $s_pm1"
echo "loops_one_pm2 = $s_pm2"
echo "loops_one_pm = $s_pm"
echo "loops_one_ugf = $s_ugf"
* loops_two: each loop's series, then both
set s_pmn = -1
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 80
let m_ugf = 1e6
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 85
let m_ugf = 2e6
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 75
let m_ugf = 3e6
.include ../../benches/lib/pick_min_pm.inc
set s_pm1 = "$s_pm"
set s_ugf1 = "$s_ugf"
set s_pmn = -1
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 64
let m_ugf = 4e6
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 90
let m_ugf = 5e6
.include ../../benches/lib/pick_min_pm.inc
let m_pm = 70
let m_ugf = 6e6
.include ../../benches/lib/pick_min_pm.inc
set s_pm2 = "$s_pm"
set s_ugf2 = "$s_ugf"
set s_pmn = -1
.include ../../benches/lib/pick_min_pm.inc
let m_pm = $s_pm1
let m_ugf = $s_ugf1
.include ../../benches/lib/pick_min_pm.inc
let m_pm = $s_pm2
let m_ugf = $s_ugf2
.include ../../benches/lib/pick_min_pm.inc
echo "loops_two_pm1 = $s_pm1"
echo "loops_two_pm2 = $s_pm2"
echo "loops_two_pm = $s_pm"
echo "loops_two_ugf = $s_ugf"
.endc
.end
