# Purtick: build, the main loop run, and the tests

PYTHON ?= python3
# the Python that has the klayout module
PYTHON_EXE ?= python3
SIGNOFF ?= signoff

.PHONY: all loop crossings test unit signoff pending plots layout gds clean

all: cosim

include rtl/rtl.mk

# The whole transistor loop at typical, integer and fractional (about 70 CPU minutes a run),
# recorded in doc/results/loop_whole_tt.md. signoff sim exits non-zero while the rows that only
# the two-run form prints stay unmeasured, so the record decides whether the run succeeded.
loop: cosim layout
	rm -f doc/results/loop_whole_tt.md
	-LOOP_RUNS=whole $(SIGNOFF) sim signoff/purtick.toml loop --corner tt --out build/loop_whole
	@test -f doc/results/loop_whole_tt.md || { echo "make loop: the whole-loop run wrote no record"; exit 1; }
	@cat doc/results/loop_whole_tt.md

# Each block's shortest bench at the crossings of the ranges (slow and cold, fast and hot at low
# supply, passives against transistors), about an hour of CPU, recorded in doc/results/crossings.md.
# It writes the record even when a figure misses, and then exits 1.
crossings:
	$(PYTHON) benches/crossings.py --jobs 2

unit: cosim
	$(PYTHON) -m pytest -q tests

# The ring's configuration runs beside the main one on two cores, so that it takes no more than
# its share while the main one starts its longest benches; its log is printed after it.
signoff: cosim layout
	mkdir -p build
	$(SIGNOFF) run -j 2 signoff/ring.toml > build/signoff_ring.log 2>&1 & ring=$$!; \
	$(SIGNOFF) run signoff/purtick.toml; purtick=$$?; \
	wait $$ring; ring_status=$$?; \
	cat build/signoff_ring.log; \
	test $$purtick -eq 0 && test $$ring_status -eq 0

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pending unit signoff

plots:
	$(PYTHON) doc/plots.py

# The drawn ring, and the extraction that the main configuration simulates: Magic's netlist with
# its parallel fingers merged into instances with m
layout: gds
	$(SIGNOFF) extract signoff/ring.toml ring
	$(PYTHON) layout/merge_fingers.py build/extracted/ring.spice spice/ring.spice build/layout/ring_merged.spice

# The GDS alone. The layout fault rebuilds only this, because its extraction must fail in LVS.
gds:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/ring.py build/layout/ring.gds

clean:
	rm -rf build
