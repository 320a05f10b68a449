* operating point by pseudo-transient
* the plain operating point converges at tt by source stepping; every analysis takes this one path so
* that all corners and v_c settle alike. its supply current can differ from that of a transient started
* at a supply ramp, so idle current, offset and start-up come from a ramp. a reset forgets it: follow
* each reset with this snippet. 100 us gives the f0 and q of 300 us within 0.005 % at every corner
optran 0 0 0 100n 100u 0
