# Benches

Every bench is a plain ngspice deck in benches/. The whole-circuit benches instantiate `biquad` (or
`biquad_core` where a loop is broken) around the fixture in benches/lib/fixture.spice, and `signoff`
runs them at the corners of signoff/biquad.limits.toml with the extracted integrator. The control snippets
in benches/lib/ are shared: the operating point by pseudo-transient (optran.inc), the searches of V_C for
f0 = 1 MHz and of V_P for a target Q (search_f0.inc, search_q.inc), the f0 and Q of a bandpass response
(ac_f0q.inc), the scaling of two tones to a 300 mVpp envelope (envelope.inc), the loop gain and phase
margin of a broken loop (loopgain.inc, pm.inc, which takes the worse of the first and the last falling 0 dB
crossing), the smallest margin over runs with its unity-gain frequency (pick_min_pm.inc, for cmloop and
biasloop) and the largest Q over runs (pick_max_q.inc, for tune), the search's f0 error and V_C, the V_C set just
outside the window where none in it fits (vc_window.inc), and the corner's supply (supply.inc). Each of the measuring snippets has a test on an ideal circuit or on given
values with a known answer in tests/test_measure.py; the two picks and pm.inc are tested with the worst
first, last and between, and with no run or a garbled one.

## Whole-circuit benches

| bench | what it does | figures |
|---|---|---|
| tune | f0 at V_C = 0.4 and 1.4 V; a search of V_C for f0 = 1 MHz at the published V_P; the largest Q at V_P = vdd, with V_C at both ends of the window and at the tuned value | vc_v, f0_err_pct, f0_lo_mhz, f0_hi_mhz, q_vpmax |
| qtune | at the published V_C, searches V_P for Q = 5, 10 and 20 | vp5_v, vp10_v, vp20_v, q5, q10, q20, f0_shift_pct, q_vdd, q_vp0 |
| thd | tuned to 1 MHz and Q = 10, a 1 MHz tone set from the AC gain and scaled once by a first transient's swing, for 310 mVpp differential at BP | vc_v, vp_v, thd_pct, vbp_mvpp |
| im3 | tuned as thd, two tones at 0.98 and 1.02 MHz set from the AC gain, then scaled from a supply ramp until the BP envelope lies in 300.5..303 mVpp (1.0017..1.01 times the parameter envelope, 0.3 V), at most 5 passes; the pass that lands is the record, and with none the deck writes no record | vc_v, vp_v, env_mvpp, env_passes, im3_dbc, vbp_mvpp |
| noise | output noise at BP from 10 kHz to 10 MHz on 1000 points a decade, with each group's share | vn_uvrms, vn_thermal_uvrms, vn_flicker_uvrms |
| cmloop | both common-mode loops broken at vpo, at V_C = 0.4 V, vc_nom and 1.4 V and V_P = 0, vp_nom and vdd | pm_deg, pm_int1_deg, pm_int2_deg, ugf_mhz |
| biasloop | the V_C-to-current amplifier's loop at V_C = 0.4 V, vc_nom and 1.4 V | pm_deg, ugf_mhz |
| idd | supply current after a supply ramp, iref included | idd_ua |
| nominal | ring-down at the published V_C and V_P after a supply ramp and a 20 mV differential input step at 40 us | f0_mhz, q, lp_gain |
| tuned | ring-down tuned at the corner; V_P driven to vdd and released at 20 us | vc_v, vp_v, f0_mhz, q, q_released, f0_released_mhz |
| reach | f0 at V_C = 1.4 V | f0_max_mhz |
| mc | one mismatch sample of `biquad_sch`, the copy on the schematic integrator: Q at the published V_P after an f0 search, and the output offset | vc_v, q, offset_bp_mv and offset_lp_mv (signed), offset_mv (the larger magnitude of the two) |

benches/integ.sp is the drawn integrator's own bench (signoff/integ.toml): the integrator biased by the bias
cell at the V_C that gives unity gain at 1 MHz (searched over 0.4..1.4 V), loaded by an ota input pair and a
follower pair with their 1 pF, from the pseudo-transient operating point; a DC servo of the bench's own, outside
the IP, feeds 2 % of the differential output back to the inputs. A 1 MHz tone is rescaled to 302 mVpp at the
output and its THD is `integ_thd`. The bias, ota and sf netlists come in through that configuration's [spice]
include, so that integ is its only cell.

## Leaf benches

`make blocks` runs the leaves' own benches at tt (1.8 V, 27 C) from the project's root, on the netlists
that `make netlists` writes. For another corner, a copy of the deck takes build/models/ss.spice or
ff.spice in place of tt.spice and the corner's supply and temperature (the ota deck also its common mode,
0.45 or 0.55 V). The res and cap corners need signoff's model header, which these decks do not have. The
cmfb deck's stand-in output stage holds its cascode gate at 0.51 V (the ota's sqd at tt) and sinks the
ota's output current at I0 = 13 uA, 6.24 uA a side.

