* operating point by pseudo-transient
* the plain operating point converges at tt by source stepping; every analysis takes this one path so
* that all corners and v_c settle alike. Its supply current can differ by 1.4 % from a transient started
* at a supply ramp, so idle current, offset and start-up come from a ramp. A reset forgets it: follow
* each reset with this snippet
optran 0 0 0 100n 300u 0
