MODEL_SOURCES := model/biquad_rnm.sv
VERILATOR_MODEL := verilator --binary --timing --no-sched-zero-delay -Wall -j 1

# each file that must stop the model, with a word of the message it must stop with
MODEL_BAD := garbled:unreadable unknown:unknown missing:missing unsorted:ascending short:rows columns:takes uneven:evenly

# the model bench's driver, and the testbench, each in icarus and verilator
.PHONY: model model-test records-model
model: build/model/run_rnm.vvp build/model/verilator/run_rnm

build/model/run_rnm.vvp build/model/tb_biquad_rnm.vvp: build/model/%.vvp: model/%.sv $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -Wall -s $* -o $@ $^

build/model/verilator/run_rnm build/model/verilator/tb_biquad_rnm: build/model/verilator/%: model/%.sv $(MODEL_SOURCES)
	@mkdir -p build/model/verilator
	$(VERILATOR_MODEL) --top-module $* -Mdir build/model/verilator/$*.obj -o ../$* $^ \
	  > build/model/verilator/$*.log 2>&1 || { cat build/model/verilator/$*.log; exit 1; }

# the testbench runs from the project root, where its parameter files are
model-test: build/model/tb_biquad_rnm.vvp build/model/verilator/tb_biquad_rnm build/model/run_rnm.vvp build/model/verilator/run_rnm
	vvp -n build/model/tb_biquad_rnm.vvp > build/model/tb_icarus.log 2>&1; s=$$?; \
	  grep -E '^(PASS|FAIL|model-test)' build/model/tb_icarus.log | sed 's/^/icarus: /'; \
	  test $$s -eq 0 && grep -qx 'model-test: PASS' build/model/tb_icarus.log || { tail -n 5 build/model/tb_icarus.log; exit 1; }
	build/model/verilator/tb_biquad_rnm > build/model/tb_verilator.log 2>&1; s=$$?; \
	  grep -E '^(PASS|FAIL|model-test)' build/model/tb_verilator.log | sed 's/^/verilator: /'; \
	  test $$s -eq 0 && grep -qx 'model-test: PASS' build/model/tb_verilator.log || { tail -n 5 build/model/tb_verilator.log; exit 1; }
	@for bad in $(MODEL_BAD); do f=tests/cases/model_$${bad%%:*}.par; w=$${bad#*:}; \
	  for sim in icarus verilator; do \
	    if [ $$sim = icarus ]; then run="vvp -n build/model/run_rnm.vvp"; else run=build/model/verilator/run_rnm; fi; \
	    if $$run +params=$$f +vc=0.8 +vp=1 +mode=silent +tstop=1e-8 +out=build/model/bad.txt > build/model/bad.log 2>&1; then \
	      echo "FAIL $$sim: $$f was accepted"; exit 1; fi; \
	    m=$$(grep -m 1 "biquad_rnm: $$f" build/model/bad.log); \
	    case "$$m" in *"$$w"*) echo "PASS $$sim: stopped at $${m##*biquad_rnm: }";; \
	      *) echo "FAIL $$sim: $$f did not stop on '$$w'"; cat build/model/bad.log; exit 1;; esac; \
	  done; done
	@echo "model-test: PASS (icarus, verilator, $(words $(MODEL_BAD)) bad parameter files)"

# the model's long records at tt, from a model bench run's parameters, checked against the transistor records,
# and their two figures: make records-model RUN='...'; signoff sim exits 1 where a row misses, which is let through
records-model: netlists layout
	@test -n "$(RUN)" || { echo "name the run: make records-model RUN='...'"; exit 1; }
	rm -rf build/signoff/biquad.sim.model build/records
	signoff sim signoff/biquad.toml model --corner tt || test $$? -eq 1
	python3 tools/records_model.py --params build/signoff/biquad.sim.model/spec/model/tt/model.par \
	  --transistor doc/records/transistor_tt.csv --folder build/records --out doc/records/model_tt.csv \
	  --compare doc/records/model_vs_transistor.csv --run "$(RUN)"
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
	python3 tools/records_plots.py
