# ardentbiquad: design notes

Each design failure met on the way, with its cause and its fix. Figures are from the schematic at the
corner named, from the block benches (benches/blocks/) or the biquad benches (benches/), as each note says.

## Leaf cells (first cut, block benches at tt unless said)

### ota, ota_damp
1. **G 7% low and compressed at the peak.** Cause: the NMOS output mirror devices had only 0.18 V of V_DS
   under their cascode. Fix: a higher NMOS cascode bias and a cascode of lower V_GS (wider).
2. **THD 1.56% at 1 MHz against 0.23% at 100 kHz.** Cause: a slow node in the squarer-to-tail mirror (one
   large diode driving x12) lagged 7 degrees at 2 MHz, so the v_d^2 correction arrived late. Fix: an NMOS
   x2 gain first, then small short-L PMOS units into the tail.
3. **Squarer mirror in triode at ss_cold (gain error -12..-20%, THD 3.5..5.9%).** Cause: the PMOS cascode
   bias came from a diode stack on the squarer path. Fix: the cascode gate on the squarer diode node (sqd),
   and the vpr replica as a plain diode.
4. **Followers in triode at ff_hot.** Cause: their drains sit on the NMOS cascode bias node vnc, which the
   output mirrors' headroom wanted high. Fix: a wider NMOS cascode (lower V_GS) so that vnc can drop, and
   L = 3 on the vnc diode to balance the two.
5. **Two-tone IM3 from -22 to -39 dBc over the corners (-53 at tt).** Cause: the squarer-to-tail copy
   ratio (MQD to MQM x2, then MPD to MT2 x5 at L = 0.5) moved from 9.9 at ss_cold to 18.7 at ff_hot,
   because MQM and MT2 see V_DS that follow the supply while their diodes do not; the pair itself stays
   near gm/Id 10 at every corner, and its need for a v_d^2 boost tracks the squarer's when the copy is
   exact. Fix: MPD and MT2 at L = 1 (W 2.5), 11 units over 2, and a sixth MT1 unit; the copy ratio now
   spans 10.7 to 13.6 and the gain change at 150 mV spans -0.67% to +0.68% (block bench).
6. **A slower copy raises the lag at large amplitude.** Cause: the tail's 2f modulation reaches the pair
   late, so the fundamental gains phase with the envelope (0.2 to 0.3 dB of IM3 per ns of delay). MQD and
   MQM at L = 2 moved the lag change at 150 mV from -0.4 to +2.5 mrad at tt, MPD and MT2 at L = 1.5 to
   +3.2 mrad, an NMOS cascode on MQM (gate on vnc) by +0.9 mrad, each for a smaller gain spread. Fix: only
   the PMOS copy is lengthened; the NMOS copy stays at L = 1 without a cascode.

### cmfb
1. **Replica of another width: vpo 66 mV off.** Cause: SKY130's threshold depends on W, so a W = 0.86 replica
   does not track a W = 4 source at equal current density. Fix: the replica is made of the source's own unit.
2. **Plain replica diode against a cascoded source: vpo 40..66 mV off.** Cause: channel-length modulation
   at V_SD 1.3 V against 0.5..0.6 V. Fix (first cut): a self-cascoded replica; superseded, see integration 1.
3. **M2/M4 out of saturation at ff_hot (UGF 1 MHz, CM error +45 mV).** Cause: their drains sat on vpo near
   their sources. Fix: cascode M11 holds their drains near 0.15 V.
4. **Systematic offset from unequal drain voltages with L = 1 inputs (vpo 100 mV high).** Fix: L = 2 inputs,
   M2/M4 5% narrower.
5. **Mirror V_DS mismatch (39 mV of vpo error at ss_cold).** Fix: self-biased cascode M9, so M8 and M10 see
   the same V_DS.
6. **Dense mirror units put dx at 0.67 V at ff_hot (M1/M3 nearly in triode).** Fix: 4 : 6 units of W1 L3.

### bias, sf
1. **V_C amplifier out of range (V_0 about -0.2 V, loop gain about 5).** Cause: an LVT PMOS input pair could
   not let the amplifier's output reach vs + V_GS(M24). Fix: a regular-V_T PMOS pair lifts the tail node.
2. **Mirror ratios 6..10% off.** Cause: devices of different widths fall in different model bins. Fix: one
   unit size per mirror, ratios by multiplicity.
3. **vcm spread 0.447..0.546 V over corners, sigma 17 mV.** Cause: 2 uA in 0.35 um poly and a small LVT
   mirror. Fix: 1.41 um poly at 4 uA, larger mirror units.
4. **The min selector pulled vcm down 35 mV at ss_cold.** Cause: the selector in moderate inversion let the
   replica side take 14% of the current. Fix: a 4x wider selector and the replica drop cut to 0.25 V.

## Integration into the biquad (biquad benches, tt)

1. **The cmfb's replica did not match the ota's output sources: vpo would have needed about 0.56 V more.**
   Cause: the cmfb was designed against a stand-in output stage (pfet_01v8 W1 L2 with a self-cascode); the
   ota's sources are pfet_01v8_lvt W0.5 units behind a cascode, at a V_SG of 0.72 V. Fix: the cmfb's replica
   M12 is now a diode of the ota's own source unit (8 units against the ota's 20), and the bias block sinks
   I0/4 from each cmfb (ibc1, ibc2), so the replica current follows the ota's output current over V_C.
   With both outputs at vcm, vpo now equals the ota's own replica voltage vpr within 0.1 mV (1.079 V).
2. **No operating point at some V_C (Newton, gmin and source stepping all fail; garbage such as vcm = 0).**
   Cause: many high-gain loops whose capacitors are open at DC. A transient from a supply ramp settles
   correctly (supply current equal at 40, 80 and 120 us). Fix: every AC and noise analysis takes ngspice's
   pseudo-transient operating point (benches/lib/optran.inc); it needed 300 us to agree with the
   transient within 0.02% (40 us was 7% off). The fixture keeps the supply, V_C and V_P at their values
   from t = 0 for these analyses (ramp = 0), since a source that starts at 0 V gives a dead circuit.
3. **Common-mode phase margin 38 degrees.** Cause: the cmfb's replica pole (g_m of the replica over the
   0.26 pF of the ota's source gates) at about 5 MHz, against a loop crossover of 3.8 MHz. Fix, in two
   steps: c = 0.75 (M10 7 units) with an 8-unit replica, giving 54.5 degrees; then the ota's output source
   units (and both replicas) at L = 1.5 um instead of 3 um, which halves the gate capacitance on vpo:
   67.4 degrees, worst of V_C 0.4/0.94/1.4 V and V_P 0/0.93 V/vdd, both loops. Its cost, from the ota's
   block bench: output resistance 27 -> 14.6 MOhm per side, DC gain 1710 -> 918, so about 450 on the BP node
   with its three OTA outputs, a little under the architecture's budget of 500 (the lead G\*r absorbs 1/A0,
   and the Q rows hold); cascoding the sources harder is the way back.
4. **Q = 20 out of reach (15.2 at V_P = vdd).** Cause: MP W/L = 9/1.5 leaves r = 530 Ohm at V_P = 1.8 V,
   a lead of 0.033 per integrator against a lag of 0.026. Fix: W = 16 um: Q = 5, 10, 20 at V_P = 0.72,
   0.93, 1.46 V at tt, and Q = 24.6 at V_P = vdd.
