Benches
=======

Every bench is a plain ngspice deck in benches/. The whole-circuit benches instantiate ``biquad`` (or
``biquad_core`` where a loop is broken) around the fixture in benches/lib/fixture.spice, and ``signoff``
runs them at the corners of signoff/biquad.limits.toml with the extracted integrator. The control snippets
in benches/lib/ are shared: the operating point by pseudo-transient (optran.inc), the searches of V_C for
f0 = 1 MHz and of V_P for a target Q (search_f0.inc, search_q.inc), the f0 and Q of a bandpass response
(ac_f0q.inc), and the loop gain and phase margin of a broken loop (loopgain.inc, pm.inc). Each snippet
has a test on an ideal circuit with a known answer in tests/test_measure.py.

Whole-circuit benches
---------------------

.. list-table::
   :header-rows: 1
   :widths: 12 60 28

   * - bench
     - what it does
     - figures
   * - tune
     - f0 at V_C = 0.4 and 1.4 V; a search of V_C for f0 = 1 MHz at the published V_P; the largest Q at
       V_P = vdd, with V_C at both ends of the window and at the tuned value
     - vc_v, f0_err_pct, f0_lo_mhz, f0_hi_mhz, q_vpmax
   * - qtune
     - at the published V_C, searches V_P for Q = 5, 10 and 20
     - vp5_v, vp10_v, vp20_v, q5, q10, q20, f0_shift_pct, q_vdd, q_vp0
   * - thd
     - tuned to 1 MHz and Q = 10, a 1 MHz tone set from the AC gain and scaled once by a first transient's
       swing, for 310 mVpp differential at BP
     - vc_v, vp_v, thd_pct, vbp_mvpp
   * - im3
     - tuned as thd, two tones at 0.98 and 1.02 MHz for a 300 mVpp envelope at BP
     - vc_v, vp_v, im3_dbc, vbp_mvpp
   * - noise
     - output noise at BP from 10 kHz to 10 MHz on 1000 points a decade, with each group's share
     - vn_uvrms, vn_thermal_uvrms, vn_flicker_uvrms
   * - cmloop
     - both common-mode loops broken at vpo, at V_C = 0.4 V, vc_nom and 1.4 V and V_P = 0, vp_nom and vdd
     - pm_deg, pm_int1_deg, pm_int2_deg, ugf_mhz
   * - biasloop
     - the V_C-to-current amplifier's loop at V_C = 0.4 V, vc_nom and 1.4 V
     - pm_deg, ugf_mhz
   * - idd
     - supply current after a supply ramp, iref included
     - idd_ua
   * - nominal
     - ring-down at the published V_C and V_P after a supply ramp and a 20 mV differential input step at 40 us
     - f0_mhz, q, lp_gain
   * - tuned
     - ring-down tuned at the corner; V_P driven to vdd and released at 20 us
     - vc_v, vp_v, f0_mhz, q, q_released, f0_released_mhz
   * - reach
     - f0 at V_C = 1.4 V
     - f0_max_mhz
   * - mc
     - one mismatch sample of ``biquad_sch``, the copy on the schematic integrator: Q at the published V_P
       after an f0 search, and the output offset
     - vc_v, q, offset_mv (the larger of the BP and LP offsets)

benches/integ.sp is the drawn integrator's own bench (signoff/integ.toml): the integrator alone with ideal
I0 sinks searched for unity gain at 1 MHz, a tone rescaled to 302 mVpp, and its THD (``integ_thd``).

Leaf benches
------------

``make blocks`` runs the leaves' own benches at tt (1.8 V, 27 C) from the project's root, on the netlists
that ``make netlists`` writes. For another corner, a copy of the deck takes build/models/ss.spice or
ff.spice in place of tt.spice and the corner's supply and temperature (the ota deck also its common mode,
0.45 or 0.55 V). The res and cap corners need signoff's model header, which these decks do not have. The
cmfb deck's stand-in output stage holds its cascode gate at 0.51 V (the ota's sqd at tt) and sinks the
ota's output current at I0 = 13 uA, 6.24 uA a side.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - deck
     - figures
   * - blocks/ota.sp
     - g_us (G with the outputs held), gerr_pct and gerr_plain_pct (DC gain error at v_d = 150 mV, linearized
       and plain pair), thd_pct and h2..h5 (short-circuit output current, 150 mV peak at 1 MHz), lag_rad
       (into 10 pF a side at 1 MHz), lag150_rad (with 150 mV of DC input), gdf_pct and phdf_mrad (change of the
       fundamental's gain and lag at 150 mV peak against 5 mV), rout_mohm, a0, idd_ua, and for ota_damp g3_us,
       ratio and idd3_ua; vpr_v, iq_ua, gvpo_us, cvpo_ff, cin_ff and ioff_pct for the cmfb and the integrator
   * - blocks/cmfb.sp
     - pm_deg and ugf_mhz of one integrator's common-mode loop at r = 5 kOhm, 800 Ohm and 300 Ohm, with a
       stand-in output stage made of the ota's own source and cascode units; the cmfb's current
   * - blocks/bias.sp
     - I0 at V_C = 0.4, 0.8 and 1.4 V, i0_slope_us and v0_v, i0_mono, vcm_v and vcmi_v, vcmi_move_mv and
       vcm_move_mv with +-2 uA into the vcm port, ivp_ua and vp_fall_us (the vp pull-down), idd_ua, pm_deg
       and ugf_mhz of the V_C loop
   * - blocks/sf.sp
     - gain, pole_mhz, thd_pct (300 mVpp differential at 1 MHz), idd_ua, out_cm_v, hr_mv (headroom of the
       source devices at the positive peak)
