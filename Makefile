CONFIG := signoff/ronquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

RECORDS_OUT ?= build/records
BLOCKS := core ref bias cmfb rfin loin
LAYOUTS := $(foreach block,$(BLOCKS),build/layout/ronquad_$(block).gds)

.PHONY: all test layout parasitics check sweeps quad_density crossings records records_transistors records_model records_wakeup datasheet characteristics cases clean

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

# the configurations run side by side, the mixer's own first on four cores, each block's on one
JOBS_ronquad := 4
JOBS_ronquad_bias := 1
check: test layout
	@echo "signoff/pending:"; cat signoff/pending
	@mkdir -p build/check; \
	started=""; \
	for config in signoff/ronquad.toml $(filter-out signoff/ronquad.toml,$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		case $$name in ronquad) jobs=$(JOBS_ronquad);; ronquad_bias) jobs=$(JOBS_ronquad_bias);; *) jobs=1;; esac; \
		signoff run -j $$jobs $$config > build/check/$$name.log 2>&1 & \
		started="$$started $$!:$$name"; \
	done; \
	failed=""; \
	for entry in $$started; do \
		wait $${entry%%:*} || failed="$$failed $${entry#*:}"; \
	done; \
	for entry in $$started; do \
		echo; echo "signoff run signoff/$${entry#*:}.toml"; cat build/check/$${entry#*:}.log; \
	done; \
	echo; for entry in $$started; do \
		echo "$${entry#*:}: $$(tail -n 1 build/check/$${entry#*:}.log)"; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

sweeps:
	mkdir -p build/sweeps
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > build/sweeps/.spiceinit
	cd build/sweeps && ngspice -b ../../benches/sweep_pfet.sp > sweep_pfet.log && ngspice -b ../../benches/sweep_nfet.sp > sweep_nfet.log
	@grep -h . build/sweeps/sweep_pfet.log build/sweeps/sweep_nfet.log | tail -n 80

quad_density: $(LAYOUTS)
	tclsh benches/quad_density.tcl

# outside CI, about 20 minutes on three cores
crossings: $(LAYOUTS)
	tclsh crossings/run.tcl

# outside CI, three simulations at a time: about 9, 11 and 6 minutes
records: records_transistors records_model records_wakeup

records_transistors: $(LAYOUTS)
	tclsh records/run.tcl -out $(RECORDS_OUT) transistors

records_model: $(LAYOUTS)
	tclsh records/run.tcl -out $(RECORDS_OUT) model

records_wakeup: $(LAYOUTS)
	tclsh records/run.tcl -out $(RECORDS_OUT) wakeup

datasheet: $(LAYOUTS)
	command -v gnuplot > /dev/null || apt-get install -y gnuplot-nox
	tclsh doc/plots.tcl

# the datasheet's electrical characteristics from a finished make check in RUN
characteristics:
	test -n "$(RUN)" && test -n "$(LABEL)"
	tclsh doc/characteristics.tcl $(RUN) "$(LABEL)"

cases:
	tclsh tests/cases/make_cases.tcl

clean:
	rm -rf build
