CORNER ?= tt
RECORD_SWINGS ?= 0.15,0.3,0.6
RECORD_ENVELOPES ?= 0.15,0.3
MC_SAMPLES ?= 200
MC_JOBS ?= 4
MC_SIM = signoff sim signoff/biquad.toml mc --corner ss_cold --samples $(MC_SAMPLES)

.PHONY: readme integ-sim records-transistor records-mc

# the readme's results table from the last whole sign-off: make readme RUN='closing run 4 of issue 7'
readme:
	@test -n "$(RUN)" || { echo "name the run: make readme RUN='...'"; exit 1; }
	python3 tools/results.py signoff/biquad.toml build/signoff/biquad/spec/table.md README.md "$(RUN)"

# one bench at one corner while designing: make sim-thd CORNER=ss_cold, or AT=vdd=1.7 for --at
sim-%: netlists layout
	signoff sim signoff/biquad.toml $* --corner $(CORNER) $(if $(AT),--at $(AT))

integ-sim: layout
	signoff sim signoff/integ.toml integ --corner $(CORNER)

# transistor reference points for the model's records, at tt: make records-transistor RUN='...'
# signoff sim exits 1 when a row misses its limit (im3 does at tt), a verdict that is not the record's,
# so exit 1 is let through and the generator checks that every run printed its figures; exit 2 is an error
records-transistor: netlists layout
	@test -n "$(RUN)" || { echo "name the run: make records-transistor RUN='...'"; exit 1; }
	rm -rf build/signoff/biquad.sim.ds_thd build/signoff/biquad.sim.ds_im3
	signoff sim signoff/biquad.toml ds_thd --corner tt --at swing=$(RECORD_SWINGS) -j 2 || test $$? -eq 1
	signoff sim signoff/biquad.toml ds_im3 --corner tt --at envelope=$(RECORD_ENVELOPES) -j 2 || test $$? -eq 1
	python3 tools/records_transistor.py --corner tt --run "$(RUN)" --out doc/records/transistor_tt.csv \
	  build/signoff/biquad.sim.ds_thd build/signoff/biquad.sim.ds_im3

# the long mismatch record of Q and the untrimmed offset at ss_cold, outside CI: make records-mc RUN='...' MC_JOBS=4
# signoff sim exits 1 when a sample misses a row, which the record counts and does not judge, so exit 1 is
# let through and the generator checks that every sample printed its figures; exit 2 is an error
records-mc: netlists layout
	@test -n "$(RUN)" || { echo "name the run: make records-mc RUN='...'"; exit 1; }
	rm -rf build/signoff/biquad.sim.mc
	$(MC_SIM) -j $(MC_JOBS) || test $$? -eq 1
	python3 tools/mc_record.py --corner ss_cold --samples $(MC_SAMPLES) --limits signoff/biquad.limits.toml \
	  --command '$(MC_SIM)' --run "$(RUN)" --out doc/records/mc_ss_cold.csv build/signoff/biquad.sim.mc
