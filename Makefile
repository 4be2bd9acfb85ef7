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

layout: $(LAYOUTS)

# each block's gds is built by its own script
build/layout/ronquad_%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || (tail -n 20 build/layout/$*.log; exit 1)
	grep -q '^magic drc: 0 errors' build/layout/$*.log || (grep '^magic drc' build/layout/$*.log; exit 1)
	test -s $@

# wiring capacitance of the core's critical nets, from its extraction
parasitics: $(LAYOUTS)
	signoff extract signoff/ronquad_core.toml ronquad_ref ronquad_bias ronquad_cmfb ronquad_rfin ronquad_loin ronquad_core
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

# longest first: the mixer's own, any configuration not named here, then the
# blocks by their time in CI; check.tcl keeps to nproc ngspice processes
CHECK_ORDER := ronquad ronquad_macro ronquad_bias ronquad_core ronquad_rfin ronquad_loin ronquad_ref ronquad_cmfb
CHECK_KNOWN := $(foreach name,$(CHECK_ORDER),$(filter signoff/$(name).toml,$(CONFIGS)))
CHECK_CONFIGS := $(filter signoff/ronquad.toml,$(CHECK_KNOWN)) $(filter-out $(CHECK_KNOWN),$(CONFIGS)) $(filter-out signoff/ronquad.toml,$(CHECK_KNOWN))

check: test layout
	@echo "signoff/pending:"; cat signoff/pending
	@tclsh check.tcl $(CHECK_CONFIGS)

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
