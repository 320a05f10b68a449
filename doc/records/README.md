# Records

transistor_tt.csv holds the transistor reference points against which the real-number model's long
records are checked at the typical corner: THD of a single 1 MHz tone at three bandpass swings, and the
third-order intermodulation of two tones at f0 - 20 kHz and f0 + 20 kHz with envelopes of 150 and 300 mVpp. Both
benches tune V_C for f0 = 1 MHz and V_P for Q = 10 first, and run the extracted integrator with the other
leaves from their schematics.

The file is generated, not edited. `make records-transistor RUN='...'` runs `signoff sim` on the
ds_thd bench at swings of 0.15, 0.3 and 0.6 V (`--at swing=...`) and on the ds_im3 bench at envelopes of
0.15 and 0.3 V (`--at envelope=...`), then tools/records_transistor.py reads the run folders
(build/signoff/biquad.sim.ds_thd and build/signoff/biquad.sim.ds_im3) and writes the file. The run column names the run given as RUN.

| column | meaning |
|---|---|
| record | thd (one tone, the ds_thd bench) or im3 (two tones, the ds_im3 bench, or the row's im3 bench at 300 mVpp) |
| amplitude_mvpp | the swing the bench aims at, differential at BP; the swing reached is the figure vbp_mvpp |
| figure | thd_pct or im3_dbc; vbp_mvpp, the swing reached; vin_mvpp, the differential input peak to peak (for im3, of the two tones' envelope); vc_v and vp_v, the tuned controls |
| value, unit | the figure as the bench printed it, to six digits |
| run | the run, as named on the command line |

Each tone is sized from the AC gain and scaled once by a first transient's swing, so an output that
compresses can stay a little short of the aim.

model_tt.csv and model_vs_transistor.csv are the model's long records at the typical corner and their check
against transistor_tt.csv; both are generated, not edited. `make records-model RUN='...'` runs the model bench
at tt with `signoff sim` for its parameter file, then tools/records_model.py runs the model in Icarus at the
V_C that gives it 1 MHz and the transistors' Q = 10 setting of V_P: a 1 MHz tone at 17 input amplitudes from
4 to 200 mVpp (THD and the gain's change from the smallest), and two tones at f0 - 20 kHz and f0 + 20 kHz at
9 amplitudes (IM3 over one beat period of 50 us). tools/records_plots.py then draws doc/fig_thd.png and
doc/fig_im3.png.

| column (model_tt.csv) | meaning |
|---|---|
| record | setting (the V_C, V_P, f0 and Q of the runs), thd, im3, or p1db (the 1 dB compression point of the thd sweep: where the gain first falls 1 dB below the smallest tone's, after any rise, interpolated in dB against log input) |
| input_mvpp | the differential input, peak to peak (for im3, of the two tones' envelope) |
| vbp_mvpp | the bandpass swing reached, differential peak to peak |
| figure, value, unit | thd_pct, compression_db (the gain against the smallest tone's, negative when it compresses) or im3_dbc |
| run | the run, as named on the command line |

model_vs_transistor.csv reads the model's THD and IM3 at each transistor point's bandpass swing, on a log scale
between the two nearest records, and gives how far apart they are in dB (a ratio of THDs, a difference of
IM3s; positive when the model reads higher), and whether that is within 3 dB.

mc_ss_cold.csv is a long mismatch record of the mc bench at ss_cold (1.62 V, slow, -20 C) on the schematic
transistors, with V_P at its published value: 200 samples with fixed seeds, the seed being the sample's number,
so samples 1 to 30 are those of the sign-off. It is generated, not edited. `make records-mc RUN='...'` runs
`signoff sim signoff/biquad.toml mc --corner ss_cold --samples 200` with MC_JOBS runs at a time (4 by default),
then tools/mc_record.py reads each sample's q from its run.log and its offsets from its post.log, and writes a
row a sample under comment lines that name the command and the run and summarise it. A sample that is missing
or printed no readable figure stops the generator.

| column (mc_ss_cold.csv) | meaning |
|---|---|
| sample | the mismatch sample, 1 to 200 |
| q | Q of the last step of the f0 search, at the published V_P |
| offset_bp_mv, offset_lp_mv | the untrimmed differential output offsets, signed |
| offset_mv | the larger magnitude of the two |

The summary gives the count of samples whose offset_mv is over the sign-off's bound (the max of its offset row
in signoff/biquad.limits.toml), the worst offset and its sample, the mean and standard deviation (n - 1) of the
BP and LP offsets, and the least and greatest Q. It records the spread and gives no verdict.
