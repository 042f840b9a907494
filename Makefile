PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build rtl tables test signoff results check review-runs iip3 crossings clean

all: build

# BUILD
build: rtl tables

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

tables:
	$(PYTHON) tools/gmid.py build

# TESTS
test: build
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
# Every configuration is run whole. The verdict is the last line of each run.
signoff: build
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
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

iip3: build
	$(PYTHON) benches/iip3_sweep.py --title "$(TITLE)"

crossings: build
	$(PYTHON) benches/crossings.py --title "$(TITLE)"

clean:
	rm -rf build
