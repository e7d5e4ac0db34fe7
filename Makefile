# Gauven front end

SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/channel.toml
BENCHES := ac noise cmrr wakeup recovery function power powerdown stability startup
BLOCK_BENCHES := bias_dc bias_startup feedback_dc switch_driver_check ota_open_loop ota_noise ota_powerdown
CORNER ?= tt
JOBS ?= 4

.PHONY: all build rtl cells channel blocks crossings test check clean

all: build channel

build: rtl cells

# sequencer for cosimulation
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# generated netlists must equal their generator's output
cells:
	@echo "checking cells/capacitor_array.spice against tools/capacitor_array.py"
	@$(PYTHON) tools/capacitor_array.py --output build/capacitor_array.spice
	@cmp -s build/capacitor_array.spice cells/capacitor_array.spice || \
		{ echo "cells/capacitor_array.spice differs from its generator"; exit 1; }

# every bench once at the typical corner
channel: build
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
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

# the project's own tests
test:
	$(PYTHON) -m pytest -v tests

# build, test and sign off; only PASS and OPEN are accepted
check: build test
	@mkdir -p build
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff.log; \
		status=$${PIPESTATUS[0]}; \
		verdict=$$(tail -n 1 build/signoff.log); \
		case "$$verdict" in \
			"SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) exit 0 ;; \
			*) echo "sign-off verdict: $$verdict (exit $$status)"; exit 1 ;; \
		esac

clean:
	rm -rf build
