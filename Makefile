SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
IVERILOG ?= iverilog
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout layout_png sim calibrate model-sweep test pytest signoff crossings switched-load montecarlo wires plots clean

all: rtl

rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

DRAWN := core comparator bridge level_shifter buffer bias
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(foreach cell,$(DRAWN),build/layout/$(cell).gds) build/layout/pendant_ramp.gds \
	build/layout/pendant_ramp.sp

build/layout/comparator.gds build/layout/buffer.gds build/layout/bias.gds: layout/rows.tcl

# each cell in its own folder, so that layouts can be drawn side by side
build/layout/%.gds: layout/%.tcl layout/place.tcl
	rm -rf build/layout/$* $@
	mkdir -p build/layout
	$(MAGIC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 || { tail -n 20 build/layout/$*.log; exit 1; }
	grep -q '^$* outline' build/layout/$*.log || { tail -n 20 build/layout/$*.log; exit 1; }

# Magic writes rppd without its EXTBlock layer
RESISTIVE := core buffer

$(foreach cell,$(RESISTIVE),build/layout/$(cell).gds): build/layout/%.gds: layout/%.tcl layout/place.tcl layout/extblock.py
	rm -rf build/layout/$* $@
	mkdir -p build/layout
	$(MAGIC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 || { tail -n 20 build/layout/$*.log; exit 1; }
	grep -q '^$* outline' build/layout/$*.log || { tail -n 20 build/layout/$*.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# The top reads each block's GDS as it stands and writes its LEF beside its own.
build/layout/pendant_ramp.gds build/layout/pendant_ramp.lef &: layout/pendant_ramp.tcl layout/place.tcl \
		$(foreach cell,$(DRAWN),build/layout/$(cell).gds)
	rm -rf build/layout/pendant_ramp build/layout/pendant_ramp.gds build/layout/pendant_ramp.lef
	mkdir -p build/layout
	$(MAGIC) layout/pendant_ramp.tcl < /dev/null > build/layout/pendant_ramp.log 2>&1 || { tail -n 20 build/layout/pendant_ramp.log; exit 1; }
	grep -q '^pendant_ramp outline' build/layout/pendant_ramp.log || { tail -n 20 build/layout/pendant_ramp.log; exit 1; }
	test -s build/layout/pendant_ramp.lef

# the top's schematic for LVS, without its wire estimates
build/layout/pendant_ramp.sp: ip/pendant_ramp.sp layout/bare_top.py
	mkdir -p build/layout
	$(PYTHON) layout/bare_top.py ip/pendant_ramp.sp $@

layout_png: layout
	$(PYTHON_EXE) layout/render.py build/layout/core.gds doc/core_layout.png
	$(PYTHON_EXE) layout/render.py build/layout/comparator.gds build/layout/bridge.gds \
		build/layout/level_shifter.gds build/layout/buffer.gds build/layout/bias.gds doc/blocks_layout.png
	$(PYTHON_EXE) layout/render.py --width 600 build/layout/pendant_ramp.gds doc/macro_layout.png

sim: rtl layout
	signoff sim signoff/pendant_ramp.toml endpoint --corner tt --samples 0

# outside CI: 130 periods from reset on transistors, about 40 minutes on one thread
calibrate: rtl layout
	signoff sim sweeps/calibrate.toml calibrate --corner tt --samples 0

# outside CI: the model over current error, coarse ratio and offset, and beside make calibrate's run
model-sweep: rtl layout
	signoff sim sweeps/model_sweep.toml model_sweep --corner tt --samples 0 --out build/signoff/model_sweep

pytest:
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

# The drawn blocks' configurations are short and run side by side, then the whole circuit's on its
# schematic top beside the macro's on its extraction, the macro on two cores.
TOP_CONFIGS := signoff/pendant_ramp.toml signoff/macro.toml
BLOCK_CONFIGS := $(filter-out $(TOP_CONFIGS),$(CONFIGS))

signoff: rtl layout
	@mkdir -p build
	@run() { \
		name=$$(basename $$1 .toml); \
		/usr/bin/time -f "%e %U %S" -o build/$$name.time signoff run "$$@" > build/$$name.signoff.log 2>&1; \
		echo $$? > build/$$name.status; \
	}; \
	report() { \
		name=$$(basename $$1 .toml); \
		cat build/$$name.signoff.log; \
		read wall user system < <(tail -n 1 build/$$name.time); \
		awk -v c=$$1 -v w=$$wall -v u=$$user -v s=$$system \
			'BEGIN { printf "%s: wall time %.0f s, CPU time %.1f min\n", c, w, (u + s) / 60 }'; \
		[ "$$(cat build/$$name.status)" = 0 ]; \
	}; \
	for config in $(BLOCK_CONFIGS); do run $$config & done; wait; \
	failed=0; \
	for config in $(BLOCK_CONFIGS); do report $$config || failed=1; done; \
	[ $$failed -eq 0 ] || exit 1; \
	run signoff/pendant_ramp.toml & run signoff/macro.toml -j 2 & wait; \
	for config in $(TOP_CONFIGS); do report $$config || failed=1; done; \
	[ $$failed -eq 0 ] || exit 1; \
	for config in $(CONFIGS); do tail -n 1 build/$$(basename $$config .toml).time; done | \
		awk '{ total += $$2 + $$3 } END { printf "sign-off CPU time of every configuration: %.1f min\n", total / 60 }'; \
	[ -f signoff/pending ] || { echo "signoff/pending is missing"; exit 1; }; \
	echo "open items in signoff/pending:"; \
	if [ -s signoff/pending ]; then sed 's/^/  /' signoff/pending; else echo "  none"; fi; \
	for config in $(CONFIGS); do tail -n 1 build/$$(basename $$config .toml).signoff.log; done

test: rtl pytest signoff

# outside CI
crossings: rtl layout
	PYTHONPATH=. $(PYTHON) sweeps/crossings.py 4

# outside CI: the endpoint procedure with the switched adc load at four sampling phases
switched-load: rtl layout
	PYTHONPATH=. $(PYTHON) sweeps/switched_load.py 4

# outside CI: the endpoint bench on 32 mismatch samples at fast, about 130 CPU-minutes
montecarlo: rtl layout
	PYTHONPATH=. $(PYTHON) sweeps/montecarlo.py 8

# outside CI: the top level's wire estimates against the macro's extraction, written to doc/wires.rst
wires: layout
	PYTHONPATH=. $(PYTHON) sweeps/wires.py

# the datasheet's plots and tables, from the last sign-off run
plots:
	PYTHONPATH=. $(PYTHON) -m pendant_ramp.plots build/signoff doc

clean:
	rm -rf build
