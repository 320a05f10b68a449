* sf block

.include ../../build/models/tt.spice
.param vddv=1.8
.temp 27
.param vin_cm=0.5 vid_pk=0.15

.include ../../build/cells/sf.spice

vdd vdd 0 dc {vddv} pwl(0 0 5u {vddv})
ib ib 0 2u
vip inp 0 dc {vin_cm} ac 0.5 sin({vin_cm} {vid_pk/2} 1meg 10u)
vin inn 0 dc {vin_cm} ac -0.5 sin({vin_cm} {-vid_pk/2} 1meg 10u)
xsf vdd 0 inp inn outp outn ib sf
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
* supply current and output CM, from a supply ramp (input tone starts at 10 us)
tran 10n 9u
meas tran idd_ua avg i(vdd) from=8u to=9u
let idd_ua = -idd_ua*1e6
meas tran out_cm_v avg v(outp) from=8u to=9u
print idd_ua out_cm_v
* small-signal gain and pole
op
ac dec 50 1k 1g
let gd = abs(v(outp) - v(outn))
meas ac gain find gd at=10k
let g3 = gain / sqrt(2)
meas ac pole when gd=g3 fall=1
let pole_mhz = pole / 1e6
print gain pole_mhz
* THD at 1 MHz, 300 mVpp differential
tran 2n 16u 10u
linearize v(outp) v(outn) v(vdd)
let vd = v(outp) - v(outn)
let tt = time
let n = length(tt)
* keep the last 4 whole periods (12 us .. 16 us)
let ws = (tt ge 12u) * (tt lt 16u)
let np = mean(ws) * n
let h1 = 0
let hsum = 0
let kh = 1
repeat 9
  let sk = mean(ws * vd * sin(2 * pi * kh * 1e6 * tt)) * n * 2 / np
  let ck = mean(ws * vd * cos(2 * pi * kh * 1e6 * tt)) * n * 2 / np
  let ak = sqrt(sk^2 + ck^2)
  if kh = 1
    let h1 = ak
  else
    let hsum = hsum + ak^2
  end
  let kh = kh + 1
end
let thd_pct = 100 * sqrt(hsum) / h1
let vout_mvpp = 2000 * h1
print thd_pct vout_mvpp
* headroom of the outp source at its positive peak
let vmaxp = vecmax(ws * v(outp))
let vddn = vecmax(v(vdd))
set vmx = $&vmaxp
set vdn = $&vddn
op
let vds_sat = abs(@m.xsf.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr_mv = 1000 * ($vdn - $vmx - vds_sat)
print hr_mv
.endc
.end
