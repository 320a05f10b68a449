# Model parameters

model/biquad_rnm.sv is the real-number model of the biquad: its ports, what it holds and how it is run are in
the datasheet, section "The real-number model", and the bench that makes its parameters is in doc/benches.md,
section "The model bench". It steps the two nodes of the two-integrator loop, BP and LP, by the trapezoidal
rule at a fixed step DT, with each OTA a lagged static transconductance and each integrating capacitor in
series with r(V_P), and reads every element from a parameter file at the present V_C and V_P. Besides the file
it takes DT (`+dt=`), PARAMS (`+params=`), NOISE (`+noise=`), SEED (`+seed=`) and HOLD (`+hold=`, the number of
steps each noise sample is held, 1 by default). This page gives each parameter of the file, the term of the
model that reads it, and the deck and formula that make it.

## Equations

Voltages and currents are differential; u is an OTA's input, v a node's voltage.

```
ota         TAU (1 + KT m^2) di/dt + i = s(u),  s(u) = G u (1 - K3 u^2 - K5 u^4) bounded to +-IMAX,
            u held within the first extremum of s(u), where it has one, m the mean of u over the step
bp          Cp_bp dv_bp/dt + gsh_bp v_bp + i_c = i_gmi(v_in) - i_gm1(v_lp) - i_gm3(v_bp) + o_bp(v_bp) + n_bp
lp          Cp_lp dv_lp/dt + gsh_lp v_lp + i_c = i_gm2(v_bp) + o_lp(v_lp) + n_lp
capacitor   i_c = c dv_c/dt = (v - v_c) / r(V_P), on each node
shunts      Cp_bp = cp_bp + CO_gmi + CO_gm1 + CO_gm3 + CI_gm2 + CI_gm3,  gsh_bp = gx_bp + GO_gmi + GO_gm1 + GO_gm3
            Cp_lp = cp_lp + CO_gm2 + CI_gm1,                             gsh_lp = gx_lp + GO_gm2
output      o_bp(v) = 2 REM_OTA(v) + REM_DAMP(v),  o_lp(v) = REM_OTA(v)
noise       n_bp = n_gmi + n_gm1 + n_gm3, n_lp = n_gm2, each of density SW (1 + FC / f); n_sf of density sf_noise
followers   sf_tau dy/dt + y = sf_gain v,  bpp, bpn = vocm +- (y_bp + n_sf) / 2, and likewise lpp, lpn
```

gm_i reads the table `ota`, gm1 and gm2 the table `oint`, gm3 the table `damp`, each at IB = bias(V_C). Each
table is read by linear interpolation in its first column and held at its first or last row beyond it; `oout`
is read on its even grid at the node's voltage. Admittances are those of one side, which in differential
current over differential voltage is the same number.

## The parameter file

One parameter a line: a scalar is its name and one number; a table row is its key and the row's numbers (12
for `ota`, `damp` and `oint`, in the order IB G TAU K3 KT GO IMAX SW FC CO CI K5; 3 for `oout`; 2 for `bias`
and `mp`), rows ascending in the first column and
`oout` evenly spaced; `#` begins a comment. The model stops on any other line, on a missing scalar, on a table
of fewer than two rows, and on values its equations cannot take.

Every block deck runs at the corner through the sign-off's header and netlist. The bench reads the bias deck
at V_C = 0.9 V (the middle of the three comparison points, not the published V_C) for IB, the cmfb current, the
follower current and the common-mode reference vcmi, and passes them to the other decks as parameters: the OTAs'
inputs, and their outputs where held, sit at vcmi, and the integrator and follower decks run at those currents.
The functions named in the table are those of tools/model_bench.py.

