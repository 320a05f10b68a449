* rlc bandpass at 1 mhz, q = 10 vp_set
.param vp_set=1 l=10u
.param c='1/((2*3.14159265358979*1e6)**2*l)' r='10*vp_set*sqrt(l/c)'
vin in 0 dc 0 ac 1
r1 in bpp {r}
l1 bpp 0 {l}
c1 bpp 0 {c}
rb bpn 0 1
.control
set num_threads=1
foreach s_qt 5 20
  set s_lo = 0
  set s_hi = 3
  .include ../../benches/lib/search_q.inc
  echo "vp_for_q$s_qt = $s_vp"
  echo "q_found$s_qt = $s_q"
  echo "steps_q$s_qt = $s_steps"
end
.endc
.end
