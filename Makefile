CONFIG := signoff/frelto.toml
PYTHON ?= python3

.PHONY: sim test pytest signoff pending lock clean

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

clean:
	rm -rf build