| parameter | in the model | unit | measured | conditions |
|---|---|---|---|---|
| `c` | the integrating capacitor of each node, in series with r(V_P): i_c = c dv_c/dt | F | integ.sp: AC 100 kHz..10 MHz, 10 points a decade, of one side's impedance (a differential test current into the outputs); `impedance_fit` fits Y = g + j w Cp + 1/(r + 1/(j w C)) at each V_P by Gauss-Newton on the relative error of Y; c is the median C over the V_P | the drawn integrator at IB and cmfb current of V_C = 0.9 V, its inputs at vcmi with a feedback path for DC only; V_P 0..1.6 V in 25 mV steps, then vdd |
| `cp_bp`, `cp_lp` | a node's shunt capacitance beyond the OTAs on it: the first term of Cp_bp and Cp_lp | F | the median Cp of the same fit, less the `oint` CO at IB(0.9 V), which the fit already holds; plus the follower's input capacitance (sf.sp, the imaginary part of the input admittance over w at 1 MHz) and the wiring capacitor cw_bp_p or cw_lp_p read from spice/biquad.spice | as `c`; the follower as `sf_gain` |
| `gx_bp`, `gx_lp` | a node's shunt conductance beyond the OTAs' GO: the first term of gsh_bp and gsh_lp | S | the median g of the same fit, less the `oint` GO at IB(0.9 V); the two are one number | as `c` |
| `sf_gain` | the followers' gain | V/V | sf.sp: AC at 10 kHz, the magnitude of v(outp, outn) over the input | the follower pair at its current of V_C = 0.9 V, input at vcmi, each output into 1 pF |
| `sf_tau` | the followers' lag; 0 for none | s | sf.sp: AC at 1 MHz, minus the phase over w (`lag`) | as `sf_gain` |
| `sf_noise` | the white density added to each differential output, each sample of variance sf_noise / (2 HOLD DT) | V^2/Hz | sf.sp: .noise of v(outp, outn), 10 kHz..10 MHz, the density at 1 MHz squared, so the followers' flicker is not kept | as `sf_gain` |
| `vocm` | the outputs' common mode | V | sf.sp: operating point, the mean of outp and outn, echoed as sf_vocm and read from the log | as `sf_gain` |
| `bias`: VC, IB | IB = bias(V_C), the bias current at which every `ota`, `damp` and `oint` column is read | V, A | bias.sp: DC sweep of V_C 0.3..1.5 V in 25 mV steps; IB the current of the first OTA's bias diode; IB must rise with V_C | iref 10 uA; the four I0 copies into the bias diodes of three ota and one ota_damp, their inputs and outputs at vcmi; the cmfb and follower references into 0.7 V below vdd. The ota_damp copy is written and not read: `damp` is read at the OTAs' IB |
| `ota`, `damp`, `oint`: IB | the key of each row: the bias current | A | the 21 values 0.8..69 uA, each 1.25 times the last, set in ota.sp and integ_ota.sp | `ota` is the cell ota, `damp` the cell ota_damp on a 1:1 copy of the same IB (ota.sp); `oint` is the ota inside the drawn integrator (integ_ota.sp, its cmfb current held at that of V_C = 0.9 V at every IB, its outputs held) |
| G | the small-signal transconductance in s(u), and the linear part of each step | S | ota.sp: AC at 1 MHz, v_d = 0, outputs held at the common mode by sense sources: y the output current over v_d, read as G / (1 + j w TAU): G = mag(y) sqrt(1 + (w TAU)^2) (`small_signal`); `oint` from integ_ota.sp | as IB |
| TAU | the lag's time constant at rest; 0 for none | s | the same y: TAU = -arg(y) / w (`lag`), which reads the phase as a delay while the model and the G formula take a single pole; the two differ by about (w TAU)^2 / 3 of the phase; `oint` from integ_ota.sp | as IB |
| K3, K5 | the third- and fifth-order terms of s(u); u is held at the first extremum of the polynomial, where it has one | 1/V^2, 1/V^4 | ota.sp: DC sweep of v_d -0.6..0.6 V in 50 mV steps: a least-squares fit of the odd part at the sweep's points in 0 < v_d <= 0.25 V by g0 v (1 - K3 v^2 - K5 v^4), K3 and K5 relative to the fit's own slope g0 (`transconductance`), which must lie within 20 % of G (the two part by up to 10 % at the lowest IB at the cold corners); the span covers the OTAs' inputs at 600 mVpp at BP; `oint` copies the `ota` values | as IB |
| KT | the lag's growth with the square of the input | 1/V^2 | ota.sp: TAU again with a DC v_d of 0.1 V: KT = (TAU(0.1 V) / TAU - 1) / 0.1^2; `oint` from integ_ota.sp | as IB |
| GO | the output conductance, in gsh | S | ota.sp: AC at 1 MHz, input at rest, a differential voltage on the outputs, y_o the output current over it: GO = -Re(y_o); `oint` copies the `ota` value | as IB |
| IMAX | the bound of s(u) | A | the DC sweep of K3: half the span (largest less least) of the output current over v_d +-0.6 V; `oint` copies the `ota` value | as IB |
| SW | the white output-current noise density; each sample of variance SW / (2 HOLD DT) | A^2/Hz | ota.sp: .noise of the output current (through a 1 Ohm transresistance), 10 kHz..10 MHz, 10 points a decade, fitted as SW (1 + FC / f) by least squares on the relative error (`noise_fit`); `oint` copies the `ota` value | as IB |
| FC | the flicker corner: flicker SW FC / f, from six first-order states with poles one a decade from 1 kHz to 100 MHz, each of variance ln 10 per unit of SW FC | Hz | the same fit | as IB |
| CO | the output capacitance, in Cp of the node the OTA drives | F | the output admittance above: CO = -Im(y_o) / w; `oint` copies the `ota` value | as IB |
| CI | the input capacitance, in Cp of the node the OTA senses; read for gm_i, which senses no node | F | ota.sp: AC at 1 MHz, v_d = 0: the imaginary part of the input current (through sense sources) over v_d, over w; `oint` from integ_ota.sp | as IB |
| `oout`: VO, REM_OTA, REM_DAMP | the output current beyond its linear part against the node's voltage, in o_bp and o_lp; gm1 and gm2 read the cell ota's column | V, A, A | ota.sp: DC sweep of the differential output voltage -1..1 V in 40 mV steps, input at rest, at 8 of the 21 IB; the current less its value at 0 V and less the slope through +-20 mV (`output_table`), interpolated between the two swept IB around IB(0.9 V) | one table at IB(0.9 V), for every V_C |
| `mp`: VP, R | r(V_P), MP in triode with the poly resistor across it, in series with each capacitor | V, Ohm | integ.sp: r of the fit of `c`, one row for each V_P | as `c` |

benches/model/biquad.sp and biquad_q.sp make no parameter: they are the transistors' side of the comparison.

## Records

The model's long records at tt and their check against the transistors are in doc/records/: model_tt.csv, and
model_vs_transistor.csv, which sets the model's THD and IM3 beside the transistors' at the same bandpass swing;
doc/records/README.md gives their columns and how they are made. `make records-transistor RUN='...'` runs the
ds_thd bench at three swings and the im3 bench at tt with `signoff sim` and writes the transistor points,
transistor_tt.csv. `make records-model RUN='...'` runs the model bench at tt for its parameter file, runs the
model in Icarus on one 1 MHz tone and on two tones over a sweep of amplitudes, writes model_tt.csv and
model_vs_transistor.csv, and draws doc/fig_thd.png and doc/fig_im3.png.
