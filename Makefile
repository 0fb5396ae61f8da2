# Tabnix build

export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bootstrap cdac bp_driver comparator sa_latch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/cosim/sar_ctrl_cosim.so
MODEL := build/model/obj_dir/model_top
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists cosim model layout run test pytest signoff crossings plots clean decision_sweep
all: netlists cosim model layout

# a drawn block: Magic runs its script in build/layout. A Tcl error leaves Magic running on,
# so the log decides; each layout/*.mk adds its block's prerequisites and appends to LAYOUTS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS :=

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null
	@if grep -q -i 'error' build/layout/$*.log || ! test -f $@; then \
	  grep -i -B2 -A2 'error' build/layout/$*.log; rm -f $@; \
	  echo "magic did not draw $@ (build/layout/$*.log)"; exit 1; fi
	@grep -E '^(margin|unit|ring|array)' build/layout/$*.log || true

include $(wildcard layout/*.mk)
layout: $(LAYOUTS)

netlists: $(NETLISTS)

cosim: $(COSIM)

# netlist one leaf cell as a subcircuit, with its sub-schematics
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# regenerate the array schematic from its generator
xschem/cdac.sch: xschem/cdac_gen.py
	python3 xschem/cdac_gen.py

# Verilator library for d_cosim; vlnggen names it after its first .v argument
$(COSIM): rtl/sar_ctrl.sv rtl/clock_gate.sv rtl/sar_ctrl_cosim.sv
	@mkdir -p build/cosim
	cp rtl/sar_ctrl_cosim.sv build/cosim/sar_ctrl_cosim.v
	cd build/cosim && ngspice vlnggen sar_ctrl_cosim.v ../../rtl/clock_gate.sv ../../rtl/sar_ctrl.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f $@ || { echo "vlnggen made no $@"; exit 1; }

# the real-number model converter: sar_ctrl around the model of the analog top
model: $(MODEL)

$(MODEL): rtl/sar_ctrl.sv rtl/clock_gate.sv model/tabnix_model.sv model/model_top.sv
	@mkdir -p build/model
	cd build/model && verilator --binary --timing -O3 -Wno-fatal -Wno-lint -Wno-style \
	  --top-module model_top -o model_top ../../rtl/clock_gate.sv ../../rtl/sar_ctrl.sv \
	  ../../model/tabnix_model.sv ../../model/model_top.sv > verilator.log 2>&1 || { cat verilator.log; exit 1; }

# eight levels at typical on transistors, the drawn blocks extracted; the nominal devices only
run: all
	python3 -m tabnix.run --corner tt

# CI: measurements, then every sign-off configuration
test: all pytest signoff

pytest:
	python3 -m pytest -q tests

# every configuration at once: the short block configurations fill the cores that the
# converter's longest runs leave idle; each log is printed whole once all have ended
signoff: all
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/signoff-$$name.log; \
	  test "$$(cat build/signoff-$$name.status)" = 0 || status=1; \
	done; exit $$status

clean:
	rm -rf build

# shortest block benches at the crossings of the ranges, outside CI
crossings: all
	python3 -m tabnix.crossings

# the decision time from 1 uV to 100 mV at typical, outside CI: the datasheet's curve
decision_sweep: all
	signoff sim signoff/tabnix.toml decision_sweep --corner tt

# comparator runs outside CI: the dummies' width sweep, neutralized, bare and same-side,
# the drawn junctions' stand-in and the offset over 40 samples; tables in build/comparator,
# docs/comparator_runs.md
.PHONY: comparator_runs
comparator_runs: netlists layout
	python3 -m tabnix.cmp_runs all

# datasheet plots and tables from the last sign-off run
plots:
	python3 docs/plots.py
	python3 docs/results.py > docs/results.md
	python3 docs/results.py --datasheet