5. **Q far above 20 with V_P at the supply at the bottom of the V_C window (second review, case 2).** Cause:
   MP's lead G\*r falls with G while the OTA's lag does not, and it is smallest where MP is strongest (V_P =
   vdd = 1.98 V, fast and cold). Three attempts, each run on tune at ss_cold and at the ff, -20 C, 1.98 V
   crossing (the row q_vpmax, at most 40, holds at the three CI corners since attempt 2):

   - attempt 1, MP W 16 -> 15 um: ss_cold 45.9 -> 39.5;
   - attempt 2, W 14.5 um (kept): ss_cold 38.4, tt 32.4, ff_hot 26.7; crossing ff -20 C 1.98 V 41.0, ff -20 C
     1.62 V 40.4; Q = 20 still reached at tt (Q = 22.6 at V_P = vdd);
   - attempt 3, a 204 Ohm res_generic_po in series with an MP of twice the width, which puts a floor under r:
     crossing 36.7, ss_cold 34.1, tt 31.5, but Q = 10 moved down to V_P = 0.82 V, where MP's overdrive is
     small, and mc at ss_cold fell to Q 7.50..9.26 (6 of 30 samples below 8; review R9). Reverted.

   The crossing stayed on the pending list with its best figure in that design (41.0); with the lag of the
   closing pass's ota it holds: closing run 2 gives at most 29.4 over the five corners (ff_cold is ff,
   -20 C, 1.98 V) and 25.2 with high R and C at that point (doc/design_review.md, Crossings).
6. **A transient bench lost its input common-mode offset.** Cause: nominal's and tuned's step sources started
   their PWL at 0 V, so the crossing runs with the input CM at vcm +-50 mV ran at vcm in the transient.
   Fix: the PWL levels carry vi_cm.

## Second pass: five corners and the drawn integrator

### bias (scratch decks at each corner, then tune and biasloop through `signoff sim`)

1. **The tuning window was spent by the corner spread.** With I0 = V_C/54 kOhm the first cut needed
   V_C = 1.438 V at ss_hot and 0.397 V at ff_cold. Cause: a transfer through the origin leaves f0
   proportional to V_C, so the 3.5:1 spread of G/C over the corners takes the whole window. Fix: I0 =
   (V_C - V_0)/R with V_0 about 0.32 V, set by a ratio of like resistors times an nfet diode voltage, so that
   V_0 does not move with the poly. The first slope (40 kOhm) put the tuned V_C at 0.60..1.35 V; 33.5 kOhm
   puts it at 0.571..1.166 V.
2. **A V_0 taken from iref and the poly was rejected.** It needs about 0.4 V, which becomes 0.46 V at ss_hot
   and leaves the filter unbiased at V_C = 0.4 V.
3. **The V_C amplifier's tail in triode at ss_cold.** M11 had 60..94 mV of V_SD against a V_DSsat of 152 mV.
   Fix: V_C divided by 8 instead of 4. At ss_cold, V_C = 1.4 V, M11 now has 229 mV at 1.62 V; I0 is 28.84,
   28.89, 28.93, 28.97 and 29.01 uA at 1.58, 1.60, 1.62, 1.64 and 1.66 V (0.29% per 40 mV).
4. **The vcm reference spread 0.434..0.566 V over the res corners.** Cause: iref times a 1.41 um poly
   resistor, which moves -16..+17% at the locked res corners (the first note on bias said -3..+4%, from the
   process section alone). Fix: two thirds of the nfet diode voltage, 0.492..0.512 V over the five corners.
5. **The vcm port set the inner common mode.** Fix: the cmfb references sit on vcmi, which only gates load;
   the port is a follower copy at 6 uA (4 uA let the port swing 33 mV under 2 uA). 2 uA into or out of the port
   moves vcmi by 1.7 uV at most.
6. **An open vp held its last voltage.** Fix: M19 pulls about 0.08 uA from vp, taken from iref; an open vp
   falls from 1.8 V to 0.1 V in about 13 us in the biquad at tt.

### integ layout (`make layout`, `signoff run signoff/integ.toml`)

1. **Bodies untied in LVS.** The body pin started 25 nm outside the ring's metal1. Fix: it starts 0.5 um
   inside.
2. **N-well spacing.** Same-net wells 1 um apart still break the 1.27 um rule. Fix: 2 um gaps.
3. **MIM clearance.** MIM to unrelated metal3 under 1.34 um. Fix: a wider gap between the capacitor rows, the
   side joins moved out.
4. **d1 and d2 at 173 and 194 fF.** Cause: tracks ran out to spines right of the rows. Fix: spines over the
   rows, diode drains joined in place, a spare track between d1 and d2 (73 and 77 fF).
5. **G 5.8% low, f0 0.886 MHz.** Cause: input fingers of 4.5 um fall in another model bin than the
   schematic's 18 um device. Fix: 9 um fingers (G 62.90 uS extracted against 62.77 on the schematic).
6. **Squarer tail fingers of 0.625 um drawn as 0.63 um**, 0.8% off, close to LVS's 1% tolerance. Fix: the
   schematic's 1.25 um fingers.
7. **Extraction adds about 450 fF from each top plate to its bottom plate** (metal4 over metal3 across the MIM
   area), 4.5% of C, on top of the MIM model. It is likely an overestimate, since the MIM top plate lies between
   the two metals; it is kept, which lowers f0 at a given V_C and is the pessimistic side for the tuning window.

### Closing pass (`signoff run signoff/biquad.toml`, extracted integrator)

1. **Two-tone IM3 missed at every corner; three attempts on the ota.** Figures are im3 at tt, ss_cold,
   ss_hot, ff_cold and ff_hot, in dBc, against at most -40.

   - attempt 1, mirrors of five 0.42 um units at a higher overdrive, MT2 at L 0.5 (first run of the closing
     pass, extracted): -48.0, -21.6, -30.8, -34.0, -36.6;
   - attempt 2, MB0, MT1 and the follower sources at L 4, MT2 and MPD at L 1 with 15 units, a cascode on the
     x2 copy (schematic, `signoff sim ... im3 --schematic`): -38.8, -32.5, -42.2, -35.1, -49.1;
   - attempt 3 (kept, ota notes 5 and 6), MPD and MT2 at W 2.5 L 1 with 11 units over 2, six MT1 units:
     -38.5, -31.0, -39.0, -35.3, -43.6 on the schematic; -38.9, -28.9, -34.8, -32.6, -38.1 extracted.
   - the same ota after the common-mode repair of note 3 (tail at W 5), closing run 2, extracted: -38.3, -29.7,
     -34.0, -31.0, -34.7.

   The pair cannot move nearer strong inversion at a fixed G and current (gm/Id about 9.6 at every corner).
   What drifts is the squarer-to-tail copy ratio and the lag's change with amplitude, which the block bench
   reads as gdf_pct and phdf_mrad. Not tried: a cascoded mirror diode, so that MO's V_DS equals MN's.
2. **Q = 20 out of reach at tt (15.1 at V_P = vdd, extracted).** Cause: the lag fell to about 0.011 rad with
   the new ota, so MP's lead at vdd was too large. Fix: MP at W 29 in two fingers; Q = 20 at V_P = 1.659 V,
   20.8 at vdd, q_vpmax 24.1..28.6 over the five corners. Its cost is R9: Q = 10 moved to V_P = 0.854 V, and
   mc_q at ss_cold spans 8.17..9.37 (30 samples) against a floor of 8.
