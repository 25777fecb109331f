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
# extracted layout. No row reads it, so it runs here and not in signoff. The extraction keeps its
# logs and netlists in a folder of its own, because signoff extract empties its --out folder and
# would otherwise clear the logs of a sign-off run.
.PHONY: dac-ac
dac-ac: cells
	signoff extract signoff/laser_driver.toml square_dac cube_dac --out build/dac_ac/extract --to build/dac_ac/extracted
	@for cell in square_dac cube_dac; do \
		$(PYTHON) -m selmora.dac_ac $(CELLS)/$$cell.spice $$cell || exit 1; \
		$(PYTHON) -m selmora.dac_ac build/dac_ac/extracted/$$cell.spice $$cell || exit 1; \
	done

# The block built from its cells' extracted views, with the floorplan's wiring capacitance between
# cells, for design runs only (doc/extracted_block.md). signoff extract keeps its logs in a folder
# of its own, because its default is the sign-off run's build/signoff/laser_driver.
XBLOCK := build/xblock
XJOBS ?= 2
XCELLS ?= all
XVIEWS ?= build/views
XWIRING ?= 1
XCODES ?=
BENCH ?= ac
CORNERS ?= tt
XBLOCK_WRITE = $(PYTHON) -m selmora.xblock write --cells $(XCELLS) --views $(XVIEWS) \
	$(if $(filter 0,$(XWIRING)),--no-wiring) --out $(XBLOCK)
.PHONY: xblock xblock-sim xblock-trim
xblock:
	$(if $(filter-out 0 1,$(XWIRING)),$(error XWIRING must be 1 or 0, not $(XWIRING)))
	$(PYTHON) -m selmora.build --out $(CELLS) laser_driver
	signoff extract signoff/laser_driver.toml -j $(XJOBS) --out $(XBLOCK)/extract
	$(PYTHON) -m selmora.view --extracted build/extracted --out build/views
	$(XBLOCK_WRITE)
	signoff validate $(XBLOCK)/laser_driver.toml

# One bench on the netlist that make xblock wrote, rewritten first for XCELLS and XWIRING. With
# XCODES the benches read their weight codes from that file instead of trim/codes.toml.
xblock-sim:
	$(if $(filter-out 0 1,$(XWIRING)),$(error XWIRING must be 1 or 0, not $(XWIRING)))
	@test -z "$(XCODES)" || test -f "$(XCODES)" || { echo "xblock-sim: no codes file $(XCODES)"; exit 1; }
	$(XBLOCK_WRITE)
	signoff validate $(XBLOCK)/laser_driver.toml
	@status=0; \
	$(if $(XCODES),SELMORA_CODES=$(abspath $(XCODES))) signoff sim $(XBLOCK)/laser_driver.toml $(BENCH) \
		--corner $(CORNERS) -j $(XJOBS) --out $(XBLOCK)/run_$(BENCH) \
		|| { status=$$?; echo "xblock-sim: signoff sim exited with $$status"; }; \
	$(PYTHON) -m selmora.xblock figures --run $(XBLOCK)/run_$(BENCH) --bench $(BENCH) --corners $(CORNERS) \
		|| status=1; \
	exit $$status

# Weight codes at every corner on the same netlist, kept apart from trim/codes.toml, which stays
# the codes of the netlist that signoff simulates.
xblock-trim:
	@test -f $(XBLOCK)/laser_driver.spice || { echo "xblock-trim: no $(XBLOCK)/laser_driver.spice, run make xblock first"; exit 1; }
	$(PYTHON) -m selmora.trim --netlist $(XBLOCK)/laser_driver.spice --codes trim/xblock_codes.toml \
		--report trim/xblock_report.md --work $(XBLOCK)/trim --jobs $(TRIM_JOBS)
