SHELL := /bin/bash
PYTHON ?= python3
IVERILOG ?= iverilog
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl sim test pytest signoff crossings clean

all: rtl

rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

sim: rtl
	signoff sim signoff/pendant_ramp.toml endpoint --corner tt --samples 0

pytest:
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

signoff: rtl
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		/usr/bin/time -f "%e %U %S" -o build/$$name.time signoff run $$config | tee build/$$name.signoff.log; \
		status=$${PIPESTATUS[0]}; \
		read wall user system < <(tail -n 1 build/$$name.time); \
		awk -v c=$$config -v w=$$wall -v u=$$user -v s=$$system \
			'BEGIN { printf "%s: wall time %.0f s, CPU time %.1f min\n", c, w, (u + s) / 60 }'; \
		[ $$status -eq 0 ] || exit $$status; \
	 done; \
	for config in $(CONFIGS); do tail -n 1 build/$$(basename $$config .toml).signoff.log; done

test: rtl pytest signoff

# outside CI
crossings: rtl
	$(PYTHON) sweeps/crossings.py 4

clean:
	rm -rf build
