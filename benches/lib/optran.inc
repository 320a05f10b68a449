* operating point by pseudo-transient
* the plain operating point converges at tt by source stepping; every analysis takes this one path so
* that all corners and v_c settle alike. its supply current can differ from that of a transient started
* at a supply ramp, so idle current, offset and start-up come from a ramp. a reset forgets it: follow
* each reset with this snippet. 40 us gives the f0 and q of 300 us within 0.006 % and 0.014 % at every
* corner, and each loop bench's worst phase margin of 100 us within 0.001 degrees; the step stays 100 ns,
* since 1 us leaves f0 up to 3.4 % off
optran 0 0 0 100n 40u 0
