CONFIG := signoff/frelto.toml
PYTHON ?= python3

.PHONY: sim test pytest signoff pending lock clean layout lvs-source

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CIRCUITS := $(wildcard circuits/*.spice)

# Main figures at tt in both modes, from the schematic
sim:
	signoff sim $(CONFIG) settle openloop loop noise offset supply --corner tt --samples 0

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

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

# LVS SOURCE
# signoff refuses ideal elements in an LVS source, so the estimated wire loads are dropped.
lvs-source: $(patsubst circuits/%,build/lvs/%,$(CIRCUITS))

build/lvs/%.spice: circuits/%.spice
	mkdir -p build/lvs
	grep -v cparasitic $< > $@

clean:
	rm -rf build
