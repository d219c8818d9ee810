SHELL := /bin/bash
PYTHON ?= python3
IVERILOG ?= iverilog
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl sim calibrate test pytest signoff clean

all: rtl

rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

sim: rtl
	signoff sim signoff/pendant_ramp.toml endpoint --corner tt --samples 0

# outside CI: 130 periods from reset on transistors, about 40 minutes on one thread
calibrate: rtl
	signoff sim make/calibrate.toml calibrate --corner tt --samples 0

pytest:
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

signoff: rtl
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		start=$$(date +%s); \
		signoff run $$config | tee build/$$name.signoff.log; \
		status=$${PIPESTATUS[0]}; \
		echo "$$config: wall time $$(( $$(date +%s) - start )) s"; \
		[ $$status -eq 0 ] || exit $$status; \
	done; \
	for config in $(CONFIGS); do tail -n 1 build/$$(basename $$config .toml).signoff.log; done

test: rtl pytest signoff

clean:
	rm -rf build
