# notch-stripe build, simulation and test targets

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := ns_dcs3 ns_sample ns_preamp ns_latch ns_bias ns_lvlsh ns_clkdrv
NETLISTS := $(CELLS:%=build/cells/%.spice)
DRAWN    := ns_switch6 ns_column
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CTRL_SRC := rtl/ns_ctrl.sv rtl/ns_ctrl_cosim.sv
CONFIGS  := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout ctrl logic flow sim test pytest signoff times pending crossings mismatch clean

all: netlists layout ctrl

netlists: $(NETLISTS) $(DRAWN:%=build/cells/%.spice)

layout: $(DRAWN:%=build/layout/%.gds) build/drawn/ns_column.spice

# Netlist one leaf cell as a subcircuit, ports in pin order
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# Schematic of a drawn level: its leaves' netlists and its own SPICE
build/cells/ns_switch6.spice: build/cells/ns_dcs3.spice spice/ns_switch6.sp
	cat $^ > $@

build/cells/ns_column.spice: build/cells/ns_sample.spice build/cells/ns_preamp.spice \
  build/cells/ns_latch.spice spice/ns_column.sp
	cat $^ > $@

# Draw a block from its Magic script
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "no layout in $@"; exit 1; }

# Own extraction of the column: the sign-off command's, with the drawn junctions of the devices
# whose drain and source share a net, for which Magic gives the net's whole Metal1
build/drawn/ns_column.spice: build/layout/ns_column.gds build/cells/ns_column.spice \
  scripts/own_extraction.py signoff/ns_column.toml
	$(PYTHON) scripts/own_extraction.py ns_column

ctrl: build/ctrl/ns_ctrl_cosim.vvp

# Icarus image that d_cosim loads
build/ctrl/ns_ctrl_cosim.vvp: $(CTRL_SRC)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s ns_ctrl_cosim $(CTRL_SRC)

# Controller testbench on the slice model, as the sign-off logic bench runs it
logic: ctrl
	$(PYTHON) scripts/logic_bench.py

# Controller through the stock OpenROAD flow, from a clean run folder
flow:
	rm -rf build/flow
	$(PYTHON) scripts/flow_bench.py

sim: all
	$(PYTHON) scripts/make_sim.py

pytest: all
	$(PYTHON) -m pytest -q tests

# Time each step with its children, for make times
STEP_TIMES := build/times/steps.txt
TIMED       = /usr/bin/time -q -a -o $(STEP_TIMES) -f "$(1) wall %e user %U sys %S"

signoff: all
	@mkdir -p $(dir $(STEP_TIMES))
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  /usr/bin/time -q -a -o $(STEP_TIMES) -f "signoff-$$name wall %e user %U sys %S" \
	    signoff run $$config || status=1; \
	done; exit $$status

times:
	$(PYTHON) scripts/bench_times.py build

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Build, tests and sign-off, each step timed
test:
	@mkdir -p $(dir $(STEP_TIMES)) && rm -f $(STEP_TIMES)
	$(call TIMED,build) $(MAKE) all
	$(call TIMED,pytest) $(MAKE) pytest
	$(MAKE) signoff
	$(MAKE) times pending

# Records outside CI: each block's shortest bench at the crossings, and the line with mismatch
SWEEP_JOBS    ?= 2
SHORT_BENCHES := lvlsh,latch,stab,settle
CROSSINGS     := sf_lvlsh,fs_lvlsh,ff_hot_split,ff_hot_split_reverse,ss_cold_3v0,ff_wcs,ss_bcs

crossings: all
	$(PYTHON) scripts/sweep_record.py --config sweeps/crossings.toml \
	  --title "Crossings of the specification's ranges" \
	  --intro "Each block's shortest bench at the crossings that no locked corner holds, once, schematic or extracted as signoff/notch_stripe.toml lists each block. A failed run or a missed row stays in this record." \
	  --output doc/crossings.rst \
	  --run "$(SHORT_BENCHES):$(CROSSINGS):-j $(SWEEP_JOBS)" \
	  --run "fullscale:ff_hot_split,ff_hot_split_reverse:-j $(SWEEP_JOBS)"

mismatch: all
	$(PYTHON) scripts/mismatch_record.py $(SWEEP_JOBS)

clean:
	rm -rf build
