PYTHON ?= python3
CONFIG := signoff/saccade_ring.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim $(CONFIG)

MAIN := build/main

.PHONY: all clock unit signoff test trim-mismatch

# Whole circuit at tt without mismatch: frequency, phases and duty cycles
all:
	$(SIM) phases --corner tt --samples 0 --out $(MAIN)
	@$(PYTHON) -m saccade_ring.figures table $(MAIN)/spec/phases/tt 1.8

clock:
	$(SIM) clock --corner tt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Recorded outside CI: the full trim on the fixed-seed mismatch set, at each corner
trim-mismatch:
	$(PYTHON) tools/trim_mismatch.py --samples 40 --out runs/trim_mismatch.csv
