# ardentbiquad build: xschem leaves -> SPICE netlists in build/cells/, then sign-off.
# Every target runs from the project's root.
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := ota ota_damp cmfb bias sf
NETLISTS := $(LEAVES:%=build/cells/%.spice)

.PHONY: all netlists clean blocks
all: netlists

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME (CI runs with an empty HOME); undo in memory lets many runs start at once.
# xschem comments out the top cell's .subckt and .ends lines; the copy in build/cells/ has them back,
# without the final .end, so that decks and higher levels can include it.
build/cells/%.spice: cells/%.sch
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/xschem build/cells "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@grep -q '^\*\*\.subckt $* ' build/xschem/$*.spice || { echo "netlist of $* is missing or has no subcircuit"; exit 1; }
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice > $@

# The kit's models for the block benches, by process section (tt, ss, ff): one .lib line on $PDK_ROOT.
build/models/%.spice:
	@mkdir -p build/models
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $*" > $@

# The leaves' own benches at tt (not part of the sign-off; their figures are the designers'), logs in build/blocks/.
blocks: netlists build/models/tt.spice
	@mkdir -p build/blocks
	for b in ota cmfb bias sf; do ngspice -b benches/blocks/$$b.sp > build/blocks/$$b.log 2>&1 || exit 1; grep -E '^[a-z][a-z0-9_]* += ' build/blocks/$$b.log | sed "s/^/$$b: /"; done

clean:
	rm -rf build

# ---- the two commands of README.md ----
# The main job at the typical corner: the whole circuit from a supply ramp, ringing at the published V_C, V_P.
.PHONY: typical test check
typical: netlists
	signoff sim signoff/biquad.toml nominal --corner tt

# The tests: the measurement code's own tests, then the whole sign-off; prints signoff/pending and fails
# unless the verdict is SIGNOFF PASS or SIGNOFF OPEN (all that fails is on the pending list).
test: netlists
	python3 -m pytest -q tests
	@mkdir -p build
	signoff run signoff/biquad.toml | tee build/signoff.log
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off failed: $$(tail -n 1 build/signoff.log)"; exit 1; }

# the drawn integrator: magic draws build/layout/integ.gds (and .mag) from layout/integ.tcl
.PHONY: layout lvs-netlists layout-png
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/integ.gds lvs-netlists
build/layout/integ.gds: layout/integ.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integ.tcl > build/layout/magic.log 2>&1 < /dev/null || { tail -n 20 build/layout/magic.log; exit 1; }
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
build/lvs/integ.spice: spice/integ.spice build/lvs/ota.spice build/lvs/cmfb.spice
	{ cat build/lvs/ota.spice build/lvs/cmfb.spice; sed -e '/^cw_/d' -e '/^\* estimated wiring/d' spice/integ.spice; } > $@

# the layout picture committed in doc/, from the gds
layout-png: build/layout/integ.gds
	$(PYTHON_EXE) tools/layout_png.py build/layout/integ.gds doc/integ_layout.png 900
