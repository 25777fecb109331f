# Selmora: build every layout and netlist from source, then sign off
PYTHON ?= python3
CELLS := build/cells
CONFIGS := signoff/primitives.toml signoff/laser_driver.toml

.PHONY: all deps cells signoff test clean

all: signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

cells: deps
	$(PYTHON) -m selmora.build --out $(CELLS)

# Every configuration runs even when an earlier one fails, so one run shows all verdicts.
signoff: cells
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

test: deps
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
