CONFIG := signoff/frelto.toml
CONFIGS := signoff/frelto_layout.toml signoff/frelto_schematic.toml signoff/frelto.toml
PYTHON ?= python3

.PHONY: sim test pytest rules supply signoff pending lock clean layout lef lvs-source plot-layout datasheet

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CIRCUITS := $(wildcard circuits/*.spice)

# Main figures at tt in both modes, from the extracted core
sim: layout lvs-source
	signoff sim $(CONFIG) settle openloop loop noise offset supply model --corner tt --samples 0

test: layout lef pytest rules supply signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when one fails, and make fails after the last. The three run at once, because
# each ends on a few long runs that leave most cores idle. Their reports are printed in order once all are done.
signoff: layout lef lvs-source
	rm -rf build/reports && mkdir -p build/reports
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config > build/reports/$$name.log 2>&1; echo $$? > build/reports/$$name.status; } & \
	done; wait
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/reports/$$name.log; \
	  test "$$(cat build/reports/$$name.status)" = 0 || status=1; \
	done; exit $$status

rules: build/layout/frelto.gds
	$(PYTHON) layout/rules.py $< frelto

# SUPPLY PATHS
# Extraction is capacitance only, so the current of every cut on the supply paths and the drop from the pins are
# measured here: the device currents of the schematic at fast_hot in fast mode, shared out over the drawn
# devices, then solved on the drawn rails. doc/supply.md is the drop table of a run of this target.
SUPPLY_RUN := signoff sim signoff/frelto_schematic.toml device_currents --corner fast_hot --at fast=1 --out build/supply/run

supply: build/layout/frelto.gds
	rm -rf build/supply
	mkdir -p build/supply
	$(SUPPLY_RUN) > build/supply/run.out 2>&1 || { cat build/supply/run.out; exit 1; }
	cat build/supply/run.out
	$(PYTHON) layout/row_currents.py build/supply/run $< build/supply/currents.csv --command "$(SUPPLY_RUN)"
	$(PYTHON) layout/supply.py $< frelto build/supply/currents.csv --drop build/supply/drop.md

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

# LAYOUT
layout: build/layout/frelto.gds

build/layout/frelto.gds: layout/frelto.py model/netlist.py $(CIRCUITS)
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/frelto.py -rd output=$@

# LEF abstract, from the drawn GDS with the kit's Magic technology
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

lef: build/layout/frelto.lef

build/layout/frelto.lef: build/layout/frelto.gds layout/lef.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/layout/lef.log 2>&1 || { cat build/layout/lef.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; cat build/layout/lef.log; exit 1; }

plot-layout: build/layout/frelto.gds
	$(PYTHON) layout/plot.py $< doc/layout.png --caption "$$(git diff --quiet HEAD -- layout circuits && echo \
	  "Drawn by make layout at commit $$(git rev-parse --short HEAD)" || echo "Drawn by make layout on uncommitted changes")"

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
