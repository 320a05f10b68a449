DATASHEET_CONFIG := signoff/biquad.toml
DATASHEET_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

define datasheet_plots
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
	python3 tools/datasheet_plots.py --runs build/signoff --out doc
	python3 tools/records_plots.py
endef

# the datasheet's figures in doc/, from runs of the ds_ benches and the noise bench
.PHONY: datasheet datasheet-runs datasheet-plots datasheet-table
datasheet: datasheet-runs
	$(datasheet_plots)

# two simulations at a time: f0 against V_C at the five corners in one lane, the typical runs in the other
datasheet-runs: netlists layout
	@mkdir -p build/datasheet
	signoff sim $(DATASHEET_CONFIG) ds_f0_vc --corner $(DATASHEET_CORNERS) -j 1 > build/datasheet/f0_vc.log 2>&1 & f=$$!; \
	{ signoff sim $(DATASHEET_CONFIG) ds_response --corner tt -j 1 && \
	  signoff sim $(DATASHEET_CONFIG) ds_q_vp --corner tt -j 1 && \
	  signoff sim $(DATASHEET_CONFIG) noise --corner tt -j 1; } > build/datasheet/typical.log 2>&1; t=$$?; \
	wait $$f; f=$$?; cat build/datasheet/f0_vc.log build/datasheet/typical.log; \
	test $$f -eq 0 -a $$t -eq 0 || { echo "datasheet: a run failed (ds_f0_vc exit $$f, typical runs exit $$t)"; exit 1; }

# the figures from the runs already in build/signoff
datasheet-plots:
	$(datasheet_plots)

# the electrical characteristics from the last whole sign-off of both configurations: make datasheet-table RUN='...'
datasheet-table:
	@test -n "$(RUN)" || { echo "name the run: make datasheet-table RUN='...'"; exit 1; }
	python3 tools/datasheet_table.py doc/datasheet.md "$(RUN)" signoff/biquad.toml build/signoff/biquad/spec/values.csv \
	  signoff/integ.toml build/signoff/integ/spec/values.csv
