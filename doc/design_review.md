# Design review

Four reviews have read the design: a review of the plan (R1..R9), a second reading of the plan against
the specification (cases 1..3), a review of the first whole circuit, its netlists and waveforms, on
benches that its own configuration did not hold (N1..N12), and a review of the drawn integrator at five
corners, its layout, extraction and benches (S1..S13). Each finding is listed once below with its
failing case, its severity, the fix (or the reason for none) and the test or run that covers it. Severity
is high where a row of the specification fails or the filter can oscillate, medium where a row holds only
at some corners or with little margin, and low for a measurement or a document.

Figures are from closing run 3, `signoff run signoff/biquad.toml` and `signoff run signoff/integ.toml`
on the tree that carries this table, after the common-mode repair and with the 40 us operating point
(design notes, closing pass, note 5). Against closing run 2 (100 us) no figure moved by more than 0.03 %,
but for f0_tune_err and q_f0_shift, figures near zero, which moved by 0.0003 and 0.0012 points. The
integrator is extracted from its layout unless the row says schematic; where a figure comes from another
run, that run is named.

| id | failing case | severity | fix, or the reason for none | covered by |
|---|---|---|---|---|
| R1 | MP on the output node: Q = 20 needs V_P above the supply, and r_d follows the output common mode | high | MP between each capacitor and vss, V_GS = V_P, in its own deep n-well | qtune at tt (q_set_20); tune's q_vpmax at every corner |
| R2 | int1's common-mode loop had twice int2's gain, since its cmfb also steered gm_i's and gm3's sources | high | each cmfb drives only its own ota; gm_i and gm3 take their sources from their own replica | cmloop at every corner, both loops in the biquad (cm_pm) |
| R3 | the V_C converter left the OTAs unbiased at V_C = 0.5 V | high | a feedback V-to-I converter; since N2, I0 = (V_C - V_0)/R with V_0 about 0.32 V | tune prints f0 at V_C = 0.4 and 1.4 V at every corner; biasloop (bias_pm) |
| R4 | gm3's sign was ambiguous; a wrong sign oscillates or lets the V_P search settle on a false Q | high | the ota's sign fixed in its schematic; gm1 and gm3 crossed at their instances | nominal (nominal_lp_gain: LP settles to +1 times the step, BP rings down) |
| R5 | V_P low, open or rising from 0 leaves the capacitors floating and the loop oscillates | high | R_par (res_high_po, about 5 kOhm) across each MP; since N11 a pull-down on vp | cmloop at V_P = 0, vp_nom and vdd; qtune's q_vp0; tuned ramps V_P from 0 after the supply |
| R6 | input-stage headroom at ss_cold with the input n-well on vdd | medium | input pairs in their own n-well on their source; vcm bounded by a replica of the input device | thd at ss_cold in CI; thd and tuned with the input common mode at vcm +-50 mV (crossings) |
| R7 | flicker noise left out of the budget | medium | flicker budgeted from the kit's parameters; noise prints its flicker part and each group's share | noise at tt |
| R8 | mirror headroom at ff_hot | medium | NMOS mirrors of nfet_01v8_lvt; the first note's 62 mV of margin was a single ota's; inside the biquad at ff_hot it was 37..43 mV, and the second round's cell has its own table in the design notes | thd at ff_hot in CI; thd at ff, 1.62 V, 85 C (crossings) |
| R9 | slow-cold Q with tt's V_P near the floor of 8 | medium | MP with L = 1.5 um so that r_d falls at cold; since MP's resize Q = 10 sits at V_P = 0.854 V and mc_q at ss_cold spans 8.16..9.36, a thin margin over 8 | mc at ss_cold, 30 samples (mc_q) |
| case 1 | the rows that the specification holds to the extracted integrator would have kept simulating the schematic one | high | integ listed with its layout in signoff/biquad.toml; the decks no longer include spice/integ.spice | every whole-circuit row reads the extracted integ; the table's netlist column says so |
| case 2 | at V_P = vdd the lead falls with G at the bottom of the window while the lag does not | high | the OTA's lag cut to 0.02 rad or less at every corner (N3), MP resized | tune's q_vpmax (at most 40) at every corner |
| case 3 | MP drawn outside its deep n-well extracts to the same netlist | high | see N5 | the layout fault mp_outside_dnw, caught by lvs |
| N1 | two tones at f0 +-20 kHz with a 300 mVpp envelope: IM3 -32 dBc at tt, -24 dBc at ff_cold | high | the likely cause (the squarer's current moving the mirror pole) was refuted by a run: the lag moved 0.0256 to 0.0271 rad from 0 to 150 mV of differential input, and taking the squarer's current out of the mirrors left IM3 at -30 dBc. The cause is G's dependence on amplitude, which moves f0 with the envelope. Three attempts on the squarer's copy (design notes, closing pass 1); the kept one reads -38.9 (tt) to -28.9 dBc (ss_cold) extracted. Open, on the pending list | im3 at every corner (project row im3, at most -40 dBc) |
| N2 | the corner spread took the whole V_C window (1.400 V at ss_hot, 0.400 V at ff_cold) | high | I0 = (V_C - V_0)/R with V_0 about 0.32 V from a ratio of like resistors | tune at five corners (tune_vc_margin, 0.5..1.3 V); tune prints a V_C outside the window when none gives f0 within 1 % |
| N3 | a wider window drives Q at V_P = vdd past 40 | high | lag at most 0.02 rad at every corner (0.0095..0.0131 rad, block bench); MP at W 29 in two fingers: Q = 20 at V_P = 1.659 V at tt, q_vpmax 24.1..28.6 | tune's q_vpmax at five corners; qtune at tt |
| N4 | noise 393.5 uVrms against 400 on a grid of 100 points a decade | medium | the mirrors at a lower g_m; noise integrated on 1000 points a decade (ten times more moved it less than 0.2 %) | noise at tt (its post script has a known-answer test on an RC) |
| N5 | LVS could not see MP outside its deep n-well | high | a vsub port on integ, ota, ota_damp and cmfb for every substrate body and resistor body, joined to vss only in biquad | the layout fault mp_outside_dnw (lvs fails: vss and vsub shorted) |
| N6 | no estimated wire loads in the leaves | medium | estimated wiring on each leaf's long nets, lvs_ignore so LVS drops it; the drawn integrator has its extracted wiring instead | every row; signoff/integ.toml's pex |
| N7 | a loop of the wrong sign passed the phase-margin rows | high | the phase-margin snippet fails a loop whose gain at 1 Hz is not positive; it refused int2's common-mode loop at ss_cold, V_C = 1.4 V, until the ota's tail was widened (design notes, closing pass 3) | tests/test_measure.py, the known loop with its sign flipped |
| N8 | the bias amplifier's tail in triode at ss_cold | medium | V_C divided by 8; the tail has 229 mV against a V_DSsat of 152 mV at ss_cold, V_C = 1.4 V, 1.62 V | biasloop; I0 against supply recorded in the design notes (0.29 % per 40 mV) |
| N9 | one 70.5 um MIM per side cannot be drawn by the kit's generator | medium | eight units of 24.85 um a side, the two sides interleaved in a checkerboard | LVS of the drawn integrator |
| N10 | the vcm port set the inner common mode | high | cmfb references on vcmi; the port is a follower copy | benches/blocks/bias.sp with +-2 uA on the port (vcmi moves 1.7 uV at most) |
| N11 | V_P driven to vdd and let go held Q at 22..41 | medium | a pull-down of about 0.08 uA on vp inside bias | tuned: V_P driven to vdd and released (project row vp_released_q, at most 3) |
| N12 | the mismatch rows would have moved to the extracted integrator | medium | the mc deck runs a copy of biquad on a schematic copy of integ (integ_sch), made by the build | mc at ss_cold in CI; an extracted mc recorded in the design notes |


Figures for S1..S13 are from closing run 1 of issue 13 (`signoff run` of both configurations in the working
tree of 760e15c) unless the row names another run; the probe decks and block runs are those of the design
notes, fourth pass.

| id | failing case | severity | fix, or the reason for none | covered by |
|---|---|---|---|---|
| S1 | at ss_cold, V_C = 1.4 V the tails sat 92 mV above V_DSsat with five times tt's g_ds, the common-mode ring gain passed 1 and int2's loop was refused; MS1 in triode | high | the tails, follower sources and MB0 at W 5 in ota and ota_damp: both loops read positive at 1 Hz at every corner and V_C; g_cm at ss_cold is 13.6 against 5.16 uS at tt, the ring gain 0.50..0.70 at ss_cold and 0.33..0.37 at V_C = 0.4 V at tt and ss_hot, against 0.3; MS1 5..14 mV into triode at ss_cold. Six attempts on the ring and two on MS1 alone recorded, none kept: each lowers the ring by giving away the output resistance, the NMOS cascode's room at ss_hot, or the ota's linearity (design notes, fourth pass); open, on the pending list (cm_ring) | cmloop at five corners (cm_pm); ota_cm prints g_cm and each tail's room and g_ds at any corner; the ring from probe decks (design notes) |
| S2 | ff_cold, V_C = 1.4 V, V_P = vdd: 53.8 degrees, the cmfb's dx pole near the crossover | high | the cmfb at c = 1 (M10 8 units, replica M12 11): 59.5 degrees at ff_cold, 60.3 before the redraw; 60 designed is not reached after the redraw | cmloop at ff_cold (cm_pm) |
| S3 | the input pair had no end dummies and d1 owned both outer drain stripes; differential nets differed by up to 14 % | medium | two mirrored actives with end dummies, d1 and d2 two stripes each; every listed pair within 0.5 % in wiring (on1/on2, xp/xn, spa/spb, d1/d2, outp/outn, inp/inn, mp/mn) | LVS of the drawn integrator (the dummies listed in layout/dummies.spice); the extraction's table in the design notes |
| S4 | drawn fingers differed from the schematic's (squarer pairs 1 against 2 um, cmfb mirror 0.5 against 1 um) | medium | every device drawn in the schematic's finger width and count; M1 and M2 stated as two fingers | LVS (total W and L); the finger table in the design notes, read from the extracted netlist |
| S5 | metal4 over the MIM top plate counted on top of the MIM model, about 10.48 pF a side | medium | the top-plate contact drawn as a 1 um strip: about 10.09 pF a side; published point found again (vc_nom 0.7910 V, vp_nom 0.8795 V) | tune at ff_cold on the schematic integrator, capacitors at their model value: V_C = 0.590 V |
| S6 | no wire loads on cmfb, sf and integ_sch; the ota's d1/d2 at 15 fF | medium | the ota's, cmfb's and integ_sch's nets at the redrawn integrator's extracted wiring, the follower's estimated; d1 and d2 carry 30 fF of wiring (the review's 73..77 fF counted more than the extraction's wiring) | mc at ss_cold (mc_q 8.07, mc_offset 23.06 mV); an extracted mc recorded in the design notes (Q 8.20..9.64, offset up to 31.0 mV) |
| S7 | an ideal amplifier copied vcm onto gm_i's input common mode | medium | the input sources hang from the vcm port through their 1 kOhm resistors | every whole-circuit bench |
| S8 | the two-tone envelope read 298.7 mVpp at ss_cold | low | envelope.inc rescales until the envelope lies in 300.5..303 mVpp, at most 5 passes, and writes no record otherwise | im3 at five corners; tests/test_measure.py on a known two-tone circuit |
| S9 | worst picks inside the decks untested in both orders | low | the picks moved into benches/lib/pick_min_pm.inc (cmloop, biasloop) and pick_max_q.inc (tune), which the decks include; a series with no run, or a run with no figure, ends on the failing sentinel; tests on two known loops with two falling crossings, the worse one first and then last (pm.inc within 0.2 degrees of the hand figure), and on each pick with the worst first, last and between, a missing peak and a garbled run. Found on the way: tune printed the search bracket's ends as f0_lo_mhz and f0_hi_mhz, since search_f0.inc reuses their names; tune keeps them under names of its own | tests/test_measure.py; biasloop, tune and cmloop at tt gave the same figures before and after the move |
| S10 | the integrator's own bench ran on ideal sinks, unloaded, from a plain operating point | medium | the bias cell, an ota and a follower pair as load, the pseudo-transient operating point, the bench's own DC servo | integ_thd at five corners (signoff/integ.toml) |
| S11 | the layout script held a small router with short names | low | an explicit table of each row's tracks and each net's spine, whole-word names, constants explained | the layout picture; LVS and DRC |
| S12 | comments and documents that no longer matched | low | bias M30's comment, the cmfb's and ota's wiring notes, benches.md's integ bench, the pending entries, each from a run | reading |
| S13 | CI near its 30 minutes before the model bench | medium | with the model bench in: `.ci/run` in a fresh clone with an empty HOME took 1050 s and 95.0 processor minutes on six cores (9c42e13) and 2933 s and 94.7 processor minutes on two cores (555e09e); a six-core run beside other simulations read 101 processor minutes. Kept: im3's envelope and thd's shorter first pass; a shared operating point for cmloop does not hold in ngspice (design notes, fourth pass) | CI time in the closing note; in the fifth pass 1238 s and 134.8 processor minutes on 7ca70e8 (eight cores, idle), on a machine that ran a fixed scratch deck 1.5 times slower than in the morning; the 100-minute target stays open in signoff/pending (design notes, fifth pass, note 5) |

## Findings since

Figures are from mismatch record runs 1 and 3 (doc/records/mc_ss_cold.csv and the design notes, sixth pass).

| id | failing case | severity | fix, or the reason for none | covered by |
|---|---|---|---|---|
| M1 | untrimmed offset over 25 mV on 6 of 200 samples at ss_cold, while 30 samples passed | high | NMOS mirrors at 2.25 times their area, followers at four: none of 200 over 25 mV, worst 22.6 | offset_spread; `make records-mc` |

## Crossings

Each block's shortest bench once at the six crossings of signoff/crossings.toml, `signoff sim
signoff/crossings.toml BENCH` for tune, thd, cmloop, biasloop and tuned, on the circuit of closing run 1 of
issue 21 (on 918de23: leaves from their schematics, integ extracted, the 40 us operating point). No limit is
missed at any crossing.

| figure (limit) | ff hot, 1.62 V | ff cold, 1.62 V | ss hot, low R and C | ff cold, 1.98 V, high R and C | ss cold, input CM +50 / -50 mV |
|---|---|---|---|---|---|
| tune: V_C for 1 MHz (0.5..1.3 V) | 0.730 | 0.638 | 0.711 | 0.850 | 0.913 / 0.913 |
| tune: f0 error (at most 1 %) | 0.0042 | 0.0003 | 0.001 | 0.001 | 0.0026 / 0.0025 |
| tune: q_vpmax (at most 40) | 34.0 | 35.6 | 36.5 | 29.3 | 28.4 / 28.4 |
| thd: THD at BP, % (at most 1), and swing, mVpp (at least 300) | 0.094, 309.8 | 0.123, 302.5 | 0.107, 309.7 | 0.086, 308.9 | 0.117, 308.2 / 0.117, 308.3 |
| cmloop: worst phase margin, degrees (at least 55) | 64.5 | 63.0 | 67.5 | 66.8 | 76.9 / 76.9 |
| biasloop: phase margin, degrees (at least 60) | 86.4 | 85.7 | 86.4 | 86.6 | 86.6 / 86.6 |
| tuned: f0, MHz (0.99..1.01), and Q (9..11) | 0.9995, 10.01 | 0.9998, 10.04 | 0.9997, 10.01 | 1.0002, 10.02 | 0.9997, 10.02 / 0.9997, 10.02 |
| tuned: Q after V_P is released (at most 3), and LP step gain (0.95..1.05) | 2.05, 1.002 | 2.13, 0.998 | 2.18, 0.998 | 1.29, 0.998 | 1.36, 0.982 / 1.36, 1.007 |
