# jabtrim build
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

# Commit named by the records written outside CI, read once when make starts
RUN_COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)

.PHONY: all netlist rtl layout extracted rules test pytest signoff macro flow blocks loop-method mismatch tc-mismatch-seed2 crossings datasheet clean
all: netlist rtl

netlist: $(NETLISTS) build/benches/core_probe.spice build/benches/sat_probe.spice

rtl: build/rtl/test_register.vvp

layout: $(LAYOUTS)

# Extracted bipolar array for the core benches, self-heating off as in its schematic
extracted: build/extracted/bipolar_array.sim.spice build/extracted/opamp_a1.spice

build/extracted/bipolar_array.sim.spice: build/gds/bipolar_array.gds build/netlist/bipolar_array.spice layout/sim_netlist.py
	signoff extract signoff/bipolar_array.toml bipolar_array
	python3 layout/sim_netlist.py build/extracted/bipolar_array.spice $@

# Extracted A1, whose device names the saturation probes use
build/extracted/opamp_a1.spice: build/gds/opamp_a1.gds build/netlist/opamp_a1.spice
	signoff extract signoff/opamp_a1.toml opamp_a1

# Draw one block from its Magic script
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }

# Check the drawn blocks for latch-up and wide-metal spacing
.PHONY: rules
rules: layout
	@test -n "$(LAYOUTS)" || { echo "no drawn GDS: layout/ holds no block script"; exit 1; }
	python3 layout/check_rules.py $(LAYOUTS)

# Compile the test register for ngspice's d_cosim
build/rtl/test_register.vvp: rtl/test_register_cosim.sv rtl/test_register.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Netlist one leaf as a subcircuit
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Core with probe sources for the offset and loop benches
build/benches/core_probe.spice: spice/bandgap_core.spice benches/core_probe.py
	python3 benches/core_probe.py $@

# Saturation probes of the op bench, by schematic name or by extracted name
build/benches/sat_probe.spice: benches/sat_probe.py spice/bandgap_core.spice benches/op.sp signoff/jabtrim.toml $(NETLISTS) build/extracted/opamp_a1.spice
	python3 benches/sat_probe.py $@

# Whole macro at the typical corner
macro: netlist rtl layout extracted
	signoff sim signoff/jabtrim.toml macro --corner tt

# Route the test register through the stock OpenROAD flow and time it (outside CI, in build/flow)
flow:
	bash benches/flow/run.sh

# Unit tests of the trim procedure and its readers
pytest:
	python3 -m pytest -v tests

# Every configuration in signoff/, whole
signoff: netlist rtl layout extracted
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: netlist rtl layout extracted rules pytest signoff

# Run one block bench standalone at the typical corner
blocks: $(addprefix block-,$(BLOCK_BENCHES))

block-%: benches/blocks/%.sp netlist
	@mkdir -p build/blocks/$*
	@cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/blocks/$*/
	cd build/blocks/$* && ngspice -b ../../../$< | tee run.log
	@! grep -n "Error" build/blocks/$*/run.log
	@grep -q "^$*: pass$$" build/blocks/$*/run.log || { echo "block $*: no pass verdict"; exit 1; }

# Check double injection on a loop whose margin is known by hand
loop-method:
	@mkdir -p build/checks
	cd build/checks && ngspice -b ../../benches/checks/loop_method.sp | tee loop_method.log | grep "pm_.*deg"

# Record 300 mismatch samples of op, offset and trim at tt (outside CI, about 90 minutes on 8 cores)
mismatch: netlist rtl layout extracted
	@mkdir -p build/mismatch
	for bench in op offset trim; do \
		signoff sim signoff/jabtrim.toml $$bench --corner tt --samples 300 --out build/mismatch/$$bench > build/mismatch/$$bench.log 2>&1; \
		tail -3 build/mismatch/$$bench.log; \
	done
	python3 benches/mismatch_report.py build/mismatch doc/mismatch.rst
	printf '\nThe runs were made at commit %s.\n' "$(RUN_COMMIT)" >> doc/mismatch.rst

# Run the 30 tc_mismatch samples on a second seed set and record them (outside CI)
TC_SEED2_SAMPLES ?= 30
TC_SEED2_CORES ?= 3
TC_SEED2_RUNS := build/runs/tc_mismatch_seed2
tc-mismatch-seed2: netlist rtl layout extracted
	@mkdir -p build/runs
	-signoff sim signoff/jabtrim.toml trim --corner tt --samples $(TC_SEED2_SAMPLES) --seed 2 -j $(TC_SEED2_CORES) --out $(TC_SEED2_RUNS) > $(TC_SEED2_RUNS).log 2>&1
	tail -3 $(TC_SEED2_RUNS).log
	python3 benches/tc_mismatch_record.py $(TC_SEED2_RUNS) $(TC_SEED2_SAMPLES) 2 doc/tc_mismatch_seed2.rst
	printf '\nThe runs were made at commit %s.\n' "$(RUN_COMMIT)" >> doc/tc_mismatch_seed2.rst

# Run each block's shortest bench once at the crossings of the ranges (outside CI), one crossing a core
CROSSING_BENCHES := op offset loop1 loop2 psrr trim idle dips macro
CROSSINGS_PAGE ?= doc/crossings.rst
crossings: netlist rtl layout extracted
	@mkdir -p build/crossings
	@rm -f build/crossings/*.log
	for column in "signoff/jabtrim.toml slow_cold slow_cold_3v6 vdd=3.6" \
	              "signoff/jabtrim.toml fast_hot fast_hot_3v0 vdd=3.0" \
	              "benches/crossings.toml ss_passives_fast ss_passives_fast none" \
	              "benches/crossings.toml ff_passives_slow ff_passives_slow none"; do \
		set -- $$column; \
		( if [ "$$4" = none ]; then at=""; else at="--at $$4"; fi; \
		for bench in $(CROSSING_BENCHES); do \
			signoff sim $$1 $$bench --corner $$2 $$at --samples 0 -j 1 --out build/crossings/run_$$3 > build/crossings/$${bench}_$$3.log 2>&1; \
			echo "crossing $$3 of $$bench done"; \
		done ) & \
	done; wait
	python3 benches/crossings_report.py build/crossings $(CROSSINGS_PAGE) $(CROSSING_BENCHES)
	printf '\nThe runs were made at commit %s.\n' "$(RUN_COMMIT)" >> $(CROSSINGS_PAGE)

# Run the datasheet's curves at their corners and draw them (outside CI, about 15 minutes on 6 cores)
DATASHEET_RUNS := build/datasheet
DATASHEET_CURVES := trim:tt trim:slow_cold trim:fast_hot psrr:tt startup:tt model:tt
DRAWN := $(basename $(notdir $(LAYOUTS)))
datasheet: netlist rtl layout extracted
	@rm -rf $(DATASHEET_RUNS)
	@mkdir -p $(DATASHEET_RUNS)
	for run in $(DATASHEET_CURVES); do \
		bench=$${run%%:*}; corner=$${run#*:}; \
		signoff sim signoff/jabtrim.toml $$bench --corner $$corner --samples 0 -j 1 --out $(DATASHEET_RUNS)/$${bench}_$$corner > $(DATASHEET_RUNS)/$${bench}_$$corner.log 2>&1 & \
	done; wait
	tail -n 2 $(DATASHEET_RUNS)/*.log
	python3 doc/curves.py $(DATASHEET_RUNS) doc/tc_mismatch_seed2.rst doc/images
	for cell in $(DRAWN); do python3 layout/plot_layout.py build/gds/$$cell.gds doc/images/$$cell.png; done

clean:
	rm -rf build
