# Selmora: build every layout and netlist from source, then sign off
PYTHON ?= python3
CELLS := build/cells
CONFIGS := signoff/primitives.toml signoff/laser_driver.toml

.PHONY: all deps cells signoff test trim startup-slow clean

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

# The 1 ms VDD ramp at every corner, on the extracted block once it has a layout and on
# its schematic until then. No row reads it, so signoff run leaves it out, and we fail
# here when a corner prints no settle_us.
STARTUP_CONFIG ?= signoff/laser_driver.toml
JOBS ?= 2
startup-slow: cells
	signoff sim $(STARTUP_CONFIG) startup_slow -j $(JOBS) --out build/startup_slow
	@missing=""; \
	for log in build/startup_slow/spec/startup_slow/*/command.log; do \
		grep -q '^settle_us = ' $$log 2>/dev/null || missing="$$missing $$log"; \
	done; \
	if [ -n "$$missing" ]; then echo "startup-slow: no settle_us in$$missing"; exit 1; fi

# Weight codes at every corner, on the block's schematic until it has a layout. Corners run
# in parallel, at most four at once, each ngspice run on one thread.
TRIM_JOBS ?= 4
trim: deps
	$(PYTHON) -m selmora.build --out $(CELLS) laser_driver
	$(PYTHON) -m selmora.trim --jobs $(TRIM_JOBS)

clean:
	rm -rf build

# The runs that settle the design review's findings R1 to R4 on the block's schematic,
# at most three ngspice runs at once. Each finding's figures go to build/review/R*.txt.
REVIEW_JOBS ?= 3
.PHONY: review
review: deps
	$(PYTHON) -m selmora.build --out $(CELLS) laser_driver
	$(PYTHON) -m selmora.review --jobs $(REVIEW_JOBS)
