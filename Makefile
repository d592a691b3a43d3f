# ============================================================================
# Makefile      sevtank characterisation, tests and sign-off
# ============================================================================

PYTHON         ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC        := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS        := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER         ?= tt

.PHONY: all test unit synth-logic logic logic-faults logic-scans flow layout-gds layout layout-plot area signoff characterise plots plots-signoff loop-full crossings crossings-samples vmon-samples clean

all: characterise

# known-answer tests, synthesis of the logic, the bank layout, then every sign-off configuration
test: unit synth-logic layout signoff

unit:
	$(PYTHON) -m pytest -q tests

synth-logic:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -c rtl/synth.tcl
	grep -A3 "Chip area" build/synth/yosys.log

logic:
	$(PYTHON) tb/run_logic.py --dir build/logic

logic-faults:
	$(PYTHON) tb/run_logic.py --set faults --dir build/logic_faults

# reference gaps across the alignment entry and at each search window's end,
# extra-pulse and stall positions, outside sign-off; the table is kept in doc/
logic-scans:
	$(PYTHON) tb/run_logic.py --set scans --dir build/logic_scans; \
	    status=$$?; cp build/logic_scans/table.txt doc/logic_scans.txt; exit $$status

# the control logic through the kit's OpenROAD flow, slow and fast corners
flow:
	$(PYTHON) flow/run.py --dir build/flow

# drawn capacitor bank: the GDS, then its extraction, which refuses a layout
# that does not match the schematic
layout-gds:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bank.tcl > build/layout/bank_magic.log 2>&1 \
	    || { tail -20 build/layout/bank_magic.log; exit 1; }
	grep "^bank:" build/layout/bank_magic.log
	$(KLAYOUT_PYTHON) scripts/rhigh_marks.py build/layout/bank.gds

layout: layout-gds
	signoff extract signoff/bank.toml bank
	$(PYTHON) scripts/bank_reduce.py build/extracted/bank.spice build/layout/bank_reduced.spice

layout-plot: layout
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/bank.gds doc/plots/bank_layout.png

# area table of the datasheet, from the circuits, the drawn bank and the
# routed logic
area: layout flow
	$(PYTHON) scripts/area.py --flow build/flow/orfs > doc/area_table.rst

signoff:
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# typical-corner characterisation, lock runs and plots
characterise:
	signoff sim signoff/sevtank.toml vco --corner $(CORNER) --out build/char/vco
	signoff sim signoff/sevtank.toml blocks --corner $(CORNER) --out build/char/blocks
	signoff sim signoff/sevtank.toml loop --corner $(CORNER) --out build/char/loop
	$(MAKE) plots

plots:
	$(PYTHON) scripts/plots.py build/char doc/plots

# plots from the last sign-off run
plots-signoff:
	$(PYTHON) scripts/plots.py build/signoff/sevtank/spec doc/plots
	$(PYTHON) scripts/noise_plot.py build/signoff/sevtank/spec/noise/tt doc/plots/phase_noise.png

# settling run with every block on transistors (hours of one core)
loop-full:
	mkdir -p build/loop_full
	$(PYTHON) scripts/blocks.py loop --full --corner $(CORNER) --dir build/loop_full/$(CORNER) \
	    | tee build/loop_full_$(CORNER).txt

# shortest block benches at the corner crossings on the extracted bank, outside sign-off
crossings: layout
	mkdir -p build/crossings
	$(PYTHON) scripts/crossings.py --dir build/crossings | tee build/crossings/table.txt

# PFD and pump deck at the crossings, with 20 mismatch samples wherever the
# nominal static phase error is above 20 ps, outside sign-off
crossings-samples: layout
	mkdir -p build/crossing_samples
	$(PYTHON) scripts/crossing_samples.py --dir build/crossing_samples > build/crossing_samples/table.txt; \
	    status=$$?; cat build/crossing_samples/table.txt; exit $$status

# window monitor deck with 20 mismatch samples at slow and ss cold, each at
# 1.14 and 1.26 V, outside sign-off
vmon-samples:
	mkdir -p build/vmon_samples
	$(PYTHON) scripts/vmon_samples.py --dir build/vmon_samples > build/vmon_samples/table.txt; \
	    status=$$?; cat build/vmon_samples/table.txt; exit $$status

clean:
	rm -rf build
