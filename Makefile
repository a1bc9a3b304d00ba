# oursarcal build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := input_switch reset_switch_top reset_switch_x plate_driver cal_driver cap_array preamp equaliser coupling_caps latch bias bias_amp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all preflight venv netlist rtl flow sim test check clean

all: netlist rtl

# Tools and kit
# Every target that runs a tool waits for this check, so a missing tool stops the build
# within seconds rather than after the flow.
TOOLS := ngspice xschem iverilog vvp yosys sta openroad magic netgen klayout signoff patch python3

preflight:
	@missing=""; for tool in $(TOOLS); do command -v $$tool >/dev/null 2>&1 || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then echo "missing tools:$$missing"; exit 1; fi
	@test -f "$(FLOW_HOME)/Makefile" || { echo "missing: FLOW_HOME must name the OpenROAD flow scripts (now '$(FLOW_HOME)')"; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A/libs.tech/combined" || { echo "missing: the sky130A kit under PDK_ROOT ($(PDK_ROOT))"; exit 1; }
	@$(SYSTEM_PYTHON) -c 'import venv, ensurepip' 2>/dev/null || { echo "missing: the venv and ensurepip modules of $(SYSTEM_PYTHON)"; exit 1; }

# Python environment
# The benches and tests run python3 from build/venv, which holds the packages the project imports.
SYSTEM_PYTHON := $(shell command -v python3)
VENV := $(abspath build/venv)
PYTHON_PACKAGES := numpy scipy pytest
export PATH := $(VENV)/bin:$(PATH)

venv: $(VENV)/ready

$(VENV)/ready: pyproject.toml | preflight
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check $(PYTHON_PACKAGES) \
		|| { echo "could not install the Python packages $(PYTHON_PACKAGES) into $(VENV)"; exit 1; }
	$(VENV)/bin/python -c 'import numpy, scipy, pytest'
	@touch $@

# Leaf cells
netlist: $(CELLS:%=build/netlist/%.spice)

# xschem writes no parameters on the .subckt line of the cell it netlists, so a cell with
# parameters takes their defaults from the template of its symbol.
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym) | preflight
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

build/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv | preflight
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/sar_ctrl_synth.v: rtl/sar_ctrl.sv rtl/synth.ys | preflight
	@mkdir -p build/rtl
	ln -sf $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/rtl/
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -s rtl/synth.ys

# Controller through the stock flow
# The flow starts from an empty work folder, so that no result of an older run is reused. It
# runs while nothing else does, so it takes every core; the controller_flow bench keeps one.
FLOW_SOURCES := rtl/sar_ctrl.sv flow/run_flow.sh flow/config.mk flow/constraint.sdc flow/post_cts.tcl
ROUTED := build/flow/results/sky130hd/sar_ctrl/base
FLOW_CORES ?= $(shell nproc)

flow: $(ROUTED)/6_final.v

$(ROUTED)/6_final.v: $(FLOW_SOURCES) | preflight
	rm -rf build/flow
	@echo "flow: the controller through the stock flow on $(FLOW_CORES) cores, log in build/flow.log"
	NUM_CORES=$(FLOW_CORES) flow/run_flow.sh build/flow > build/flow.log 2>&1 || { tail -30 build/flow.log; exit 1; }
	@test -s $@ -a -s $(ROUTED)/6_final.spef || { tail -30 build/flow.log; echo "the flow wrote no routed netlist"; exit 1; }
	@tail -22 build/flow.log

# Layouts, rebuilt on every call because Magic takes seconds a cell
LAYOUTS := cap_array bias bias_amp reset_switch_top reset_switch_x latch preamp equaliser coupling_caps
# Further drawn cells, one script each: add the cell's name above once layout/CELL.tcl exists
MAGIC := PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout layout_plot FORCE
all check: layout

layout: $(LAYOUTS:%=build/layout/%.gds) build/extracted/preamp_merged.spice

FORCE:

# The converter simulates the preamp with each device's parallel fingers merged into one,
# because the extracted pair's 16 separate fingers double the converter bench's time points.
build/extracted/preamp_merged.spice: build/layout/preamp.gds build/netlist/preamp.spice tools/merge_fingers.py | venv
	signoff extract signoff/preamp.toml preamp > build/layout/preamp_extract.log 2>&1 || { tail -20 build/layout/preamp_extract.log; exit 1; }
	python3 tools/merge_fingers.py build/extracted/preamp.spice $@

