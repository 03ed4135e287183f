CONFIG := signoff/frelto.toml
CONFIGS := signoff/frelto_layout.toml signoff/frelto_schematic.toml signoff/frelto.toml
PYTHON ?= python3

.PHONY: sim test pytest rules signoff pending lock clean layout lvs-source plot-layout datasheet

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CIRCUITS := $(wildcard circuits/*.spice)

# Main figures at tt in both modes, from the extracted core
sim: layout lvs-source
	signoff sim $(CONFIG) settle openloop loop noise offset supply model --corner tt --samples 0

test: layout pytest rules signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when one fails, and make fails after the last.
signoff: layout lvs-source
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

rules: build/layout/frelto.gds
	$(PYTHON) layout/rules.py $< frelto

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

# LAYOUT
layout: build/layout/frelto.gds

build/layout/frelto.gds: layout/frelto.py $(CIRCUITS)
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/frelto.py -rd output=$@

plot-layout: build/layout/frelto.gds
	$(PYTHON) layout/plot.py $< doc/layout.png

# Datasheet curves and tables from runs already made, those of this checkout or of the checkout in RUNS (make
# datasheet RUNS=../clone). The script names the command behind every missing file.
datasheet:
	$(PYTHON) doc/datasheet.py $(RUNS)

# LVS SOURCE
# signoff refuses ideal elements in an LVS source, so the estimated wire loads are dropped.
lvs-source: $(patsubst circuits/%,build/lvs/%,$(CIRCUITS))

build/lvs/%.spice: circuits/%.spice
	mkdir -p build/lvs
	grep -v cparasitic $< > $@

clean:
	rm -rf build

# SWEEPS OUTSIDE CI
# Each writes its own sections of doc/corners.md from runs in build/sweeps. The crossings run on the schematic
# and on the extracted core.
.PHONY: crossings mismatch

crossings: layout lvs-source
	$(PYTHON) sweeps/record.py crossings

mismatch:
	$(PYTHON) sweeps/record.py mismatch
