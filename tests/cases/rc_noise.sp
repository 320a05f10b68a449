* rc noise
* 10 kOhm into 10 pF at 27 C: 19.26 uVrms from 10 kHz to 10 MHz (the integral of 4kTR / (1 + (f/fc)^2))
vs in 0 dc 0 ac 1
r1 in out 10k
c1 out 0 10p
.option sparse
.control
set num_threads=1
noise v(out) vs dec 1000 10k 10meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata spectrum.dat onoise_spectrum
noise v(out) vs dec 100 10k 10meg 1
setplot noise4
set filetype=ascii
write noise.raw
.endc
.end