build/layout/%.gds: layout/%.tcl FORCE | preflight
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "magic wrote no layout for $*"; exit 1; }

# The two reset switch scripts source layout/reset_switch.tcl, which is no cell of its own
build/layout/reset_switch_top.gds build/layout/reset_switch_x.gds: layout/reset_switch.tcl

build/layout/reset_switch.gds:
	@echo "layout/reset_switch.tcl is sourced by the reset_switch_top and reset_switch_x scripts and draws no cell"; exit 1

layout_plot: layout
	$${PYTHON_EXE:-python3} tools/plot_layout.py cap_array
	@for cell in $(filter-out cap_array,$(LAYOUTS)); do $${PYTHON_EXE:-python3} tools/plot_layout.py $$cell --pixels 450 || exit 1; done

# Converter at typical
sim: preflight venv netlist rtl flow layout
	signoff sim signoff/oursarcal.toml converter --corner tt

# Datasheet plots and results table from the last sign-off run in build/signoff.
# matplotlib is needed for the plots only, so CI does not install it.
.PHONY: plots results_table variants
MODEL_RUN ?= build/signoff/oursarcal/spec/model/tt
plots: layout_plot
	$${PYTHON:-python3} tools/plot_model.py --run $(MODEL_RUN) \
		$(if $(filter command line,$(origin RUN_NAME)),--name "$(RUN_NAME)")

RUN_NAME ?= $(error set RUN_NAME to the name of the sign-off run, for example RUN_NAME="clean-clone CI of commit abc1234")
results_table: venv
	python3 tools/write_results_table.py --run "$(RUN_NAME)"

# Calibrated and raw DNL of the design variants, from the model runs of each corner.
# With RUN_NAME set, the attempts' records in doc/attempts are written again.
VARIANT_RUNS := $(foreach corner,tt slow fast,build/signoff/oursarcal/spec/model/$(corner))
variants: venv
	python3 tools/calibration_variants.py $(VARIANT_RUNS) --seeds 1 2 3 4 \
		$(if $(filter command line,$(origin RUN_NAME)),--records doc/attempts --run "$(RUN_NAME)")

# Comparator offset over 90 mismatch samples at three corners, run outside CI.
# A corner whose offset misses a row still reports its statistics.
.PHONY: offset90
OFFSET_JOBS ?= 2
offset90: preflight venv netlist
	@for corner in tt slow fast; do \
		echo "comparator_offset at $$corner, 90 samples"; \
		signoff sim signoff/oursarcal.toml comparator_offset --corner $$corner --samples 90 \
			-j $(OFFSET_JOBS) --out build/offset90/$$corner | tail -n 3; \
	done
	python3 -m oursarcal.offset_stats build/offset90/tt build/offset90/slow build/offset90/fast --samples 90

# Corner crossings, once outside CI; make -j4 crossings runs four at a time
CROSSINGS := slow_cold fast_hot_low_supply fast_passives_high slow_passives_low
CROSSING_BENCHES := preamp_bias bias_loop bias_startup comparator comparator_noise sampling input_kick dac_settling cal_settling unit_match
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench)-$(corner).txt))

.PHONY: crossings
crossings: $(CROSSING_RUNS)
	@grep -h -e '^row' -e 'SIGNOFF' $^ || true

build/crossings/%.txt: venv netlist rtl layout
	@mkdir -p build/crossings
	signoff sim sweeps/crossings.toml $(firstword $(subst -, ,$*)) --corner $(lastword $(subst -, ,$*)) \
		-j 1 --out build/crossings/$* > $@ 2>&1 || { tail -n 5 $@; rm -f $@; exit 1; }
	@tail -n 4 $@

# Tests and sign-off
test: preflight venv netlist rtl flow
	python3 -m pytest -q tests

# The drawn cells' configurations are short, so they run four at a time ahead of the
# converter's, each printed whole when it ends.
CELL_CONFIGS := $(filter-out signoff/oursarcal.toml,$(CONFIGS))
.PHONY: $(CELL_CONFIGS:signoff/%.toml=signoff-%)

check: preflight venv test
	@$(MAKE) --no-print-directory -j4 --output-sync=target $(CELL_CONFIGS:signoff/%.toml=signoff-%)
	@echo "signoff run signoff/oursarcal.toml"; signoff run signoff/oursarcal.toml

$(CELL_CONFIGS:signoff/%.toml=signoff-%): signoff-%: | preflight
	@echo "signoff run signoff/$*.toml"; signoff run signoff/$*.toml

clean:
	rm -rf build
