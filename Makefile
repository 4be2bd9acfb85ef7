CONFIG := signoff/ronquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

RECORDS_OUT ?= build/records
# ngspice processes at once for make crossings and make records; a model bench run counts two
JOBS ?= 3
BLOCKS := core ref bias cmfb rfin loin
LAYOUTS := $(foreach block,$(BLOCKS),build/layout/ronquad_$(block).gds)

.PHONY: all test layout parasitics passives support_gain check sweeps quad_density crossings injection noise_split records records_transistors records_model records_two_tone records_wakeup records_iq datasheet characteristics cases clean

all: $(LAYOUTS)
	signoff sim $(CONFIG) conv_gain --corner $(CORNER)

test:
	tclsh tests/all.tcl

layout: $(LAYOUTS) build/layout/ronquad.gds build/layout/ronquad.lef

# each block's gds is built by its own script
build/layout/ronquad_%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || (tail -n 20 build/layout/$*.log; exit 1)
	grep -q '^magic drc: 0 errors' build/layout/$*.log || (grep '^magic drc' build/layout/$*.log; exit 1)
	test -s $@

# the macro from the six block layouts, with its abstract beside it
build/layout/ronquad.gds build/layout/ronquad.lef &: layout/macro.tcl layout/draw.tcl $(LAYOUTS)
	mkdir -p build/layout
	rm -f build/layout/ronquad.gds build/layout/ronquad.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/macro.log 2>&1 || (tail -n 20 build/layout/macro.log; exit 1)
	grep -q '^magic drc: 0 errors' build/layout/macro.log || (grep '^magic drc' build/layout/macro.log; exit 1)
	test -s build/layout/ronquad.gds && test -s build/layout/ronquad.lef

# wiring capacitance of each block's critical nets from its own extraction,
# then the macro's lines and the coupling between every two rf, lo and if nets
MACRO_LINES := rf_p rf_n lo_p lo_n if_p if_n
MACRO_PAIRS := $(shell set -- $(MACRO_LINES); for a; do shift; for b; do echo $$a:$$b; done; done)
parasitics: $(LAYOUTS) build/layout/ronquad.gds
	signoff extract signoff/ronquad_core.toml ronquad_ref ronquad_bias ronquad_cmfb ronquad_rfin ronquad_loin ronquad_core
	signoff extract signoff/ronquad_macro.toml ronquad
	@echo "ronquad_core:"
	@tclsh meas/net_caps.tcl build/extracted/ronquad_core.spice fold_p fold_n if_p if_n lg_p lg_n g_p g_n vbp vsink
	@echo "ronquad_ref:"
	@tclsh meas/net_caps.tcl build/extracted/ronquad_ref.spice vbn
	@echo "ronquad_bias:"
	@tclsh meas/net_caps.tcl build/extracted/ronquad_bias.spice vbn vbp vcm_rf vcm_lo vbn_cm
	@echo "ronquad_cmfb:"
	@tclsh meas/net_caps.tcl build/extracted/ronquad_cmfb.spice vsink vcm
	@echo "ronquad_rfin:"
	@tclsh meas/net_caps.tcl build/extracted/ronquad_rfin.spice g_p g_n vcm_rf
	@echo "ronquad_loin:"
	@tclsh meas/net_caps.tcl build/extracted/ronquad_loin.spice lg_p lg_n vcm_lo
	@echo "ronquad:"
	@tclsh meas/net_caps.tcl build/extracted/ronquad.spice $(MACRO_LINES) g_p g_n lg_p lg_n g_p:g_n lg_p:lg_n $(MACRO_PAIRS)

