# Gauven front end

SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/channel.toml
# every configuration in signoff/, whose locked limits files are only included
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise cmrr wakeup recovery recovery_negative baseline overload steps steps_large function power powerdown stability startup output_swing
BLOCK_BENCHES := bias_dc bias_startup feedback_dc switch_driver_check ota_open_loop ota_noise ota_powerdown overload_detector_check
CORNER ?= tt
JOBS ?= 4

.PHONY: all build rtl cells model channel blocks crossings logic flow test check clean layout layout-plot overload-full datasheet-plots

all: build channel

build: rtl cells model layout

# sequencer for cosimulation
rtl: build/rtl/sequencer.vvp build/rtl/sequencer_restore64.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# short restore count for the transistor overload benches
build/rtl/sequencer_restore64.vvp: rtl/sequencer.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Psequencer.RESTORE_CYCLES=64 -o $@ $<

# the channel's Verilog-A model
model: build/model/frontend.osdi

build/model/frontend.osdi: model/frontend.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# generated netlists must equal their generator's output
cells:
	@echo "checking cells/capacitor_array.spice against tools/capacitor_array.py"
	@$(PYTHON) tools/capacitor_array.py --output build/capacitor_array.spice
	@cmp -s build/capacitor_array.spice cells/capacitor_array.spice || \
		{ echo "cells/capacitor_array.spice differs from its generator"; exit 1; }
	@echo "checking cells/sequencer.spice against tools/sequencer_netlist.py"
	@$(PYTHON) tools/sequencer_netlist.py --output build/sequencer.spice
	@cmp -s build/sequencer.spice cells/sequencer.spice || \
		{ echo "cells/sequencer.spice differs from its generator"; exit 1; }

# the drawn core, from its one script
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@mkdir -p build/layout
	@rm -f build/layout/core.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl </dev/null
	@test -s build/layout/core.gds || { echo "layout/core.tcl wrote no build/layout/core.gds"; exit 1; }

# a small picture of the core for the datasheet
layout-plot: layout
	klayout -zz -rd gds=build/layout/core.gds -rd png=doc/core_layout.png -r layout/plot.py

# the sequencer through the stock OpenROAD flow, into build/flow
flow:
	flow/run.sh

# the datasheet's curves from the channel's last sign-off run
RUN ?= build/signoff/channel
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py --run $(RUN) --output doc

# every bench once at the typical corner
channel: build
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# every block bench once at one corner
blocks: build
	@for bench in $(BLOCK_BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		$(SIGNOFF) sim benches/blocks/blocks.toml $$bench --corner $(CORNER) || exit 1; \
	done

# every short bench once at each crossing of the specification's ranges
crossings: build
	$(PYTHON) tools/crossings.py --jobs $(JOBS)

# the sequencer's self-checking bench and reset test, RTL and gates, in Icarus
logic:
	$(SIGNOFF) sim $(CONFIG) logic --samples 0 --out build/sim_logic

# the project's own tests
test:
	$(PYTHON) -m pytest -v tests

# build, test and sign off every configuration; only PASS and OPEN are accepted
check: build test
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config 2>&1 | tee build/signoff.$$name.log; \
		status=$${PIPESTATUS[0]}; \
		verdict=$$(tail -n 1 build/signoff.$$name.log); \
		case "$$verdict" in \
			"SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) ;; \
			*) echo "sign-off verdict of $$config: $$verdict (exit $$status)"; exit 1 ;; \
		esac; \
	done
	@echo "== open items, signoff/pending"
	@cat signoff/pending

# the overload restore at the shipped count, every corner, recorded in doc/
OVERLOAD_FULL_ABOUT := The channel with its sequencer as shipped (RESTORE_CYCLES = 4096) takes a +50 mV differential step at 1 ms and steps back at 140 ms, at every sign-off corner, on the schematic with the core from its extracted layout. Each restore starts about 125 ms after its step, so this run takes about 40 minutes of CPU a corner and stays outside CI. At tt and ss_cold a positive step clears by itself through the pseudo-resistors, within 21 ms and 2 ms, before the restore starts.
overload-full: build
	$(SIGNOFF) sim benches/long.toml overload_full --samples 0 --out build/overload_full 2>&1 | tee build/overload_full.log
	$(PYTHON) tools/record_run.py --title "Overload restore at the shipped count" \
		--about "$(OVERLOAD_FULL_ABOUT)" --command "make overload-full" \
		--table build/overload_full/spec/table.md --log build/overload_full.log \
		--output doc/overload_full.md

clean:
	rm -rf build