3. **int2's common-mode loop read a negative loop gain at ss_cold, V_C = 1.4 V, and ff_cold's margin was
   53.8 degrees.** Cause, from copies of cmloop's deck with each loop's gain printed (schematic and
   extracted alike): at ss_cold and V_C = 1.4 V the tail MT1 sat 0.1 V above its V_SD,sat (0.29 against
   0.19 V), where its g_ds (4.8 uS, with 7 uS from MT2) turns the input common mode into output
   common-mode current. int1 (LP in, BP out) and int2 (BP in, LP out) pass the common mode with the same
   sign, so the two close a ring; with int2's loop open the ring's gain passed 1 and put a pole in the right
   half plane (T = -2708 at 1 Hz on the schematic). ff_cold's figure is a second fault: at V_C = 1.4 V and
   V_P at vdd the cmfb's replica pole sat near the loop's 5 MHz crossover. Fix: MB0, MT1, the follower
   sources and MFC at W 5 (W/L 2.5), so the tail keeps 0.1 V more; the ring still adds gain, but both loops
   read positive at every corner (T = 163 and 1106 at ss_cold, V_C = 1.4 V). And the cmfb at c = 1 (M10
   8 units, replica M12 11 units, 0.9 uA more per cmfb at tt): 60.8 degrees at that ff_cold point on the
   schematic. Tried on the way, each with im3 at the corners named (schematic):

   - a wider PMOS cascode and squarer diode, which took MS out of triode: the sign stayed negative;
   - the tail at W 7.5 (T = 104 and 380, nearer the loops' own gain): im3 -27.3 dBc at ff_cold against -34.7;
   - c = 1.5 (66 degrees): it halves the cmfb's gain that holds the ring down, and im3 at ff_hot fell from
     -44.0 to -35.2 dBc;
   - MT2 at 9, 10 or 12 units with the W 7.5 tail and c = 1.5: no count serves both ss_cold and ff_cold (-21.4 and
     -35.1, -26.6 and -35.8, -36.8 and -22.0 dBc).

   The cmfb's current is now 13.2 uA at tt, 1.2 uA over the architecture's 12.
4. **A whole run took 67 minutes with the extracted integrator.** Cause: the extracted netlist holds each
   finger as a device, and every search step ran a 300 us pseudo-transient. Fix: 100 us, which gives the f0
   and Q of 300 us within 0.005 % at every corner at V_C = 0.4 and 1.4 V (scratch decks from the run's own
   headers), and searches that interpolate once both ends of their bracket are known (14 steps to about 5).
   The same run takes 26 minutes.
5. **CI took 32.4 minutes (closing run 2's tree), over its 30.** Cause: every AC step still ran 100 us of
   pseudo-transient at a 100 ns step, 9 of its 11 seconds; cmloop runs 36 of them at each corner. Fix: 40
   us. On this circuit it gives the f0 and Q of 300 us within 0.006 % and 0.014 % at all five corners (V_C
   and V_P at the published point, and V_C = 0.4 and 1.4 V with V_P at vdd; copies of the run's tune deck
   with the sign-off's ngspice settings). Closing run 3, the whole sign-off with it, moved no figure of
   closing run 2 by more than 0.03 %, but for f0_tune_err and q_f0_shift, near zero, which moved by 0.0003
   and 0.0012 points; cm_pm and bias_pm moved by at most 0.001 degrees. Note 2's 7 % at 40 us was the first
   circuit's. A 1 us step leaves f0 up to 3.4 % off, so the step stays. `make test` then took 24.6 minutes
   in the working tree, and `.ci/run` 1388 s (23.1 minutes) in a fresh clone with an empty HOME. Tried and
   not kept: the Illinois rule in both searches, which took the steps of three corners from 36 to 34 (13 to
   9 at ff_cold, 10 to 12 at ss_hot; copies of thd's deck without the sign-off's ngspice settings).

## Third pass: the real-number model

### model bench (`signoff sim signoff/biquad.toml model --corner tt`, scratch copies of its decks at tt)

1. **The model's f0 read 2.9..5.3 % high and its Q 9..10 % low.** Cause: nothing loaded the nodes but the
   integrator and the wiring; the input pairs of gm2 and gm3 on BP and of gm1 on LP add 245 fF a side at
   11.6 uA (the squarer's devices share the inputs). Fix: the ota deck reads each cell's input admittance
   through sense sources, and the model adds it at the node that drives it. f0 then read -0.8, +0.2 and
   +1.6 % at V_C = 0.5, 0.9 and 1.3 V (a linear analysis of the parameters in numpy).
2. **The f0 error grew with V_C.** Cause: the input capacitance rises from 245 to 299 fF and the output
   capacitance from 47 to 92 fF between 11.6 and 28.4 uA, while the model took both at V_C = 0.9 V. Fix: CO
   and CI are columns of the ota tables against IB. f0 then read -0.35, -0.11 and +0.19 %.
3. **Q still read about 5 % low.** Cause: the ota inside the drawn integrator lags 11 % more than the
   schematic ota (2.24 against 2.01 ns at 11.6 uA) and its lag grows twice as fast with the input (KT 67
   against 33 per V^2): the extracted wiring on the mirror nodes. Fix: a second table, oint, measured on the
   drawn integrator with its outputs held through sense sources (deck integ_ota), for gm1 and gm2; gm_i and
   gm3 stay the schematic cells that they are.
4. **Q at V_P = 0.674 V read 6 % low.** Cause: r(V_P) on a 0.1 V grid, interpolated linearly across MP's
   steep region (2.6 to 1.3 kOhm between 0.6 and 0.7 V). Fix: a 0.025 V grid. The model's Q then read
   within 0.7 % at the published V_P and within 2.03 % over the Q = 5, 10 and 20 settings at tt.
5. **THD never reached 1 %.** Cause: the model had no limit on the output swing, so the OTA's own
   saturation only compressed the tone, and the bandpass filtered the harmonics: 0.98 % at 0.15 V in and
   0.95 % at 0.3 V, 8.7 and 12.7 dB into compression. Fix: each OTA's output current against its differential output
   voltage, input at rest, beyond its linear output conductance (table oout, at the V_C = 0.9 V current).
   1 % THD then lay at 769 mVpp at tt, with the gain 2.6 dB above its small-signal value: the lag's growth
   with the input raises Q before the output limits.
6. **At ss_cold and ss_hot THD stays below 1 % up to 0.3 V in** (0.72 and 0.87 %, seen in the first run of
   the model fault): the output compresses first. Fix: the bench takes the range at that largest swing and
   prints dr_thd_reached = 0; it no longer fails its search.
7. **The model reads more distortion than the transistors.** THD at 300 and 600 mVpp is 4.5 and 4.0 dB above
   the transistors' (0.133 against 0.079 %, 0.559 against 0.352 %), and IM3 at a 300 mVpp envelope 6.6 dB
   above (-31.7 against -38.3 dBc); at 150 mVpp THD agrees within 0.7 dB (doc/records/model_vs_transistor.csv,
   records run 2 of issue 7; the transistor points are records run 1 on d9ee94d). With KT at zero the model's
   THD at 300 mVpp falls to 0.045 %, so the lag's growth with the input carries it. Checked and not the cause:
   a 1 MHz tone of 0.1 V on each OTA alone, its third harmonic split into the static cubic and the lag term,
   gives KT within 10 % of the DC-offset figure that the model uses (70.6 against 67.1 per V^2 for the drawn
   ota at 11.6 uA) and moves the model's THD at 300 mVpp by less than 1 %. The drawn ota's KT, in gm1 and gm2,
   carries it: with that one term at zero (gm_i's and gm3's kept) the model's THD at 300 mVpp is 0.040 %, with
   gm3's or gm_i's at zero it does not move (parameters of closing run 1 of issue 7, tt). The drawn ota's KT
   is twice the schematic ota's (67 against 33 per V^2 at 11.6 uA); the extracted capacitance on the squarer's
   node sqd, which drives the PMOS cascode gates, is one candidate for that, not checked. Untried: the lag's
   dependence measured in the loop, where the mirror's common-mode current follows both halves' inputs and the
   cmfb holds the output common mode. The comparison stays open in signoff/pending.
8. **The THD search landed inside a jump.** At tt the model's THD goes from 0.58 % at 589 mVpp to 1.27 %
   at 819 mVpp with no swing between (the amplitude sweep of records run 2): the lag's growth with the
   input raises Q with the swing, and the resonance's amplitude jumps, as a hardening resonance does. The
   bisection's midpoint then read 0.62 % as "1 %". Fix: the search returns the bracket's lower end, the
   largest input with THD below 1 %; the range is taken there, below the jump.
9. **CI time.** The bench at first took 4.8 minutes at tt with three simulations at once, 7.7 minutes of
   processor. Fixes: the ota deck's DC sweeps at 20 and 40 mV steps (54 to 31 s; the transconductance is
   read at +-10 mV by interpolation, exact for a line), the integrator's deck split in two that run side by
   side, the model's noise drawn once every 4 steps (a zero-order hold keeps the density within 0.6 % up
   to 10 MHz), and 9 halvings in the THD search (1.1 % in amplitude). `.ci/run` then took 2005 s (33.4
   minutes, fresh clone of aff000a): spec 1348 s, and the model fault's rerun about 9 minutes, of which 8.5
   went to the Q deck at tt, whose search for Q = 20 runs all 14 steps when the fault holds Q below 15.
   Fixes: the Q comparison is its own bench, model_q, at tt only, so the fault on model_f0 does not rerun
   it; the THD search evaluates two amplitudes at once (6 rounds of thirds, 0.8 % in amplitude); the noise
   run is 200 us. `.ci/run` then took 1924 s (fresh clone of 2255c73): spec 1614 s, of which the last 6
   minutes were model_q, started last among the project's rows, and the faults 294 s. Fixes: model_q's row
   first among the project's rows; its deck takes Q = 10 at the published V_P and searches only Q = 5 and
   20; each bench starts its whole-circuit deck first; the ota deck's static sweep at 50 mV steps, with G
   and TAU from the 1 MHz admittance (G = |y| (1 + (w TAU)^2)^0.5), and the output sweep at every third IB
   (38 s of the deck's 42 were the DC sweeps; it now ends in 24 s beside five other simulations); the THD
   runs settle 20 us, 6 time constants at Q = 10. `.ci/run` then took 1592 s (26.5 minutes, fresh clone of
   8298d17, closing run 1 of issue 7): spec 1354 s, faults 224 s.

## Fourth pass: the cold corner, the redrawn integrator and the benches

### common-mode ring (`signoff sim signoff/biquad.toml ota_cm --corner C --schematic`, and probe decks)

1. **The common-mode ring passes 0.3 at 1.62 V, slow and cold.** The new bench ota_cm holds the ota's outputs
   at vcmi and its vpo at the replica's DC voltage, as the cmfb holds them against a held output, and prints
   the output common-mode current of both outputs per volt of input common mode (g_cm) with each tail's room
   above V_DSsat and its g_ds, at V_C = 1.4 V. With the ota of the closing pass (tails at W 5):

   | corner | I0 (uA) | MT1 room (mV), g_ds (uS) | MT2 room, g_ds | MFA room, g_ds | MS1 room (mV) | g_cm (uS) |
   |---|---|---|---|---|---|---|
   | tt | 32.2 | 378, 0.95 | 389, 3.41 | 402, 0.30 | 218 | 5.16 |
   | ss_cold | 28.9 | 139, 3.22 | 152, 8.13 | 154, 0.93 | -5 | 13.6 |
   | ss_hot | 27.9 | 227, 1.42 | 237, 4.47 | 242, 0.43 | 76 | 7.03 |
   | ff_cold | 37.8 | 545, 0.90 | 555, 3.43 | 577, 0.29 | 354 | 5.09 |
   | ff_hot | 36.4 | 648, 0.69 | 654, 2.66 | 684, 0.23 | 455 | 3.42 |

   The ring gain was read from probe decks (scratch copies of a reach run's deck at each corner, not committed):
   AC-only sources in series with gm1's two inputs and in int2's loop break, one AC run at 1 Hz for each, and
   their weighted sum that holds vpo2 still; the ring gain is the LP common mode returned over gm1's input
   common mode (and the same through gm2 with int1's loop open). With int2's loop open, at V_C = 0.4 V, the
   published V_C and 1.4 V: 0.48, 0.58 and 0.63 at ss_cold on the extracted integrator of the closing pass;
   on the schematic integrator 0.33, 0.28, 0.04 (tt), 0.50, 0.61, 0.69 (ss_cold), 0.37, 0.32, 0.05 (ss_hot),
   0.27, 0.23, 0.09 (ff_cold) and 0.19, 0.07, 0.005 (ff_hot). With int1's loop open it is about half. On
   the circuit as it ends up (the extracted integrator of closing run 1 of issue 13, the same probe): 0.33, 0.29,
   0.04 (tt), 0.50, 0.61, 0.70 (ss_cold), 0.37, 0.34, 0.05 (ss_hot), 0.27, 0.23, 0.09 (ff_cold) and 0.19, 0.08,
   0.005 (ff_hot). The ring gain does not depend on V_P. Cause: the tails' g_ds at 1.62 V, slow and cold (MT1's is 3.4 times tt's,
   MT2's 2.4 times), and, at V_C = 0.4 V at every corner, the cmfb's transconductance falling with I0 faster
   than the tails' g_ds. The ring stays below 1, so both loops read positive at 1 Hz, but not below 0.3.
   Four attempts, each on the schematic integrator, none kept:

   - the tail sources at L 4 (MB0, MT1, MFA, MFB at W 10, MFC at L 8) and MT2 and MPD at L 2 (W 5): g_cm at
     V_C = 1.4 V fell to 2.45 (tt) and 10.8 uS (ss_cold) and the ring at ss_cold to 0.13, 0.16 and 0.24, but
     im3 read -31.6 (tt), -30.9 (ss_cold) and -27.7 dBc (ff_cold) against -37.4, -32.3 and -32.8 with the
     kept ota, since gsq at L 2 slows the squarer's copy (about 5 MHz). MT2 at L 1.5 gave 0.18, 0.20, 0.29;
     MT2 at L 2 alone 0.27, 0.30, 0.39;
   - part of each output source on the ota's own replica vpr, the cmfb driving the rest: with 16 of 20 units
     on vpr the ring at ss_cold read 0.11, 0.25 and 0.18, but at V_C = 0.4 V the cmfb lost its hold (at tt
     int1's loop gain at 1 Hz 4.5e-9 and int2's -47, refused); 10 and 12 units with the L 4 tails read 0.15,
     0.24, 0.38 and 0.12, 0.21, 0.35 at ss_cold, and the loops' unity gain fell to 0.1..2.4 MHz;
   - the bias cell's replica ceiling 0.40 V below vdd (R12 at L 200, from 0.25 V): vcmi 0.395 V at ss_cold,
     MT1's room 237 mV and g_ds 1.56 uS there, g_cm 7.5 uS (1.46 times tt's), the ring 0.41, 0.25 and 0.05;
     but at ss_hot the ceiling (0.530 V) meets vfix (0.524 V), the soft minimum pulls vcmi from 0.516 to
     0.473 V, V_P for Q = 10 moves from 1.11 to 1.48 V and im3 from -38.0 to -31.5 dBc. The output stage
     explains it: at high I0 the NMOS cascode MK is in triode (vnc from MFD, W/L 1/40, rises as the root of
     I0, to 1.03..1.10 V at V_C = 1.4 V, which leaves MK 18..92 mV of V_DS), so the output resistance, and
     with it A0 and Q, follows the output common mode;
   - MFD at L 8 (W/L 1/16) with that ceiling, so that vnc follows MO's V_DSsat: THD 0.30 % and im3 -14.5 dBc
     at ss_cold, -18.1 dBc at ss_hot, since MO then runs out of V_DS at the peak.

   Kept: ota_damp's tails and follower sources at W 5, as the ota's. The ring stays open in signoff/pending,
   with MS1's room at ss_cold (-5..-14 mV, since MC's gate on sqd pins xp). Next: a vnc that tracks MO's
   V_DSsat plus MK's V_GS with a fixed margin, and a cascode bias for MC of its own, before the ceiling again.

### common-mode ring, two more attempts (probe decks on the schematic integrator; im3 and thd by `signoff sim ... --schematic`)

1. **The ring still passes 0.3 at ss_cold.** Probe decks as in note 1 above, now on the schematic
   integrator with the leaves as run (scratch copies, not committed), and the ota's own operating point from
   copies of the ota_cm deck. What sets each figure, at V_C = 0.4 and 1.4 V over the five corners: MO has
   68..104 mV above V_DS,sat at V_C = 0.4 V and MK -93..+37 mV at 1.4 V (vnc from MFD follows the root of I0,
   0.59 V to 1.05 V at tt), MS1 -5 mV at ss_cold, 1.4 V, and MC1 268 mV or more everywhere. The ring falls
   with the output resistance as well as with g_cm: it is about g_cm^2 over g_cmfb and the common-mode output
   conductance, so every change that mends a cascode raises it. Two more attempts, none kept:

   - MC1 and MC2 at L 0.5, 20 units (from L 1, 10 units; the same gate area on sqd): MS1's room at ss_cold,
     1.4 V, went from -5 to +129 mV. The ring read 0.19, 0.18, 0.04 (tt), 0.31, 0.45, 0.73 (ss_cold), 0.20,
     0.23, 0.05 (ss_hot), 0.17, 0.15, 0.08 (ff_cold) and 0.10, 0.06, 0.005 (ff_hot), int2's loop open, V_C
     0.4 V, published, 1.4 V. Most of the gain came from the output resistance: at tt the ota block bench read
     R_out 15.1 against 23.5 MOhm, A0 973 against 1516, and the lag's change at 150 mV 2.93 against 2.07 mrad.
     MC at 30 and 40 units raised it (0.79 and 0.82 at ss_cold, 1.4 V). With it, the bias
     ceiling 0.40 V below vdd (R12 at L 200) brought the ring to at most 0.27 at every corner and V_C (0.27,
     0.22, 0.03 at ss_cold; 0.20, 0.14, 0.03 at ss_hot), but at ss_hot V_P for Q = 10 went to 1.62 V, the top
     of its range (1.24 V before), and im3 from -36.9 to -30.9 dBc (-31.3 to -30.7 at ss_cold), as in the third
     attempt of note 1: vcmi 0.473 V at ss_hot leaves MK 96 mV into triode at 1.4 V. R12 at L 180 read 0.29 at
     ss_cold, published V_C.
   - The same, with the vnc diode MFD a regular-threshold nfet at L 8 (from the low-threshold one at L 20), so
     that vnc follows I0 less (0.63..0.93 V at tt, MO 106..126 mV of room at V_C = 0.4 V): the ring read at most
     0.32 (ss_cold, 0.4 V), but im3 fell to -27.4 dBc at ss_cold and -26.3 dBc at ss_hot, and THD at ss_cold
     read 0.157 % (0.134 % on the extracted integrator in closing run 1 of issue 13; the
     schematic one was not run): MO runs short of V_DS at the peak of the signal, as in the fourth attempt.

   - For MS1 alone, two more cascodes, each on a copy of the ota netlist (ota_cm deck at five corners, V_C
     0.4 and 1.4 V; the ota block bench at tt): MC at L 1, 20 units, gave MS1 41 mV of room at ss_cold, 1.4 V,
     with R_out unchanged, and MC's gates on a bias of their own (an nfet diode, W/L 4/1, four units, fed
     I0/35 by a copy of MFC) gave 98 mV, with MC1 at least 156 mV from triode everywhere. Each cost the ota's
     linearity at tt: THD at 150 mV 0.365 and 0.340 % against 0.316 %, and the lag's change at 150 mV 2.74 and
     2.52 against 2.07 mrad; the first doubles the gate load on sqd; in the second the cascode gates no longer
     carry the squarer's 2f signal, the likely cause, not run apart. Neither was run in the biquad.

   The ring at ss_cold, high I0, comes from the tails' g_ds with 1.62 V across a stack of PMOS tail, input
   pair at an input common mode of 0.5 V, and the room under the outputs that the NMOS cascode needs at the
   same common mode; each attempt moves the ring by giving one of them away. It stays open in
   signoff/pending. Probed and not pursued: a squarer whose quiescent current reaches MT2 only in part (MT2
   carries 14.1 uA of the 24.3 uA tail at ss_cold, 1.4 V, at L 1, with 0.58 uS of g_ds per uA against MT1's
   0.32): an L 20 copy of the vnc diode sinking about I0/35 from sqd, with MT1 at 11 units to keep the tail,
   moved g_cm at ss_cold, 1.4 V, from 13.7 to 12.1 uS only (ota_cm deck copy).

### integ layout (`make layout`, `signoff run signoff/integ.toml`, `signoff extract signoff/integ.toml integ`)

1. **The input pair owned the edge fingers.** M1 and M2 were drawn ABBA on one active, both inp fingers at its
   ends, and d1 had both outer drain stripes (5.59 against 2.98 um^2). Fix: two mirrored actives with a dummy
   at each end and two 9 um fingers a device; the schematic states M1 and M2 with nf = 2. A dummy beside a
   drain cannot be shorted on that drain without about 31 fF of gate on d1 or d2 (38 fF against 4 fF in a
   one-device AC run), so the dummies beside d1, d2 and sqd are off with gate and source on the pair's source,
   and the schematic holds them (MD1..MD4), so that LVS compares one circuit.
2. **Differential nets differed by up to 14 %.** Running a pair's tracks side by side at one length raised
   their coupling (d1-d2 3.8 to 9.5 fF, outp-outn 10 to 38 fF, mp-mn 28 to 55 fF). Fix: each pair's nets on
   either side of a supply, bias or empty track, their order swapped from one channel to the next, and listed
   balancing metal for the rest (track extensions on1 8, d2 10, xn 7, spb 16 and mn 20 um, metal2 buses of
   0.8 um for outn and 1.3 um for mn between the capacitor rows). A metal3 bus for mn broke capm.11 and shorted
   the plates, and a metal4 one for outn broke met4.2 against the bottom-plate contacts; both are metal2 within
   3.7 um of the middle. Extracted wiring, with junctions from ad, as, pd and ps at the kit's zero-bias tt
   values (a script that was not committed), before and after:

   | pair | wiring before (fF) | after (fF) | wiring and junctions after (fF) |
   |---|---|---|---|
   | on1/on2 | 17.0/19.3 (-12.7 %) | 25.1/25.1 (0.0 %) | 43.4/43.2 (+0.4 %) |
   | xp/xn | 30.1/34.0 (-12.2 %) | 32.7/32.8 (-0.3 %) | 37.6/37.6 (-0.1 %) |
   | spa/spb | 53.4/59.3 (-10.5 %) | 54.3/54.1 (+0.4 %) | 67.5/67.4 (+0.2 %) |
   | d1/d2 | 22.2/22.8 (-2.7 %) | 30.3/30.2 (+0.3 %) | 38.3/38.2 (+0.2 %) |
   | outp/outn | 566.1/555.7 (+1.9 %) | 210.1/209.9 (+0.1 %) | 241.2/240.9 (+0.1 %) |
   | inp/inn | 43.7/43.5 (+0.5 %) | 31.1/31.0 (+0.3 %) | 31.1/31.0 (+0.4 %) |
   | mp/mn | 611.9/613.4 (-0.2 %) | 265.0/263.8 (+0.5 %) | 271.1/269.8 (+0.5 %) |

3. **Drawn fingers differed from the schematic's.** The squarer pairs were drawn as 1 um fingers against 2 um,
   the cmfb's nfet mirror as 0.5 against 1 um, M5..M7 as 0.5 um x 14 against 1 um x 7, M9 and M11 as 8 against
   16 um, M1..M4 of the cmfb as four fingers against one. Fix: every device is drawn in the schematic's finger
   width and count (checked in the extracted netlist); the cmfb's M1..M4 are now single fingers of 24 and
   22.8 um, so their common-centroid split is gone. One row of shared-source fingers gives an odd count to at
   most two devices, and M5, M6 and M7 have seven each, so M5 has a row of its own.
4. **The extraction counted metal4 over the MIM top plate.** 9587 um^2 of metal4 lay over the plates (598 um^2
   a unit from the generator's cell), which Magic counts on top of the MIM model: 453 and 450 fF between outp
   and mp and between outn and mn, about 10.48 pF a side against the model's 10.03. Fix: the top-plate contact
   drawn as a 1 um strip (the generator's ccov 4); 397 um^2 of metal4 remain over the plates, 60 and 67 fF, so
   about 10.09 pF a side. f0 at a given V_C rose about 3.9 %, and the published point moved to vc_nom 0.7910 V
   and vp_nom 0.8274 V (tune and qtune at tt). With the capacitors at their model value (the schematic
   integrator with the extracted wiring), tune at ff_cold finds V_C = 0.590 V (f0 error 0.001 %, with MP at W 24).
5. **The slot search in the layout script.** The routing is now an explicit table of each row's tracks and each
   net's spine, with whole-word names; a row whose nets differ from the table stops the build. A Tcl error in
   the script used to leave the previous GDS in place, and make passed; the Makefile now removes it first.
   The cell grew from 50461 to 64911 um^2.

### benches

1. **An ideal copy of vcm set gm_i's input common mode.** Fix: the input sources hang from the vcm port through
   their 1 kOhm resistors; nominal at tt read the same f0, Q and LP gain to five digits, tune's V_C moved
   0.02 mV, since the inputs draw about 8 nA from the port.
2. **The integrator's own bench ran on ideal sinks, unloaded, from a plain operating point.** Fix: the bias
   cell at the V_C that gives unity gain at 1 MHz (searched over 0.4..1.4 V, 0.7998 V at tt), an ota input
   pair and a follower pair with 1 pF as the load, the pseudo-transient operating point, and a DC servo of
   the bench's own (2 % of the differential output back on the inputs). The leaves come in through
   signoff/integ.toml's [spice] include: listed as cells without layout, they failed the row (an analog
   configuration runs a row on the extracted netlist of every listed cell). integ_thd moved by at most 0.007
   points, ss_cold still the worst (0.165 %).
3. **Wiring was missing under the mismatch rows.** Fix: the cmfb's inner nets and the integrator's nets in
   integ_sch at their extracted values, the ota's nets (d1, d2, on1, on2, xp, xn, spa, spb, cs, gsq, sqd, vnc,
   vpr) at the redrawn integrator's extracted wiring, the follower's estimated. The review's 73..77 fF on d1
   and d2 is not what this extraction gives: 30.3 fF of wiring and 8 fF of junction, the rest being gates that
   the models hold. mc at ss_cold (3 samples, before the redraw) moved Q up by 0.04 and V_C by 8 mV.

### mismatch rows and the published point (`signoff sim signoff/biquad.toml mc --corner ss_cold`, tune and qtune at tt)

1. **With the layout's dummies in the simulated schematic, mc_offset missed.** Four more devices in each ota
   draw the fixed-seed mismatch anew: one of 30 samples read 25.03 mV (LP) against at most 25, where the same
   circuit without them reads 23.06 mV, the draws of the closing pass. Neither set is an outlier: the spread is
   10.4 mV at LP and 9.0 mV at BP on one set and 10.6 and 9.3 mV on the other, against the 7 mV budget, so that
   30 samples land near 25 mV whatever the draw. The dummies stay out of the simulated schematic, which is the
   circuit that landed before, and layout/dummies.spice lists them for LVS; the spread is open in
   signoff/pending (offset_sigma).
2. **mc_q fell to 7.85 at sample 17.** Cause: the redrawn integrator's smaller capacitance and larger d1, d2
   wiring took the published V_P from 0.854 to 0.827 V, where MP's r_d rises more from tt to ss_cold (less
   overdrive). Fix: MP at W 24 (from 29), so that the same lead needs more overdrive: Q = 10 at V_P = 0.8795 V,
   Q = 20 at 1.649 V, Q at vdd 20.97 (qtune at tt); mc_q then reads 8.07 at its worst sample, a thin margin
   over 8, and q_vpmax 25.7..30.8.
3. **The extracted mismatch run** (a scratch copy of the mc deck on `biquad`, the extracted integrator, run
   with `signoff sim` at ss_cold over the same 30 fixed seeds, not committed): Q 8.20..9.64 at the published
   V_P, and the offset up to 31.0 mV at BP (spread 10.4 mV) and 20.4 mV at LP (9.5 mV). The extracted
   integrator's devices draw their own mismatch, so its samples are not the schematic's; it shows the same
   spread, which over 30 samples passes 25 mV. The rows stay on the schematic integrator, as the
   specification sets them.
4. **cm_pm at ff_cold reads 59.5 degrees,** against the 60 designed and 60.3 of the closing pass, after the
   redraw and MP's resize; which of the two moved it was not run apart. It meets the row's 55; the cmfb's dx
   node was not sped up in this pass.

### CI time (`.ci/run` in fresh clones with an empty HOME, pinned with taskset)

1. **CI on a two-core machine must finish inside 120 minutes.** The tree before this pass (81a3eee) took
   3573 s and 115 processor minutes on two cores. The tree of this pass took 2933 s and 94.7 processor
   minutes on two cores (555e09e) and 1050 s and 95.0 processor minutes on six (9c42e13), both with the same
   figures as closing run 1 of issue 13; a six-core run beside other simulations read 101 processor minutes.

### im3, thd and cmloop (`signoff sim signoff/biquad.toml BENCH --corner C` at tt, ss_cold and ff_cold)

1. **The two-tone envelope was not held to 300 mVpp.** Cause: im3 scaled its tones once, by the swing of a
   first transient over one beat from 35 us, while the FFT reads the last 50 us of a second run: at tt the
   first pass read 312.7 mVpp and the record 299.15 mVpp, at ss_cold 317.3 and 298.92 mVpp. Fix:
   benches/lib/envelope.inc scales the tones until the envelope over the FFT's window lies in 300.5..303 mVpp
   (by the envelope's ratio, then along the secant of the last two passes), at most 5 passes; the pass that
   lands is the record, and without one the deck writes no record, so the post fails. The lower bound is 300.5
   because the post's DFT grid (64 points a period of 1.06 MHz) reads the swing up to 0.1 % low. At tt the
   envelope lands in two passes, as many transients as before; at ff_cold (window then 300..303 mVpp) the
   first pass's beat read 0.6 % above the FFT's window and the second pass 299.79 mVpp, so a third 100 us pass
   landed at 301.49.
2. **One operating point shared by cmloop's four AC runs of a point does not hold.** Tried: one 40 us
   pseudo-transient, then the injections switched by `alter vlg1 acmag = 0` (this takes without a reset,
   where alterparam does not) and a 1 us pseudo-transient before each later AC run, to start from the last
   solution. Cause: every AC analysis solves its operating point again, and the AC sweep leaves its complex
   solution in the node-voltage vector that the next pseudo-transient starts its capacitors from, so the
   operating point after an AC run was 0.47 V off on bp_p and 0.2..0.5 V off on vpo, and every phase margin
   read -1000. Nor does a plain Newton start help: its first iteration takes each MOSFET's voltages from
   defaults, and at tt it failed and fell back to the pseudo-transient, 0.5 mV away on bp_p. cmloop keeps one
   40 us pseudo-transient for each AC run; the four injections of a point need four.
3. **The cascoded mirror diode, the untried im3 attempt, costs im3 at the cold corners.** MN1 and MN2 each under
   a cascode like MK (W/L 4/0.5, 10 units, gate on vnc), so that MN sees MO's V_DS, on a copy of the ota
   netlist. In the ota block bench at tt the mirror's gain rose (G 68.7 against 64.6 uS) and the squarer's
   share with it (gain change at 150 mV 0.94 against 0.41 %), so MT2 went to 10 units: G 66.0 uS, lag 12.0
   against 13.1 mrad, THD at 150 mV 0.314 against 0.316 %, gain change 0.31 %, but the lag's change at 150 mV
   2.54 against 2.07 mrad. im3 in the biquad on the schematic integrator (`signoff sim ... --schematic`):
   -36.9 against -36.7 dBc at tt, -28.1 against -31.3 at ss_cold and -26.6 against -32.2 at ff_cold. Not kept.
4. **thd's first transient ran as long as the record.** It reads only the swing that scales the tone, and it
   read it 40 us after the tone's start, where the record needs its last 10 periods settled. Fix: the first
   pass runs 45 us and reads the swing from 35 us, six time constants of the ring-up (0.2 %, against the
   3 % that the 310 mVpp aim keeps above the row's 300). THD moved from 0.081785 to 0.081816 % at tt (+0.003
   dB, 307.97 to 308.08 mVpp), from 0.13411 to 0.13357 % at ss_cold (-0.035 dB, 310.36 to 309.78 mVpp) and
   from 0.11939 to 0.11947 % at ff_cold (+0.006 dB, 304.15 to 304.45 mVpp); 130 us of transient per corner
   became 110.

## Fifth pass: the model's records on the circuit as it stands

### records (`make records-transistor`, `make records-model`, and scratch copies of the model bench's decks at tt)

1. **The model's THD and IM3 stay more than 3 dB above the transistors'.** Records run 1 of issue 15, on the
   circuit of closing run 1 of issue 13: THD 0.0342, 0.0884 and 0.385 % at 150, 298 and 586 mVpp, IM3 -36.4
   dBc at 300.5 mVpp (transistors, extracted integrator); the model 0.35, 4.39 and 4.12 dB above in THD and
   5.67 dB above in IM3 (doc/records/model_vs_transistor.csv). Run with one term of the parameter file
   changed at a time (the same tt parameter file, not committed): K3 at zero gives IM3 -36.2 dBc (0.24 dB
   from the transistors) and THD -0.94, +2.95 and +2.06 dB apart; K3 at a quarter -35.8 dBc; KT at half gives
   THD within 0.6 dB at 300 and 600 mVpp but 3.5 dB low at 150 mVpp and IM3 4.5 dB high; KT at zero moves IM3
   by 1.3 dB only; the output table at zero moves IM3 by 0.5 dB. So the model's IM3 comes from its static
   cubic. That cubic is what the ota does alone: a 1 MHz tone on a copy of the ota deck (transient, Fourier,
   IB 14.1 uA) raised the fundamental's gain by 0.28 % at 0.1 V and 0.39 % at 0.15 V, K3 -0.37 and -0.23 per
   V^2 against the bench's static -0.32 at 14.6 uA; its lag grew by 1.54 mrad at 0.1 V, against 1.32 from KT.
   The drawn integrator's ota with its cmfb, outputs held (a copy of integ_ota.sp), read +0.25 % and +0.34 %.
   So each ota alone expands as the model says, and the loop shows less of it. Not found yet: the loop's
   mechanism that the model leaves out; candidates are the outputs' swing, which every ota deck holds still,
   and the common mode at 2f that the squarer's current leaves on BP and LP through the cmfbs. It stays open
   in signoff/pending.
2. **The model's static cubic was read at one point.** Cause: K3 came from the odd part of the static
   transfer at +-0.1 V alone, as if the transfer were a cubic; the linearized ota's is not. A fit of its odd
   part at tt, IB 14.6 uA, gives K3 -0.44 and K5 +12.3 per V^4 over +-0.2 V, so the gain rises by 0.25 %
   at 0.1 V and 0.35 % at 0.15 V, against 0.24 and 0.54 % from the cubic read at 0.1 V; the 1 MHz transient of
   note 1 read 0.28 and 0.39 %. At the 300 mVpp envelope the OTAs' inputs reach 0.15 V, where the cubic
   doubled the expansion. Fix: the model takes s(u) = G u (1 - K3 u^2 - K5 u^4), held at its first extremum,
   and the bench fits K3 and K5 to the odd part at the sweep's points over +-0.25 V (the inputs at 600 mVpp
   at BP), relative to the fit's own slope, which must lie within 20 % of the AC transconductance (up to 10 %
   apart at the lowest IB, 0.8 uA, at the cold corners), so a gap between the static and AC gains no longer
   enters K3. Records run 2 of issue 15 (the model on d2f9ad7, the transistor points of run 1): IM3 0.33 dB
   from the transistors, THD 0.17, 3.61 and 4.65 dB above at 150, 298 and 586 mVpp. A fit over +-0.2 V read
   0.82 dB, 0.41, 3.68 and 5.05 dB (the same tt parameter file with the fit's K3 and K5, not committed).
   The model bench at five corners (`signoff sim signoff/biquad.toml model`, d2f9ad7's tree): f0_err_pct
   0.123..0.918 %, as before; dr_db 60.12..63.56 dB (55.93..64.6 before); model_q 1.104 % at tt (1.079).
   THD at 300 and 600 mVpp stays more than 3 dB high: with the fitted K3 and K5 the static third harmonic
   nearly cancels at 0.15 V, and the lag's growth KT carries the model's; with the drawn ota's KT replaced by
   the schematic ota's (lower by about a fifth) the model reads 1.86 and 4.57 dB high. The drawn ota alone, in
   a copy of integ_ota.sp with a 1 MHz tone, does grow its lag by 2.0 mrad at 0.1 V and 4.0 mrad at 0.15 V
   (1.54 and 3.0 for the schematic ota), as its KT says; why the loop shows less is open.
3. **At tt the model puts im3 on the lag's growth, not on the static terms.** With the model of note 2 on the
   parameter file of closing run 1 of issue 15 at tt (scratch copies, not committed): K3 and K5 at zero leave
   IM3 at -36.2 dBc (-36.1 with them), KT at zero gives -42.6 and KT at half -42.3 dBc. So the lag's change
   with the envelope holds im3 above -40 at tt, and halving it would clear the row there; the model was not
   checked against the transistors at the other corners. In the ota block bench at tt the lag's change at
   150 mV falls from 2.07 to 0.45 mrad with MPD and MT2 at L 0.5 (W 1.25), and to 1.73 mrad with MQD and MQM at
   L 0.5 (W 0.42): the squarer's copy is the slow path, as the first pass found (note 6 of the leaf cells);
   MT2 at L 0.5 would raise the g_ds of the tail device that already carries most of g_cm (fourth pass), which
   the common-mode ring cannot take; not run in the biquad.
   The transistors do not bear the model out. A faster squarer copy that leaves the tail alone, MQD and MQM at
   L 0.5 (W 0.42) with MQM at 8 units and MPD at 4 (the same copy ratio, MPD's current doubled), cut the lag's
   change at 150 mV from 2.07 to 0.91 mrad and the ota's THD at 150 mV from 0.316 to 0.225 % (block bench, tt),
   and left the ring at ss_cold as it was (0.51, 0.59, 0.70); but im3 in the biquad (schematic integrator, a copy
   of the netlist) moved by about 1 dB only: -37.8 against -36.7 dBc at tt, -32.5 against -31.3 at ss_cold and
   -33.3 against -32.2 at ff_cold (MQD and MQM at L 0.5 alone: -36.9, -32.2, -32.6). So the model overstates
   what the lag's growth does in the loop, as its THD at 300 and 600 mVpp does (note 2), and its IM3 at tt
   agrees for a reason not found yet. Not kept: 1 dB does not bring the row within reach, for a redraw.
4. **The records checked IM3 at one envelope only.** The issue asks for two. Fix: im3's deck takes its envelope
   as a parameter (0.3 V for the row, as before: the row's figure at tt is the same, -36.423 dBc), a bench
   ds_im3 runs it at `--at envelope=0.15,0.3`, and the model's records add the 1 dB compression point of the
   amplitude sweep. On the way, envelope.inc's window, kept as vectors, was lost when the first transient made
   its own plot; it is kept as variables now, and its test deck leaves an analysis's plot current first, so
   that the old form fails there. Records run 3 of issue 15 (on 3c60190): transistors -42.3 and -36.4 dBc at
   150.7 and 300.5 mVpp, the model -43.9 and -36.1 dBc (1.5 dB low, 0.3 dB high); THD as in run 2; the model's
   gain first falls 1 dB at 646 mVpp at BP (80 mVpp in).
5. **CI's processor time is past 100 minutes, and the machine's speed moves it by a third.** `.ci/run` in fresh
   clones with an empty HOME, on all eight cores: 4c50d58 took 1082 s and 120.0 processor minutes (other
   simulations ran beside its first minutes), 7ca70e8 took 1238 s and 134.8 (user 133.2, system 1.6) on an idle
   machine; the last session's 5b14125 took 772 s and 84. This pass added three model instances to the model's
   testbench and no simulation to the sign-off. The same scratch deck (the ring probe at ss_cold) ran in 27.5 s
   at 09:05 and in 41.7 s at 12:10 on the same idle machine, so the machine ran about 1.5 times slower; at
   13:01 it ran it in 28.5 s, and 3c420f1 took 978 s and 109.8 processor minutes. Of the rise from the last
   session's 84, this pass's code holds little: `make model-test` took 107.7 s of user time against 93.0 s
   for 5b14125's, measured one after the other; the rest was not found. The target of 100 processor minutes
   is not met and stays in signoff/pending. Tried outside the tree:
   ngspice's KLU solver (`.option klu` in a copy of the fixture) ran the scratch deck in 36.9 s against 43.6 s
   with the sparse solver, and thd, cmloop and tuned at tt (`signoff sim`, extracted integrator) in 136.3,
   158.5 and 121.6 s of processor time against 139.6, 158.2 and 144.2 s, each with the same printed figures:
   about 6 % over those three, not kept for so little.

## Sixth pass: the output offset's spread

### mismatch (`make records-mc`, `signoff sim signoff/biquad.toml mc --corner ss_cold`, a sensitivity probe, ota block bench at tt)

1. **Untrimmed offset over 25 mV on about 4 % of parts.** Mismatch record run 1 (200 samples at ss_cold, on
   ad5293f): 6 samples over 25 mV, the worst 31.73 mV at LP, standard deviation 9.29 mV at BP and 11.18 mV at
   LP; the 30 samples of the sign-off passed at 23.06 mV, and nothing gated the spread. Cause, from a
   sensitivity probe (a copy of the mc deck at ss_cold with mismatch off and V_C at 0.9175 V, a 0 V source in
   series with each gate of one ota and of one follower, set to 1 mV in turn, each sensitivity weighted by the
   kit's sigma_VT = A/sqrt(W L m), A 5.46 mV um for nfet_01v8_lvt and 10.89 for pfet_01v8_lvt): each ota's
   input-referred variance was 62.4 mV^2, of which the NMOS mirrors MN and MO gave 46.2, the output sources MS
   10.1 and the input pair 6.0; each output's follower added 30.8 mV^2 (M4 and M5 21.5, their sources 9.3).
   BP carries gm2's offset, LP those of gm_i and gm1. Fix: the project row offset_spread (the mean plus three
   standard deviations of the 30 samples, at most 25 mV; 27.72 mV on 76bdcb9) and the record target; then
   the circuit, attempt 3 below.
2. **Attempt 1, mirrors at a higher overdrive: im3 and cm_pm lost.** MN and MO at L 2 (W/L halved, area
   doubled) with the replica stack at L 2, MS and the cmfb's replica M12 at W 1 L 3 (four times the area,
   W/L kept), the followers at four times their area, MP at W 16 (schematic integrator, scratch copies of
   the tree): offset standard deviation 5.04 mV at BP and 6.10 at LP over the 30 samples, worst 12.7 mV,
   offset_spread 15.5 mV, mc_q 8.28 and q_vpmax 35.5 (ff_cold); but cm_pm 46.8 degrees at ff_cold and 53.3 at
   tt, where the larger gates on vpo slow the loop, and im3 -20.9 dBc at ff_cold and -22.1 at ss_cold
   (-32.2 and -31.3 before). With one change at a time, im3 at ss_cold read -32.2 dBc (followers), -31.3 (MS
   and M12) and -21.5 (mirrors). In the ota block bench the mirrors at L 2 turn G's change at 150 mV from
   +0.41 to -1.27 % and THD from 0.32 to 0.58 %, and 12 to 15 MT2 units leave the change at -1.10..-1.21 %:
   it comes from the mirror's higher overdrive, not from the squarer's copy. With MP kept at W 24, mc_q fell
   to 7.77. Not kept.
3. **Attempt 2, mirrors at four times their area: Q at V_P = vdd out of its window.** MN and MO at W 0.84 L 2
   (W/L kept), the followers at four times their area, MP at W 17: standard deviation 5.38 mV at BP and 6.43
   at LP, worst 13.8 mV; cm_pm 60.7 degrees; im3 -35.3 dBc at tt and -29.9 at ff_cold; but q_vpmax 41.9 at
   ff_cold, V_C = 0.4 V. With MP at W 15 it read 39.8 there while Q at V_P = vdd at tt fell to 19.4, below the
   Q = 20 of q_set_20: the lag grew from 0.0131 to 0.0188 rad (block bench, tt), more at ff_cold than at tt,
   and no MP width holds both rows. Moving the replica stack's gates off d1 would win 0.00075 rad only (the
   block bench with those gates on a copy of d1). Not kept.
4. **Attempt 3, kept: mirrors at 2.25 times their area.** MN and MO at W 0.63 L 1.5 (W/L kept, 4.7 um^2 a
   device), the followers M4 and M5 at 40/1 and their sources and diode at 8/2 (four times the area, W/L kept),
   MP at W 20. The lag is 0.0154 rad (block bench, tt); the followers' gain is 0.98 and their pole 16.6 MHz
   (sf block bench, tt). The redrawn integrator's extraction gives d1 and d2 33.3 and 33.1 fF of wiring, on1
   and on2 26.6 and 26.5 fF, so the ota's estimates are now 33 and 27 fF; the published point is V_C 0.7840 V
   and V_P 0.9083 V (tune and qtune at tt, extracted integrator). The ring tap of MP's deep n-well, shorter
   with the narrower MP, broke li.5 and m1.5 at its ends: its li and metal1 now run 0.1 um beyond the contacts.
   Mismatch record run 2 (200 samples, on 918de23): no sample over 25 mV, the worst 22.62 mV at LP, standard
   deviation 6.82 mV at BP and 8.28 mV at LP, Q 8.067..9.567. Closing run 1 of issue 21 (`signoff run` of both
   configurations on 918de23): every row met but im3, as before; offset_spread 19.21 mV, mc_offset 15.20 mV,
   mc_q 8.067 (8.0675 before), q_vpmax 36.67 at ff_cold (30.79 at ff_hot before), cm_pm 59.8 degrees, noise
   357.1 uVrms (341.5 before; the rise was not run apart), supply current 289.3 uA, im3 -34.8, -34.2, -43.3,
   -30.4 and -39.0 dBc at tt, ss_cold, ss_hot, ff_cold and ff_hot. The LP spread stays above the 7 mV budget:
   25 mV lies 3.0 standard deviations from its mean, which is open in signoff/pending (offset_sigma).
5. **MP's nrd and nrs stayed at W 24's value.** They were 0.012 (0.29/24) after MP went to W 20, which
   flattered the schematic integrator that the mismatch rows run: mc_q read 8.067 at sample 17. Fix: 0.0145
   (0.29/20). Mismatch record run 3 (200 samples, on 68d1585): the offsets as in run 2 (no sample over 25 mV,
   worst 22.62 mV, standard deviation 6.82 and 8.28 mV at BP and LP), Q 8.052..9.546; mc_q over the sign-off's
   30 samples reads 8.052. The extracted integrator, which every other row runs, does not read these values.
