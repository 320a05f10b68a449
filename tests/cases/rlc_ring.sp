* series rlc step, f0 = 1.23 MHz, q = 7
.param f0=1.23e6 q=7 l=10u
.param c='1/((2*3.14159265358979*f0)**2*l)' r='sqrt(l/c)/q'
vin in 0 pwl(0 0 1u 0 1.01u 10m)
l1 in a {l}
c1 a b {c}
r1 b 0 {r}
.control
set num_threads=1
tran 2n 12u 0 2n
linearize
let vbp = v(b)
let vlp = v(a)
let vin = v(in)
set wr_singlescale
set wr_vecnames
wrdata ring.dat vbp vlp vin
.endc
.end
