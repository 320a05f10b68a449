# ardentbiquad build: xschem leaves -> SPICE netlists in build/cells/, then sign-off.
# Every target runs from the project's root.
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := ota ota_damp cmfb bias sf
NETLISTS := $(LEAVES:%=build/cells/%.spice)

.PHONY: all netlists clean blocks
all: netlists

netlists: $(NETLISTS) build/spice/biquad_sch.spice

# the mismatch rows stay on the schematic integrator once integ is drawn: a copy of biquad on a copy of
# integ under names that are not listed cells, so the sign-off does not swap in the extracted one
build/spice/integ_sch.spice: spice/integ.spice
	@mkdir -p build/spice
	sed -e 's/^\.subckt integ /.subckt integ_sch /' -e 's/^\.ends integ$$/.ends integ_sch/' $< > $@
build/spice/biquad_sch.spice: spice/biquad.spice build/spice/integ_sch.spice
	{ echo '.include integ_sch.spice'; sed -e '/^\.include /d' -e 's/^\(\.subckt\|\.ends\) \(biquad\|biquad_core\)\b/\1 \2_sch/' \
	  -e 's/ biquad_core$$/ biquad_core_sch/' -e 's/ integ$$/ integ_sch/' $<; } > $@
	@test $$(grep -c 'integ_sch$$' $@) -eq 2 || { echo "$@: expected two integ_sch instances"; exit 1; }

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
