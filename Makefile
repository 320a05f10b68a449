SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := ota ota_damp cmfb bias sf
NETLISTS := $(LEAVES:%=build/cells/%.spice)

.PHONY: all netlists clean blocks
all: netlists

netlists: $(NETLISTS) build/spice/biquad_sch.spice build/sim/integ.spice

# integ on the leaves' netlists with their estimated wiring, for schematic runs
build/sim/integ.spice: spice/integ.spice build/cells/ota.spice build/cells/cmfb.spice
	@mkdir -p build/sim
	cat build/cells/ota.spice build/cells/cmfb.spice $< > $@

# the mismatch rows stay on the schematic integrator once integ is drawn: a copy of biquad on a copy of
# integ under names that are not listed cells, so the sign-off does not swap in the extracted one
build/spice/integ_sch.spice: spice/integ.spice
	@mkdir -p build/spice
	sed -e 's/^\.subckt integ /.subckt integ_sch /' -e 's/^\.ends integ$$/.ends integ_sch/' $< > $@
build/spice/biquad_sch.spice: spice/biquad.spice build/spice/integ_sch.spice
	{ echo '.include integ_sch.spice'; sed -e '/^\.include /d' -e 's/^\(\.subckt\|\.ends\) \(biquad\|biquad_core\)\b/\1 \2_sch/' \
	  -e 's/ biquad_core$$/ biquad_core_sch/' -e 's/ integ$$/ integ_sch/' $<; } > $@
	@test $$(grep -c 'integ_sch$$' $@) -eq 2 || { echo "$@: expected two integ_sch instances"; exit 1; }

# xschem needs a .xschem folder in HOME, and undo in memory when many runs start at once; it comments out
# the top cell's .subckt and .ends, which the copy in build/cells/ has back, without the final .end
build/cells/%.spice: cells/%.sch
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/xschem build/cells "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@grep -q '^\*\*\.subckt $* ' build/xschem/$*.spice || { echo "netlist of $* is missing or has no subcircuit"; exit 1; }
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice > $@

# the kit's models for the block benches, by process section
build/models/%.spice:
	@mkdir -p build/models
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $*" > $@

# the leaves' own benches at tt, outside the sign-off
blocks: netlists build/models/tt.spice
	@mkdir -p build/blocks
	for b in ota cmfb bias sf; do ngspice -b benches/blocks/$$b.sp > build/blocks/$$b.log 2>&1 || exit 1; grep -E '^[a-z][a-z0-9_]* += ' build/blocks/$$b.log | sed "s/^/$$b: /"; done

clean:
	rm -rf build

# the main job at tt
.PHONY: typical test check
typical: netlists layout
	signoff sim signoff/biquad.toml nominal --corner tt

# the tests, then the whole sign-off of both configurations and the model's testbench, side by side; only
# SIGNOFF PASS is signed off, OPEN means all that fails is pending
test: netlists layout
	python3 -m pytest -q tests
	@mkdir -p build
	$(MAKE) -s model-test > build/model_test.log 2>&1 & m=$$!; \
	signoff run signoff/integ.toml > build/signoff_integ.log 2>&1 & i=$$!; \
	signoff run signoff/biquad.toml > build/signoff.log 2>&1; b=$$?; wait $$i; n=$$?; wait $$m; t=$$?; \
	cat build/model_test.log build/signoff_integ.log build/signoff.log; \
	echo "exit codes: model-test $$t, integ $$n, biquad $$b"; test $$t -eq 0
	@echo "signoff/pending: not met or not built yet"
	@cat signoff/pending
	@for log in build/signoff_integ.log build/signoff.log; do \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off failed: $$log: $$(tail -n 1 $$log)"; exit 1; }; done

# the drawn integrator: magic draws build/layout/integ.gds (and .mag) from layout/integ.tcl
.PHONY: layout lvs-netlists layout-png
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/integ.gds lvs-netlists
build/layout/integ.gds: layout/integ.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integ.tcl > build/layout/magic.log 2>&1 < /dev/null || { tail -n 20 build/layout/magic.log; exit 1; }
	@! grep -A 3 '^Error parsing' build/layout/magic.log || { rm -f $@; exit 1; }
	@test -s $@ || { tail -n 20 build/layout/magic.log; echo "magic wrote no $@"; exit 1; }

# the netlist that lvs compares with the layout: spice/integ.spice without its estimated wiring, and ota and
# cmfb netlisted with lvs_ignore set, which drops estimated wiring capacitors drawn in the schematics
lvs-netlists: build/lvs/integ.spice
build/lvs/%.spice: cells/%.sch
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/xschem_lvs build/lvs "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_ignore 1' -o build/xschem_lvs $<
	@grep -q '^\*\*\.subckt $* ' build/xschem_lvs/$*.spice || { echo "netlist of $* is missing or has no subcircuit"; exit 1; }
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem_lvs/$*.spice > $@
# the layout's dummies that are not shorted (layout/dummies.spice) go into the ota before its .ends
build/lvs/integ.spice: spice/integ.spice build/lvs/ota.spice build/lvs/cmfb.spice layout/dummies.spice
	@test "$$(tail -n 1 build/lvs/ota.spice)" = ".ends" || { echo "build/lvs/ota.spice does not end in .ends"; exit 1; }
	{ sed '$$d' build/lvs/ota.spice; cat layout/dummies.spice; echo .ends; cat build/lvs/cmfb.spice; \
	  sed -e '/^cw_/d' -e '/^\* estimated wiring/d' spice/integ.spice; } > $@

# the layout picture committed in doc/, from the gds
layout-png: build/layout/integ.gds
	$(PYTHON_EXE) tools/layout_png.py build/layout/integ.gds doc/integ_layout.png 900

include model/Makefile.inc
include doc/datasheet.mk
include tools/results.mk
