ardentbiquad: design notes
==========================

Each design failure met on the way, with its cause and its fix. Figures are from the schematic at the
corner named, from the block benches (benches/blocks/) or the biquad benches (benches/), as each note says.

Leaf cells (first cut, block benches at tt unless said)
-------------------------------------------------------

ota, ota_damp
~~~~~~~~~~~~~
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

cmfb
~~~~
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

bias, sf
~~~~~~~~
1. **V_C amplifier out of range (V_0 about -0.2 V, loop gain about 5).** Cause: an LVT PMOS input pair could
   not let the amplifier's output reach vs + V_GS(M24). Fix: a regular-V_T PMOS pair lifts the tail node.
2. **Mirror ratios 6..10% off.** Cause: devices of different widths fall in different model bins. Fix: one
   unit size per mirror, ratios by multiplicity.
3. **vcm spread 0.447..0.546 V over corners, sigma 17 mV.** Cause: 2 uA in 0.35 um poly and a small LVT
   mirror. Fix: 1.41 um poly at 4 uA, larger mirror units.
4. **The min selector pulled vcm down 35 mV at ss_cold.** Cause: the selector in moderate inversion let the
   replica side take 14% of the current. Fix: a 4x wider selector and the replica drop cut to 0.25 V.

Integration into the biquad (biquad benches, tt)
------------------------------------------------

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
   with its three OTA outputs, a little under the architecture's budget of 500 (the lead G*r absorbs 1/A0,
   and the Q rows hold); cascoding the sources harder is the way back.
4. **Q = 20 out of reach (15.2 at V_P = vdd).** Cause: MP W/L = 9/1.5 leaves r = 530 Ohm at V_P = 1.8 V,
   a lead of 0.033 per integrator against a lag of 0.026. Fix: W = 16 um: Q = 5, 10, 20 at V_P = 0.72,
   0.93, 1.46 V at tt, and Q = 24.6 at V_P = vdd.
5. **Q far above 20 with V_P at the supply at the bottom of the V_C window (second review, case 2).** Cause:
   MP's lead G*r falls with G while the OTA's lag does not, and it is smallest where MP is strongest (V_P =
   vdd = 1.98 V, fast and cold). Three attempts, each run on tune at ss_cold and at the ff, -20 C, 1.98 V
   crossing (the row q_vpmax, at most 40, holds at the three CI corners since attempt 2):

   - attempt 1, MP W 16 -> 15 um: ss_cold 45.9 -> 39.5;
   - attempt 2, W 14.5 um (kept): ss_cold 38.4, tt 32.4, ff_hot 26.7; crossing ff -20 C 1.98 V 41.0, ff -20 C
     1.62 V 40.4; Q = 20 still reached at tt (Q = 22.6 at V_P = vdd);
   - attempt 3, a 204 Ohm res_generic_po in series with an MP of twice the width, which puts a floor under r:
     crossing 36.7, ss_cold 34.1, tt 31.5, but Q = 10 moved down to V_P = 0.82 V, where MP's overdrive is
     small, and mc at ss_cold fell to Q 7.50..9.26 (6 of 30 samples below 8; review R9). Reverted.

   The crossing stays on the pending list with its best figure in the kept design (41.0). A way out that
   keeps R9 is a smaller spread of the OTA's lag, or a V_P that tracks V_C (the later tuning loop).
6. **A transient bench lost its input common-mode offset.** Cause: nominal's and tuned's step sources started
   their PWL at 0 V, so the crossing runs with the input CM at vcm +-50 mV ran at vcm in the transient.
   Fix: the PWL levels carry vi_cm.

Second pass: five corners and the drawn integrator
--------------------------------------------------

bias (scratch decks at each corner, then tune and biasloop through ``signoff sim``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

integ layout (``make layout``, ``signoff run signoff/integ.toml``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

Closing pass (``signoff run signoff/biquad.toml``, extracted integrator)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. **Two-tone IM3 missed at every corner; three attempts on the ota.** Figures are im3 at tt, ss_cold,
   ss_hot, ff_cold and ff_hot, in dBc, against at most -40.

   - attempt 1, mirrors of five 0.42 um units at a higher overdrive, MT2 at L 0.5 (first run of the closing
     pass, extracted): -48.0, -21.6, -30.8, -34.0, -36.6;
   - attempt 2, MB0, MT1 and the follower sources at L 4, MT2 and MPD at L 1 with 15 units, a cascode on the
     x2 copy (schematic, ``signoff sim ... im3 --schematic``): -38.8, -32.5, -42.2, -35.1, -49.1;
   - attempt 3 (kept, ota notes 5 and 6), MPD and MT2 at W 2.5 L 1 with 11 units over 2, six MT1 units:
     -38.5, -31.0, -39.0, -35.3, -43.6 on the schematic; -38.9, -28.9, -34.8, -32.6, -38.1 extracted.

   The pair cannot move nearer strong inversion at a fixed G and current (gm/Id about 9.6 at every corner).
   What drifts is the squarer-to-tail copy ratio and the lag's change with amplitude, which the block bench
   reads as gdf_pct and phdf_mrad. Not tried: a cascoded mirror diode, so that MO's V_DS equals MN's.
2. **Q = 20 out of reach at tt (15.1 at V_P = vdd, extracted).** Cause: the lag fell to about 0.011 rad with
   the new ota, so MP's lead at vdd was too large. Fix: MP at W 29 in two fingers; Q = 20 at V_P = 1.659 V,
   20.8 at vdd, q_vpmax 24.1..28.6 over the five corners. Its cost is R9: Q = 10 moved to V_P = 0.854 V, and
   mc_q at ss_cold spans 8.17..9.37 (30 samples) against a floor of 8.
3. **int2's common-mode loop reads a negative loop gain at ss_cold.** At 0.1 Hz, T is -9573 for int2 and
   +10792 for int1; int2's phase rises from -180 degrees towards -90 degrees with an open-loop pole near
   200 Hz in the right half plane, so LP's common-mode node has a negative conductance while the loop is
   open. The closed loop settles in every transient bench at that corner. The cause is not found yet, and
   the row stays on the pending list.
4. **A whole run took 67 minutes with the extracted integrator.** Cause: the extracted netlist holds each
   finger as a device, and every search step ran a 300 us pseudo-transient. Fix: 100 us, which gives the f0
   and Q of 300 us within 0.005 % at every corner at V_C = 0.4 and 1.4 V (scratch decks from the run's own
   headers), and searches that interpolate once both ends of their bracket are known (14 steps to about 5).
   The same run takes 26 minutes.
