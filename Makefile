# oursarcal build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := input_switch reset_switch plate_driver cap_array preamp latch bias bias_amp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist rtl flow sim test check clean

all: netlist rtl

# Leaf cells
netlist: $(CELLS:%=build/netlist/%.spice)

# xschem writes no parameters on the .subckt line of the cell it netlists, so a cell with
# parameters takes their defaults from the template of its symbol.
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@if [ -f cells/$*.sym ]; then \
	  parameters=$$(sed -n 's/^template="name=[^ ]* \(.*\)"}*$$/\1/p' cells/$*.sym); \
	  test -n "$$parameters" || { echo "cells/$*.sym has no parameters in its template"; exit 1; }; \
	  sed -i "s/^\.subckt $* .*/& $$parameters/" $@; \
	fi

# Controller
rtl: build/rtl/sar_ctrl.vvp build/rtl/sar_ctrl_synth.v

build/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/sar_ctrl_synth.v: rtl/sar_ctrl.sv rtl/synth.ys
	@mkdir -p build/rtl
	ln -sf $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/rtl/
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -s rtl/synth.ys

# Controller through the stock flow
# The flow starts from an empty work folder, so that no result of an older run is reused.
FLOW_SOURCES := rtl/sar_ctrl.sv flow/run_flow.sh flow/config.mk flow/constraint.sdc flow/post_cts.tcl
ROUTED := build/flow/results/sky130hd/sar_ctrl/base

flow: $(ROUTED)/6_final.v

$(ROUTED)/6_final.v: $(FLOW_SOURCES)
	rm -rf build/flow
	flow/run_flow.sh build/flow > build/flow.log 2>&1 || { tail -30 build/flow.log; exit 1; }
	@test -s $@ -a -s $(ROUTED)/6_final.spef || { tail -30 build/flow.log; echo "the flow wrote no routed netlist"; exit 1; }
	@tail -22 build/flow.log

# Capacitor array layout, rebuilt on every call because Magic takes about a second
.PHONY: layout layout_plot
all check: layout

layout:
	@mkdir -p build/layout
	rm -f build/layout/cap_array.gds
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/cap_array.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/cap_array.gds || { tail -20 build/layout/magic.log; echo "magic wrote no layout"; exit 1; }

layout_plot: layout
	$${PYTHON_EXE:-python3} tools/plot_layout.py

# Converter at typical
sim: netlist rtl flow layout
	signoff sim signoff/oursarcal.toml converter --corner tt

# Datasheet plots and results table from the last sign-off run in build/signoff.
# matplotlib is needed for the plots only, so CI does not install it.
.PHONY: plots results_table variants
MODEL_RUN ?= build/signoff/oursarcal/spec/model/tt
plots: layout_plot
	$${PYTHON:-python3} tools/plot_model.py --run $(MODEL_RUN) \
		$(if $(filter command line,$(origin RUN_NAME)),--name "$(RUN_NAME)")

RUN_NAME ?= $(error set RUN_NAME to the name of the sign-off run, for example RUN_NAME="clean-clone CI of commit abc1234")
results_table:
	python3 tools/write_results_table.py --run "$(RUN_NAME)"

# Calibrated and raw DNL of the design variants, from the model runs of each corner.
# With RUN_NAME set, the attempts' records in doc/attempts are written again.
VARIANT_RUNS := $(foreach corner,tt slow fast,build/signoff/oursarcal/spec/model/$(corner))
variants:
	python3 tools/calibration_variants.py $(VARIANT_RUNS) --seeds 1 2 3 4 \
		$(if $(filter command line,$(origin RUN_NAME)),--records doc/attempts --run "$(RUN_NAME)")

# Comparator offset over 90 mismatch samples at three corners, run outside CI.
# A corner whose offset misses a row still reports its statistics.
.PHONY: offset90
OFFSET_JOBS ?= 2
offset90: netlist
	@for corner in tt slow fast; do \
		echo "comparator_offset at $$corner, 90 samples"; \
		signoff sim signoff/oursarcal.toml comparator_offset --corner $$corner --samples 90 \
			-j $(OFFSET_JOBS) --out build/offset90/$$corner | tail -n 3; \
	done
	python3 -m oursarcal.offset_stats build/offset90/tt build/offset90/slow build/offset90/fast --samples 90

# Corner crossings, once outside CI; make -j4 crossings runs four at a time
CROSSINGS := slow_cold fast_hot_low_supply fast_passives_high slow_passives_low
CROSSING_BENCHES := preamp_bias bias_loop bias_startup comparator comparator_noise sampling input_kick unit_match
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench)-$(corner).txt))

.PHONY: crossings
crossings: $(CROSSING_RUNS)
	@grep -h -e '^row' -e 'SIGNOFF' $^ || true

build/crossings/%.txt: netlist rtl layout
	@mkdir -p build/crossings
	signoff sim sweeps/crossings.toml $(firstword $(subst -, ,$*)) --corner $(lastword $(subst -, ,$*)) \
		-j 1 --out build/crossings/$* > $@ 2>&1 || { tail -n 5 $@; rm -f $@; exit 1; }
	@tail -n 4 $@

# Tests and sign-off
test: netlist rtl flow
	python3 -m pytest -q tests

check: test
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
