# ============================================================================
# Makefile      sevtank characterisation, tests and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: all test unit signoff characterise plots plots-signoff loop-full clean

all: characterise

# known-answer tests, then every sign-off configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# typical-corner characterisation, lock runs and plots
characterise:
	signoff sim signoff/sevtank.toml blocks --corner $(CORNER) --out build/char/blocks
	signoff sim signoff/sevtank.toml loop --corner $(CORNER) --out build/char/loop
	$(MAKE) plots

plots:
	$(PYTHON) scripts/plots.py build/char doc/plots

# plots from the last sign-off run
plots-signoff:
	$(PYTHON) scripts/plots.py build/signoff/sevtank/spec doc/plots

# settling run with every block on transistors (hours of one core)
loop-full:
	$(PYTHON) scripts/blocks.py --loop --full --corner $(CORNER) --dir build/loop_full/$(CORNER) \
	    | tee build/loop_full_$(CORNER).txt

clean:
	rm -rf build
