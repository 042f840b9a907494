PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build rtl tables layout layout-picture test signoff results check review-runs iip3 buffer-iip3 crossings p1db supply-rejection blocker large-signal datasheet-plots datasheet-table clean

all: build

# PYTHON PACKAGES
# Every target that runs the project's Python depends on this stamp, so a fresh clone needs no
# set-up of its own.
DEPS := build/.requirements

$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p build
	cp requirements.txt $@

# BUILD
build: $(DEPS) rtl tables layout

COSIM_DIR ?= build/rtl/cosim

rtl: $(COSIM_DIR)/sloop_sar_cosim.so

# Verilator image of the SAR for d_cosim. vlnggen takes only .v sources and builds in its
# working folder. It exits 0 on failure, so the old image is removed first and the new one checked.
# --x-initial-edge gives the two-state model the time-zero edge on rst_n that resets it.
$(COSIM_DIR)/sloop_sar_cosim.so: rtl/sloop_sar_cosim.sv rtl/sloop_sar.sv
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp rtl/sloop_sar_cosim.sv $(COSIM_DIR)/sloop_sar_cosim.v
	cp rtl/sloop_sar.sv $(COSIM_DIR)/sloop_sar.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -sv --x-initial-edge --top-module sloop_sar_cosim -j 2 sloop_sar_cosim.v sloop_sar.v
	test -f $@

tables: $(DEPS)
	$(PYTHON) tools/gmid.py build

# LAYOUT OF THE CORE
# Magic's device generators and gdstk; the GDS is built here and never committed.
layout: build/layout/sloop_core.gds build/extracted/sloop_core_merged.spice

build/layout/sloop_core.gds: layout/sloop_core.py layout/devices.tcl ip/sloop_core.sp $(DEPS)
	$(PYTHON) layout/sloop_core.py $@

# The benches of sloop_front simulate Magic's extraction of the core with its parallel fingers
# merged, which gives the same figures in half the time (doc/merged_fingers.md). signoff extract
# matches the layout to the schematic before it writes Magic's netlist, and signoff matches the
# merged netlist again before each run.
build/extracted/sloop_core_merged.spice: build/layout/sloop_core.gds layout/merge_fingers.py
	signoff extract signoff/sloop_core.toml sloop_core
	$(PYTHON) layout/merge_fingers.py build/extracted/sloop_core.spice $@

# The picture in doc/ is committed; this target renews it.
layout-picture: build/layout/sloop_core.gds
	klayout -zz -rd gds=$< -rd png=doc/plots/layout.png -r layout/render.py

# TESTS
test: build
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
# Every configuration is run whole. The verdict is the last line of each run. The configurations
# run side by side, so that the small ones use the cores that sloop_front leaves idle while its
# last long runs finish. Each run's output is printed once all have ended.
SIGNOFF_LOGS := build/signoff-logs

signoff: build
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); \
	    signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
	    echo $$? > $(SIGNOFF_LOGS)/$$name.status; \
	    echo "== $$config ended after $$(( $$(date +%s) - start )) s" | tee $(SIGNOFF_LOGS)/$$name.time ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat $(SIGNOFF_LOGS)/$$name.log; \
	  cat $(SIGNOFF_LOGS)/$$name.time; \
	  [ "$$(cat $(SIGNOFF_LOGS)/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# RESULTS TABLE
results: build
	@for config in $(CONFIGS); do signoff run $$config || true; done
	@cat build/signoff/*/spec/table.md

check: test signoff

# COVERING RUNS OF THE DESIGN REVIEW
review-runs: build
	$(PYTHON) benches/review_runs.py

# RECORDED SWEEPS, OUTSIDE CI
# TITLE names the section of the record that a run writes or replaces.
TITLE ?= Current design

# Two-tone sweeps of the extracted core at tt, recorded in doc/iip3_sweep.md
iip3: build
	$(PYTHON) benches/iip3_sweep.py front --title "$(TITLE)"

buffer-iip3: build
	$(PYTHON) benches/iip3_sweep.py buffer --title "$(TITLE)"

crossings: build
	$(PYTHON) benches/crossings.py --title "$(TITLE)"

# Large-signal figures of the extracted core at tt, recorded in doc/large_signal.md
p1db: build
	$(PYTHON) benches/large_signal.py p1db --title "$(TITLE)"

supply-rejection: build
	$(PYTHON) benches/large_signal.py supply --title "$(TITLE)"

blocker: build
	$(PYTHON) benches/large_signal.py blocker --title "$(TITLE)"

large-signal: p1db supply-rejection blocker

# DATASHEET
# RUNS names the run folders that hold the benches' files (spec/sp, spec/noise, spec/chain); the
# default is the folder of a whole signoff run.
RUNS ?= build/signoff/sloop_front

datasheet-plots: $(DEPS)
	$(PYTHON) doc/plots/make_plots.py $(RUNS)

# Reads build/signoff/NAME/report.json of every configuration; SIGNOFF_RUNS names another folder.
SIGNOFF_RUNS ?= build/signoff

datasheet-table: $(DEPS)
	$(PYTHON) doc/datasheet_table.py --runs $(SIGNOFF_RUNS)

clean:
	rm -rf build
