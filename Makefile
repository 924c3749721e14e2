PYTHON ?= python3
CONFIG := signoff/saccade_ring.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim $(CONFIG)

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all clock phases unit signoff test trim-mismatch layout layout-png

# Whole circuit at tt: frequency, then phases
all: clock phases

clock:
	$(SIM) clock --corner tt

phases:
	$(SIM) phases --corner tt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Recorded outside CI: the full trim on the fixed-seed mismatch set, at each corner
trim-mismatch:
	$(PYTHON) tools/trim_mismatch.py --samples 40 --out runs/trim_mismatch.csv

# ring_core drawn from its script; the GDS and Magic's cells stay in build/layout
layout: build/layout/ring_core.gds

build/layout/ring_core.gds: layout/ring_core.tcl layout/route.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/ring_core.tcl > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	@test -s $@ || (tail -20 build/layout/magic.log; exit 1)

# Picture for the design notes, redrawn by hand after a layout change
layout-png: build/layout/ring_core.gds
	$(PYTHON_EXE) layout/render_png.py $< doc/ring_core_layout.png 1400
