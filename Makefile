PYTHON ?= python3
CONFIG := signoff/saccade_ring.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim $(CONFIG)

MAIN := build/main

.PHONY: all clock unit signoff test trim-mismatch crossings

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
	$(PYTHON) tools/trim_mismatch.py --samples 10 --jobs 8 --out build/trim_mismatch.csv

# Recorded outside CI: each block's shortest bench at the crossings of the ranges
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives
crossings:
	signoff sim tools/crossings.toml startup ptat_loop ctat_loop replica_loop dac ring \
		--corner $(CROSSINGS) --samples 0 --out build/crossings
