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

# Device sizes from Optuna's TPE sampler on the schematic, a fixed count of trials at the
# corners that bind, the best few then at every corner. The laser bias of the kept sizing is
# then centred by the bias source's fingers. Writes sizing/laser_driver.toml.
SIZE_TRIALS ?= 24
SIZE_SEED ?= 11
SIZE_JOBS ?= 6
.PHONY: size
size: deps
	$(PYTHON) -m selmora.size --trials $(SIZE_TRIALS) --seed $(SIZE_SEED) --jobs $(SIZE_JOBS)
	$(PYTHON) -m selmora.size --centre --jobs $(SIZE_JOBS)

# Weight codes at every corner, on the block's schematic until it has a layout. Corners run
# in parallel, TRIM_JOBS at once (at most seven), each ngspice run on one thread.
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

# The bracket at every corner of the limits. The sign-off row holds it at tt only, to keep the
# whole run within an hour on two cores, so this is where the other six corners are checked.
# A corner that prints no bracket_margin_lsb fails here even when signoff itself passes.
BRACKET_JOBS ?= 2
.PHONY: bracket
bracket: cells
	@corners=$$($(PYTHON) -c 'from selmora.corners import load_corners; print(",".join(load_corners()))') || exit 1; \
	status=0; \
	signoff sim signoff/laser_driver.toml bracket --corner $$corners -j $(BRACKET_JOBS) --out build/bracket || status=1; \
	missing=""; \
	for corner in $$(echo $$corners | tr , " "); do \
		grep -q "^bracket_margin_lsb = " build/bracket/spec/bracket/$$corner/command.log 2>/dev/null || missing="$$missing $$corner"; \
	done; \
	if [ -n "$$missing" ]; then echo "bracket: no bracket_margin_lsb at$$missing"; exit 1; fi; \
	exit $$status

# IM3 suppression over mismatch at tt, every sample with the tt codes and no retrim. signoff sim
# exits with 1 when any sample misses 10 dB, so its status is only shown and selmora.mc judges
# what the run left. We remove the folder first because signoff keeps an earlier values.csv
# when it cannot read the configuration.
SAMPLES ?= 300
MC_JOBS ?= 2
MC_OUT := build/mc
.PHONY: mc
mc: deps
	$(PYTHON) -m selmora.build --out $(CELLS) laser_driver
	$(PYTHON) -m selmora.mc start --samples $(SAMPLES)
	rm -rf $(MC_OUT)
	signoff sim signoff/laser_driver.toml twotone --corner tt --samples $(SAMPLES) -j $(MC_JOBS) --out $(MC_OUT) \
		|| echo "mc: signoff sim exited with $$?, reading what it left"
	$(PYTHON) -m selmora.mc report --run $(MC_OUT)

# Step and phase of each weight-DAC code at 205 MHz, each DAC cell's schematic against its
# extracted layout. No row reads it, so it runs here and not in signoff.
.PHONY: dac-ac
dac-ac: cells
	signoff extract signoff/laser_driver.toml square_dac cube_dac
	@for cell in square_dac cube_dac; do \
		$(PYTHON) -m selmora.dac_ac $(CELLS)/$$cell.spice $$cell || exit 1; \
		$(PYTHON) -m selmora.dac_ac build/extracted/$$cell.spice $$cell || exit 1; \
	done
