* output noise at the bp output
.include lib/fixture.spice
xdut vdd 0 iref vc vp inp inn bpp bpn lpp lpn vcm biquad
vip inp_s icm dc {vi_cm} ac 0.5
vin inn_s icm dc {vi_cm} ac -0.5
* klu breaks .noise
.option sparse

.control
set num_threads=1
.include lib/optran.inc

* 1000 points a decade: ten times more moves the integral by less than 0.2%
noise v(bpp,bpn) vip dec 1000 10k 10meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata spectrum.dat onoise_spectrum
* the device breakdown from a coarser sweep, whose integral ngspice can take: on a fine grid its
* power-law integration divides by zero where a density is flat
noise v(bpp,bpn) vip dec 100 10k 10meg 1
setplot noise4
set filetype=ascii
write noise.raw
.endc
.end
