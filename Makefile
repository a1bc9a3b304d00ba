# oursarcal build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := input_switch reset_switch plate_driver cap_array preamp latch bias
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist rtl sim test check clean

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

# Converter at typical
sim: netlist rtl
	signoff sim signoff/oursarcal.toml converter --corner tt

# Tests and sign-off
test: netlist rtl
	python3 -m pytest -q tests

check: test
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
