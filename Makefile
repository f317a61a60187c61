# ---------------------------------------------------------------------------
# Makefile    build, tests and block benches
# ---------------------------------------------------------------------------
PYTHON  ?= /usr/bin/python3
CORNER  ?= tt
BUILD   := build

.PHONY: all build test clean

all: build

include model/model.mk
include rtl/rtl.mk
include layout/layout.mk

# block benches, one run folder each
bench-%: build
	$(PYTHON) benches/run_deck benches/blocks/$*.sp --corner $(CORNER)

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------------------
# bench library tests
# ---------------------------------------------------------------------------
.PHONY: test-benches

test: test-benches

test-benches:
	$(PYTHON) -m unittest discover -s benches/lib -p "test_*.py"

# ---------------------------------------------------------------------------
# dead-zone and loop gain checks
# ---------------------------------------------------------------------------
.PHONY: check-deadzone

check-deadzone:
	$(PYTHON) benches/check_deadzone $(CORNER)


# ---------------------------------------------------------------------------
# crossing corners, outside CI
# ---------------------------------------------------------------------------
.PHONY: crossings

crossings: build
	signoff extract signoff/pll_vco.toml pll_vco
	$(PYTHON) benches/crossings.py --extracted build/extracted/pll_vco.spice

# ---------------------------------------------------------------------------
# hand-off to lock on transistors, outside CI
# ---------------------------------------------------------------------------
.PHONY: handoff

handoff: build
	signoff extract signoff/pll_vco.toml pll_vco
	$(PYTHON) benches/handoff.py --extracted build/extracted/pll_vco.spice

# ---------------------------------------------------------------------------
# model agreement over N and corner, outside CI
# ---------------------------------------------------------------------------
.PHONY: agreement

agreement: build
	signoff extract signoff/pll_vco.toml pll_vco
	$(PYTHON) benches/agreement.py $(AGREEMENT)

# ---------------------------------------------------------------------------
# first divider edges after the release, outside CI
# ---------------------------------------------------------------------------
.PHONY: edges

edges: build
	$(PYTHON) benches/edges.py --corner $(CORNER)

# ---------------------------------------------------------------------------
# logic flow
# ---------------------------------------------------------------------------
.PHONY: flow

flow:
	$(PYTHON) benches/flow.py

# ---------------------------------------------------------------------------
# plots
# ---------------------------------------------------------------------------
.PHONY: plots

plots: build
	mkdir -p build/runs/osc-tt
	$(PYTHON) benches/osc.py --corner tt --taps lo,tlo,mid,thi,hi > build/runs/osc-tt/figures.txt
	$(MAKE) bench-pump_iv
	$(PYTHON) benches/loop.py --corner tt
	mkdir -p build/runs/cold-tt
	$(BUILD)/bin/pllmodel cold tests/cases/char_tt.txt --n 16 --trace build/runs/cold-tt/trace.txt > build/runs/cold-tt/figures.txt
	$(PYTHON) doc/plots/make_plots.py
