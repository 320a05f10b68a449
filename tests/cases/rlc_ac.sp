* rlc bandpass, f0 = vc_set MHz, q = 7
.param vc_set=1.23 l=10u
.param c='1/((2*3.14159265358979*1e6*vc_set)**2*l)' r='7*sqrt(l/c)'
vin in 0 dc 0 ac 1
r1 in bpp {r}
l1 bpp 0 {l}
c1 bpp 0 {c}
rb bpn 0 1
.control
set num_threads=1
ac dec 1000 100k 10meg
let m_h = v(bpp) - v(bpn)
.include ../../benches/lib/ac_f0q.inc
echo "known_f0 = $&m_f0"
echo "known_q = $&m_q"
set s_lo = 0.4
set s_hi = 1.4
.include ../../benches/lib/search_f0.inc
echo "search_vc = $s_vc"
echo "search_f0 = $s_f0"
echo "search_steps = $s_steps"
.endc
.end