| deck | figures |
|---|---|
| blocks/ota.sp | g_us (G with the outputs held), gerr_pct and gerr_plain_pct (DC gain error at v_d = 150 mV, linearized and plain pair), thd_pct and h2..h5 (short-circuit output current, 150 mV peak at 1 MHz), lag_rad (into 10 pF a side at 1 MHz), lag150_rad (with 150 mV of DC input), gdf_pct and phdf_mrad (change of the fundamental's gain and lag at 150 mV peak against 5 mV), rout_mohm, a0, idd_ua, and for ota_damp g3_us, ratio and idd3_ua; vpr_v, iq_ua, gvpo_us, cvpo_ff, cin_ff and ioff_pct for the cmfb and the integrator |
| blocks/cmfb.sp | pm_deg and ugf_mhz of one integrator's common-mode loop at r = 5 kOhm, 800 Ohm and 300 Ohm, with a stand-in output stage made of the ota's own source and cascode units; the cmfb's current |
| blocks/bias.sp | I0 at V_C = 0.4, 0.8 and 1.4 V, i0_slope_us and v0_v, i0_mono, vcm_v and vcmi_v, vcmi_move_mv and vcm_move_mv with +-2 uA into the vcm port, ivp_ua and vp_fall_us (the vp pull-down), idd_ua, pm_deg and ugf_mhz of the V_C loop |
| blocks/ota_cm.sp | run by `signoff sim signoff/biquad.toml ota_cm --corner C --schematic` (no row names it), at V_C = 1.4 V unless `--at vc_set=...`: the ota of an integrator with its outputs held at vcmi and its vpo at the replica's DC voltage; gcm_us (the output common-mode current of both outputs per volt of input common mode) and gcm_damp_us for ota_damp on its replica; the room above V_DSsat and the g_ds of MT1, MT2, MFA, MFB and MS1 (mt1_room_mv, mt1_gds_us and so on), and i0_ua |
| blocks/sf.sp | gain, pole_mhz, thd_pct (300 mVpp differential at 1 MHz), idd_ua, out_cm_v, hr_mv (headroom of the source devices at the positive peak) |

## The model bench

`model` and `model_q` are command benches (tools/model_bench.py, and tools/model_bench.py q) on the cells
bias, ota, ota_damp, cmfb, sf and the drawn integ, run by `signoff` through its header and netlist: `model` at
every corner, `model_q` at tt, where its row is judged. Each makes its own parameters from the block decks in
benches/model/, and runs up to three simulations at once, each on one thread.

| deck | what it does | gives the model |
|---|---|---|
| model/bias.sp | V_C swept 0.3..1.5 V, the four I0 copies into the otas' own diodes | bias: V_C against IB; the cmfb, follower and vcmi references at V_C = 0.9 V |
| model/ota.sp | ota and ota_damp on one IB, 0.8..69 uA in 21 steps of 1.25: the static transfer (v_d to +-0.6 V), the output current against the output voltage, the transconductance and input admittance at 1 MHz at v_d = 0 and 0.1 V, the output admittance, the output-current noise | ota and damp: G, TAU, K3, KT, GO, IMAX, SW, FC, CO, CI, K5; oout |
| model/integ.sp | the drawn integrator's output impedance of one side, 100 kHz..10 MHz, at V_P from 0 to 1.6 V in 25 mV steps and at vdd, fitted as g + j w Cp + 1/(r + 1/(j w C)) | mp: V_P against r; c; cp_bp, cp_lp, gx_bp, gx_lp |
| model/integ_ota.sp | the drawn integrator with its outputs held: its ota's transconductance and input admittance at 1 MHz against IB | oint: G, TAU, KT, CI of the drawn ota |
| model/sf.sp | the follower pair into 1 pF: gain at 10 kHz and 1 MHz, input admittance, output common mode, output noise | sf_gain, sf_tau, sf_noise, vocm |
| model/biquad.sp | `model`: the whole circuit at V_C = 0.5, 0.9 and 1.3 V with V_P at the published value: f0 and Q from the BP AC peak | the transistors' side of f0_err_pct |
| model/biquad_q.sp | `model_q`: V_P searched for Q = 5 and 20 at the published V_C, with Q = 10 at the published V_P, then f0 and Q at the three V_C at each | the transistors' side of q_err_pct |

The model then runs in Icarus (model/run_rnm.sv around model/biquad_rnm.sv): a step at each point for f0 and
Q by ring-down. `model` then takes V_C for 1 MHz from the three model f0 by a quadratic, searches a 1 MHz tone
for 1 % THD at BP (6 rounds that each cut the bracket in three on a log scale, 0.8 % in amplitude), and runs
200 us silent with its noise on, integrated 10 kHz..10 MHz from a Welch spectrum. It prints f0_err_pct,
q_err_vpnom_pct, dr_db with dr_thd_reached, vout_dr_mvpp (the BP swing at which the range is taken),
gain_dr_db and vn_model_uvrms, and each point's f0 and Q on both sides; `model_q` prints q_err_pct and each
point's Q on both sides.

## Datasheet and records benches

ds_f0_vc (f0 and Q against V_C at the published V_P), ds_q_vp (f0 and Q against V_P at the published V_C),
ds_response (BP and LP responses at the V_P for Q = 5, 10 and 20), ds_thd (thd's bench with its swing a
parameter) and ds_im3 (im3's bench with its envelope a parameter, `--at envelope=0.15`; the row's im3 runs the
same deck at its default of 0.3 V) are in signoff/biquad.toml, where no row names them, so `signoff run` leaves
them out; `make datasheet` and `make records-transistor` run them with `signoff sim`.

`make records-mc` runs the mc bench itself on 200 mismatch samples at ss_cold, outside CI, for
doc/records/mc_ss_cold.csv; the sign-off runs the first 30 of the same seeds.
