* bp and lp response at q = 5, 10 and 20
.include lib/fixture.spice
xdut vdd 0 iref vc vp inp inn bpp bpn lpp lpn vcm biquad
vip inp_s icm dc {vi_cm} ac 0.5
vin inn_s icm dc {vi_cm} ac -0.5

.control
set num_threads=1
.include lib/optran.inc
.include lib/supply.inc
set wr_singlescale
set wr_vecnames

* v_p for each q at vc_nom, then both outputs from 100 khz to 10 mhz
* the search's last step leaves the operating point at the v_p found
foreach s_qt 5 10 20
  set s_lo = 0
  set s_hi = $s_vdd
  .include lib/search_q.inc
  echo "q$s_qt = $s_q"
  echo "vp_q$s_qt = $s_vp"
  ac dec 1000 100k 10meg
  let bp_db = db(v(bpp) - v(bpn))
  let lp_db = db(v(lpp) - v(lpn))
  wrdata response_q{$s_qt}.dat bp_db lp_db
end
.endc
.end
