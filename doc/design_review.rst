Design review
=============

Three reviews have read the design: a review of the plan (R1..R9), a second reading of the plan against
the specification (cases 1..3), and a review of the first whole circuit, its netlists and waveforms, on
benches that its own configuration did not hold (N1..N12). Each finding is listed once below with its
failing case, its severity, the fix (or the reason for none) and the test or run that covers it. Severity
is high where a row of the specification fails or the filter can oscillate, medium where a row holds only
at some corners or with little margin, and low for a measurement or a document.

Figures are from the closing run of this issue, ``signoff run signoff/biquad.toml`` and ``signoff run
signoff/integ.toml`` on the tree that carries this table, with the integrator extracted from its layout
unless the row says schematic; where a figure comes from another run, that run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - MP on the output node: Q = 20 needs V_P above the supply, and r_d follows the output common mode
     - high
     - MP between each capacitor and vss, V_GS = V_P, in its own deep n-well
     - qtune at tt (q_set_20); tune's q_vpmax at every corner
   * - R2
     - int1's common-mode loop had twice int2's gain, since its cmfb also steered gm_i's and gm3's sources
     - high
     - each cmfb drives only its own ota; gm_i and gm3 take their sources from their own replica
     - cmloop at every corner, both loops in the biquad (cm_pm)
   * - R3
     - the V_C converter left the OTAs unbiased at V_C = 0.5 V
     - high
     - a feedback V-to-I converter; since N2, I0 = (V_C - V_0)/R with V_0 about 0.32 V
     - tune prints f0 at V_C = 0.4 and 1.4 V at every corner; biasloop (bias_pm)
   * - R4
     - gm3's sign was ambiguous; a wrong sign oscillates or lets the V_P search settle on a false Q
     - high
     - the ota's sign fixed in its schematic; gm1 and gm3 crossed at their instances
     - nominal (nominal_lp_gain: LP settles to +1 times the step, BP rings down)
   * - R5
     - V_P low, open or rising from 0 leaves the capacitors floating and the loop oscillates
     - high
     - R_par (res_high_po, about 5 kOhm) across each MP; since N11 a pull-down on vp
     - cmloop at V_P = 0, vp_nom and vdd; qtune's q_vp0; tuned ramps V_P from 0 after the supply
   * - R6
     - input-stage headroom at ss_cold with the input n-well on vdd
     - medium
     - input pairs in their own n-well on their source; vcm bounded by a replica of the input device
     - thd at ss_cold in CI; thd and tuned with the input common mode at vcm +-50 mV (crossings)
   * - R7
     - flicker noise left out of the budget
     - medium
     - flicker budgeted from the kit's parameters; noise prints its flicker part and each group's share
     - noise at tt
   * - R8
     - mirror headroom at ff_hot
     - medium
     - NMOS mirrors of nfet_01v8_lvt; the first note's 62 mV of margin was a single ota's; inside the
       biquad at ff_hot it was 37..43 mV, and the second round's cell has its own table in the design notes
     - thd at ff_hot in CI; thd at ff, 1.62 V, 85 C (crossings)
   * - R9
     - slow-cold Q with tt's V_P near the floor of 8
     - medium
     - MP with L = 1.5 um so that r_d falls at cold; since MP's resize Q = 10 sits at V_P = 0.854 V and mc_q
       at ss_cold spans 8.17..9.37, a thin margin over 8
     - mc at ss_cold, 30 samples (mc_q)
   * - case 1
     - the rows that the specification holds to the extracted integrator would have kept simulating the
       schematic one
     - high
     - integ listed with its layout in signoff/biquad.toml; the decks no longer include spice/integ.spice
     - every whole-circuit row reads the extracted integ; the table's netlist column says so
   * - case 2
     - at V_P = vdd the lead falls with G at the bottom of the window while the lag does not
     - high
     - the OTA's lag cut to 0.02 rad or less at every corner (N3), MP resized
     - tune's q_vpmax (at most 40) at every corner
   * - case 3
     - MP drawn outside its deep n-well extracts to the same netlist
     - high
     - see N5
     - the layout fault mp_outside_dnw, caught by lvs
   * - N1
     - two tones at f0 +-20 kHz with a 300 mVpp envelope: IM3 -32 dBc at tt, -24 dBc at ff_cold
     - high
     - the likely cause (the squarer's current moving the mirror pole) was refuted by a run: the lag moved
       0.0256 to 0.0271 rad from 0 to 150 mV of differential input, and taking the squarer's current out
       of the mirrors left IM3 at -30 dBc. The cause is G's dependence on amplitude, which moves f0 with the
       envelope. Three attempts on the squarer's copy (design notes, closing pass 1); the kept one reads
       -38.9 (tt) to -28.9 dBc (ss_cold) extracted. Open, on the pending list
     - im3 at every corner (project row im3, at most -40 dBc)
   * - N2
     - the corner spread took the whole V_C window (1.400 V at ss_hot, 0.400 V at ff_cold)
     - high
     - I0 = (V_C - V_0)/R with V_0 about 0.32 V from a ratio of like resistors
     - tune at five corners (tune_vc_margin, 0.5..1.3 V); tune prints a V_C outside the window when none
       gives f0 within 1 %
   * - N3
     - a wider window drives Q at V_P = vdd past 40
     - high
     - lag at most 0.02 rad at every corner (0.0095..0.0131 rad, block bench); MP at W 29 in two fingers:
       Q = 20 at V_P = 1.659 V at tt, q_vpmax 24.1..28.6
     - tune's q_vpmax at five corners; qtune at tt
   * - N4
     - noise 393.5 uVrms against 400 on a grid of 100 points a decade
     - medium
     - the mirrors at a lower g_m; noise integrated on 1000 points a decade (ten times more moved it less
       than 0.2 %)
     - noise at tt (its post script has a known-answer test on an RC)
   * - N5
     - LVS could not see MP outside its deep n-well
     - high
     - a vsub port on integ, ota, ota_damp and cmfb for every substrate body and resistor body, joined to vss
       only in biquad
     - the layout fault mp_outside_dnw (lvs fails: vss and vsub shorted)
   * - N6
     - no estimated wire loads in the leaves
     - medium
     - estimated wiring on each leaf's long nets, lvs_ignore so LVS drops it; the drawn integrator has its
       extracted wiring instead
     - every row; signoff/integ.toml's pex
   * - N7
     - a loop of the wrong sign passed the phase-margin rows
     - high
     - the phase-margin snippet fails a loop whose gain at 1 Hz is not positive; it now refuses int2's
       common-mode loop at ss_cold (design notes, closing pass 3), which stays open
     - tests/test_measure.py, the known loop with its sign flipped
   * - N8
     - the bias amplifier's tail in triode at ss_cold
     - medium
     - V_C divided by 8; the tail has 229 mV against a V_DSsat of 152 mV at ss_cold, V_C = 1.4 V, 1.62 V
     - biasloop; I0 against supply recorded in the design notes (0.29 % per 40 mV)
   * - N9
     - one 70.5 um MIM per side cannot be drawn by the kit's generator
     - medium
     - eight units of 24.85 um a side, the two sides interleaved in a checkerboard
     - LVS of the drawn integrator
   * - N10
     - the vcm port set the inner common mode
     - high
     - cmfb references on vcmi; the port is a follower copy
     - benches/blocks/bias.sp with +-2 uA on the port (vcmi moves 1.7 uV at most)
   * - N11
     - V_P driven to vdd and let go held Q at 22..41
     - medium
     - a pull-down of about 0.08 uA on vp inside bias
     - tuned: V_P driven to vdd and released (project row vp_released_q, at most 3)
   * - N12
     - the mismatch rows would have moved to the extracted integrator
     - medium
     - the mc deck runs a copy of biquad on a schematic copy of integ (integ_sch), made by the build
     - mc at ss_cold in CI; an extracted mc recorded in the design notes
