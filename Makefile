PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build rtl tables test signoff results check review-runs clean

all: build

# BUILD
build: rtl tables

rtl: build/rtl/sloop_sar.vvp

build/rtl/sloop_sar.vvp: rtl/sloop_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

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

clean:
	rm -rf build
