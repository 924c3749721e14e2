PYTHON ?= python3
CONFIG := signoff/saccade_ring.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim $(CONFIG)

MAIN := build/main
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all clock unit signoff test trim-mismatch crossings layout layout-png model-records plots

# Whole circuit at tt without mismatch, with the drawn core extracted: frequency, phases and duty cycles
all: layout
	$(SIM) phases --corner tt --samples 0 --out $(MAIN)
	@$(PYTHON) -m saccade_ring.figures table $(MAIN)/spec/phases/tt 1.8

clock: layout
	$(SIM) clock --corner tt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Recorded outside CI: the full trim on the fixed-seed mismatch set, at each corner
trim-mismatch: layout
	$(PYTHON) tools/trim_mismatch.py --samples 10 --jobs 8 --out build/trim_mismatch.csv

# Recorded outside CI: each block's shortest bench at the crossings of the ranges
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives
crossings:
	signoff sim tools/crossings.toml startup restart ptat_loop ctat_loop replica_loop dac dac_ramp conv ring \
		--corner $(CROSSINGS) --samples 0 --out build/crossings

# Recorded outside CI on the model: the whole F curve, and f(T) in 5 C steps before and after
# trim at three supplies, from the parameters that the model bench fits at each corner
MODEL_PARAMS := $(foreach corner,tt slow fast,build/model/spec/model/$(corner)/model.json)
model-records: $(MODEL_PARAMS)
	$(PYTHON) tools/model_records.py $(MODEL_PARAMS) --out build/model_records

$(MODEL_PARAMS) &: build/layout/ring_core.gds
	$(SIM) model --corner tt,slow,fast -j 2 --out build/model

# Datasheet plots from named runs. RUN holds the spec/ folder of a whole-circuit run (trim at every
# corner, phases over 40 samples) and RECORDS the model's CSV files. SOURCE and LABEL go into the captions.
RUN ?= build/signoff/saccade_ring
RECORDS ?= build/model_records
SOURCE ?= extracted core
LABEL ?= $(RUN)
PLOTS := $(PYTHON) doc/plots.py
plots:
	$(PLOTS) temperature $(RUN) --untrimmed $(RECORDS)/f_vs_temperature.csv --source "$(SOURCE)" \
		--label "$(LABEL)" --out doc/f_temperature.png
	$(PLOTS) code $(RECORDS)/f_vs_code.csv --source model --label "$(RECORDS)/f_vs_code.csv" --out doc/f_code.png
	$(PLOTS) phases $(RUN) --source "$(SOURCE)" --label "$(LABEL)" --out doc/phases.png

# ring_core drawn from its script; the GDS and Magic's cells stay in build/layout
layout: build/layout/ring_core.gds

build/layout/ring_core.gds: layout/ring_core.tcl layout/route.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/ring_core.tcl > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	@test -s $@ || (tail -20 build/layout/magic.log; exit 1)

# Picture for the design notes, redrawn by hand after a layout change
layout-png: build/layout/ring_core.gds
	$(PYTHON_EXE) layout/render_png.py $< doc/ring_core_layout.png 1400