# res_high_po strips and mim units at tt, on the library that signoff simulates (combined) and on
# the kit's older ngspice one, where the width-specific resistor models are fitted apart
passives:
	@grep -ho 'sky130_fd_pr__res_high_po_[0-9p]* l=[0-9.]*' cells/*.spice | sort -u | while read -r size; do \
		grep -qwF "$$size" benches/passives.sp || { echo "benches/passives.sp has no row for $$size"; exit 1; }; \
	done
	@for library in combined ngspice; do \
		folder=build/passives/$$library; \
		mkdir -p $$folder; \
		printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $$folder/.spiceinit; \
		echo ".lib $(PDK_ROOT)/sky130A/libs.tech/$$library/sky130.lib.spice tt" > $$folder/kit.spice; \
		(cd $$folder && ngspice -b ../../../benches/passives.sp > run.log 2>&1) || { tail -n 20 $$folder/run.log; exit 1; }; \
		grep -E '^(resistor \w+( [-+0-9.eE]+){3}|capacitor \w+ [-+0-9.eE]+)$$' $$folder/run.log > $$folder/table.txt; \
		test $$(wc -l < $$folder/table.txt) -eq 29 || { echo "$$library: a row is missing"; tail -n 20 $$folder/run.log; exit 1; }; \
		echo "$$library (ohm or pF, width-specific, generic, difference in %):"; cat $$folder/table.txt; \
	done

# gain at tt with the five support blocks as schematics and the core extracted, against every
# block extracted, both runs side by side, outside CI
# flo is set to the deck's own 2.4 GHz so that the 2.3 and 2.5 GHz rows do not run as well
support_gain: $(LAYOUTS)
	@mkdir -p build/support_gain
	@signoff sim -j 1 benches/support_schematic.toml conv_gain --corner tt --at flo=2.4e9 --out build/support_gain/schematic > build/support_gain/schematic.log 2>&1 & \
	schematic=$$!; \
	signoff sim -j 1 signoff/ronquad.toml conv_gain --corner tt --at flo=2.4e9 --out build/support_gain/extracted > build/support_gain/extracted.log 2>&1 & \
	extracted=$$!; \
	failed=""; \
	wait $$schematic || failed=" schematic"; \
	wait $$extracted || failed="$$failed extracted"; \
	cat build/support_gain/schematic.log build/support_gain/extracted.log; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi; \
	tclsh meas/gain_match.tcl 0.3 build/support_gain/schematic.log build/support_gain/extracted.log

# signoff run on each configuration in signoff/, longest first: the mixer's own,
# any configuration not named here, then the others by their time in CI;
# signoff/check.tcl keeps to nproc ngspice processes
CHECK_ORDER := ronquad ronquad_iq ronquad_macro ronquad_bias ronquad_core ronquad_rfin ronquad_loin ronquad_ref ronquad_cmfb
CHECK_KNOWN := $(foreach name,$(CHECK_ORDER),$(filter signoff/$(name).toml,$(CONFIGS)))
CHECK_CONFIGS := $(filter signoff/ronquad.toml,$(CHECK_KNOWN)) $(filter-out $(CHECK_KNOWN),$(CONFIGS)) $(filter-out signoff/ronquad.toml,$(CHECK_KNOWN))

check: test layout
	@echo "signoff/pending:"; cat signoff/pending
	@tclsh signoff/check.tcl $(CHECK_CONFIGS)

sweeps:
	mkdir -p build/sweeps
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > build/sweeps/.spiceinit
	cd build/sweeps && ngspice -b ../../benches/sweep_pfet.sp > sweep_pfet.log && ngspice -b ../../benches/sweep_nfet.sp > sweep_nfet.log
	@grep -h . build/sweeps/sweep_pfet.log build/sweeps/sweep_nfet.log | tail -n 80

quad_density: $(LAYOUTS)
	tclsh benches/quad_density.tcl

# outside CI, each bench at the five crossed conditions as one signoff sim call, about 22 minutes with JOBS=3
crossings: $(LAYOUTS)
	tclsh crossings/run.tcl -jobs $(JOBS)

# test currents into fold_p with the lo switching, against the frozen quad,
# outside CI, about 2 minutes a corner
injection: $(LAYOUTS)
	signoff sim -j 1 benches/injection.toml injection --corner $(CORNER) --out build/injection/$(CORNER)

# frozen-quad noise by device group on the schematic, whose names it needs, outside CI
noise_split:
	signoff sim -j 1 benches/noise_split.toml noise_split --corner $(CORNER) --schematic --out build/noise_split/$(CORNER)

# outside CI, each sweep one signoff sim call; with JOBS=3, records_transistors took 5.6 min and
# records_wakeup 2.6 min (records/README.md gives each target's time from its records)
records: records_transistors records_model records_two_tone records_wakeup records_iq

records_transistors: build/layout/ronquad.gds
	tclsh records/run.tcl -jobs $(JOBS) -out $(RECORDS_OUT) transistors

records_model: $(LAYOUTS)
	tclsh records/run.tcl -jobs $(JOBS) -out $(RECORDS_OUT) model

records_two_tone: build/layout/ronquad.gds
	tclsh records/run.tcl -jobs $(JOBS) -out $(RECORDS_OUT) two_tone

records_wakeup: build/layout/ronquad.gds
	tclsh records/run.tcl -jobs $(JOBS) -out $(RECORDS_OUT) wakeup

# the quadrature mode at tt against RF frequency and over 30 mismatch samples
records_iq: $(LAYOUTS)
	tclsh records/run.tcl -jobs $(JOBS) -out $(RECORDS_OUT) iq

datasheet: $(LAYOUTS) build/layout/ronquad.gds
	command -v gnuplot > /dev/null || apt-get install -y gnuplot-nox
	tclsh doc/plots.tcl $(PLOTS)

# the datasheet's electrical characteristics from a finished make check in RUN
characteristics:
	test -n "$(RUN)" && test -n "$(LABEL)"
	tclsh doc/characteristics.tcl $(RUN) "$(LABEL)"

cases:
	tclsh tests/cases/make_cases.tcl

clean:
	rm -rf build
