CONFIG := signoff/ronquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all test check sweeps quad_density cases clean

all:
	signoff sim $(CONFIG) conv_gain --corner $(CORNER)

test:
	tclsh tests/all.tcl

check: test
	@echo "signoff/pending:"; cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

sweeps:
	mkdir -p build/sweeps
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > build/sweeps/.spiceinit
	cd build/sweeps && ngspice -b ../../benches/sweep_pfet.sp > sweep_pfet.log && ngspice -b ../../benches/sweep_nfet.sp > sweep_nfet.log
	@grep -h . build/sweeps/sweep_pfet.log build/sweeps/sweep_nfet.log | tail -n 80

quad_density:
	tclsh benches/quad_density.tcl

cases:
	tclsh tests/cases/make_cases.tcl

clean:
	rm -rf build
