* two tones into an rlc bandpass, envelope rescaled
* 1 mhz, q = 10: the tones at 0.98 and 1.02 mhz pass 0.9270 of their amplitude, so on the linear
* circuit the landing tones are 0.3015 / 4 / 0.9270 = 81.3 mv each. the first tones are 0.62 or 1.48
* times that; then a tanh ahead of the rlc compresses them, and once only one pass is allowed
.param va=1m vb=1m ramp=1 l=10u sat=100
.param c='1/((2*3.14159265358979*1e6)**2*l)' r='10*sqrt(l/c)'
va in mid dc 0 sin(0 {va} 0.98meg 12u)
vb mid 0 dc 0 sin(0 {vb} 1.02meg 12u)
bsat drive 0 v = {sat} * tanh(v(in) / {sat})
r1 drive bpp {r}
l1 bpp 0 {l}
c1 bpp 0 {c}
rb bpn 0 1
.control
set num_threads=1
* an operating point first, as the benches' searches leave an analysis's plot current before the snippet
op
set s_passes = 4
set s_envaim = 300
foreach s_case 1 2
  set s_a = 0.05
  if $s_case = 2
    set s_a = 0.12
  end
  set s_b = $s_a
  .include ../../benches/lib/envelope.inc
  echo "env_$s_case = $s_env"
  echo "landed_$s_case = $s_landed"
  echo "passes_$s_case = $s_pass"
  echo "va_$s_case = $s_a"
end

alterparam sat = 0.2
set s_passes = 6
set s_a = 0.0406
set s_b = 0.0406
.include ../../benches/lib/envelope.inc
echo "env_sat = $s_env"
echo "landed_sat = $s_landed"
echo "passes_sat = $s_pass"
echo "va_sat = $s_a"

set s_passes = 1
set s_a = 0.0406
set s_b = 0.0406
.include ../../benches/lib/envelope.inc
echo "env_short = $s_env"
echo "landed_short = $s_landed"
echo "passes_short = $s_pass"

* another aim, 150 mvpp, on the linear circuit: the tones land at 0.15075 / 4 / 0.9270 = 40.7 mv each
alterparam sat = 100
set s_passes = 4
set s_envaim = 150
set s_a = 0.025
set s_b = 0.025
.include ../../benches/lib/envelope.inc
echo "env_half = $s_env"
echo "landed_half = $s_landed"
echo "passes_half = $s_pass"
echo "va_half = $s_a"
.endc
.end
