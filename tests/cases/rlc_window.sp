* rlc bandpass, f0 = k x vc_set MHz
.param vc_set=1 k=1 l=10u
.param c='1/((2*3.14159265358979*1e6*k*vc_set)**2*l)' r='7*sqrt(l/c)'
vin in 0 dc 0 ac 1
r1 in bpp {r}
l1 bpp 0 {l}
c1 bpp 0 {c}
rb bpn 0 1
.control
set num_threads=1

* inside
alterparam k = 1.25
reset
set s_lo = 0.4
set s_hi = 1.4
.include ../../benches/lib/search_f0.inc
.include ../../benches/lib/vc_window.inc
echo "vc_inside = $s_vcp"
echo "err_inside = $s_err"

* slow
alterparam k = 0.5
reset
set s_lo = 0.4
set s_hi = 1.4
.include ../../benches/lib/search_f0.inc
.include ../../benches/lib/vc_window.inc
echo "vc_slow = $s_vcp"
echo "err_slow = $s_err"

* fast
alterparam k = 3
reset
set s_lo = 0.4
set s_hi = 1.4
.include ../../benches/lib/search_f0.inc
.include ../../benches/lib/vc_window.inc
echo "vc_fast = $s_vcp"
echo "err_fast = $s_err"
.endc
.end
