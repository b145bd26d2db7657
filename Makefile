# Purtick: build, the main loop run, and the tests

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all loop test unit signoff pending plots clean

all: cosim

include rtl/rtl.mk

# the whole transistor loop at typical, integer and fractional, printing its figures and
# recording them in doc/results/loop_whole_tt.md (about an hour of CPU a run)
loop: cosim
	LOOP_RUNS=whole $(SIGNOFF) sim signoff/purtick.toml loop --corner tt --out build/loop_whole

unit: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim
	$(SIGNOFF) run signoff/purtick.toml
	$(SIGNOFF) run signoff/ring.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pending unit signoff

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
