CORNER ?= tt
RECORD_SWINGS ?= 0.15,0.3,0.6
RECORD_ENVELOPES ?= 0.15,0.3

.PHONY: readme integ-sim records-transistor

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
