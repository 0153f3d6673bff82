# latchshift: `make` builds the venv, every cell, their characterisation and the logic tile with its 2x2 macro;
# `make test` runs every check (see README).
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
STAMP  := $(VENV)/.installed
JOBS   ?= $(shell nproc)
# every tool process of a run (make steps, test workers and their pools together) takes one of JOBS slots
export LATCHSHIFT_JOBS := $(JOBS)
CELLS  := $(sort $(patsubst cells/%/cell.toml,%,$(wildcard cells/*/cell.toml)))
SRC    := $(wildcard src/latchshift/*.py) tech/template.toml
GDS    := $(CELLS:%=build/gds/%.gds)
# every step's CPU into build/cost (reports/ci_cost.md; `make ci-cost`)
REC    := $(PYTHON) src/latchshift/cost.py step

# char and tile run side by side (each prints its progress line by line)
MAKEFLAGS += --jobs=3
.SECONDEXPANSION:
.PHONY: all venv gds char liberty lef lef-check block cfgarray routability tile macro-views lclayout test summary clean ci-cost
all: gds char tile

venv: $(STAMP)
$(STAMP): pyproject.toml
	@command -v $(PYTHON) >/dev/null || { echo "latchshift: error: $(PYTHON) not found"; exit 2; }
	$(REC) venv -- $(PYTHON) -m venv $(VENV)
	$(REC) venv -- $(VENV)/bin/pip install -q --upgrade pip
	$(REC) venv -- $(VENV)/bin/pip install -q -e .
	touch $@

build/gds/%.gds: cells/%/cell.toml $$(wildcard cells/$$*/*.cdl) $(SRC) | $(STAMP)
	@$(REC) gds:$* -- $(PY) -m latchshift gds $* $@

gds: $(GDS)

# characterisation into build/char_cache (make test reuses it); `make liberty` rewrites the committed
# lib/*.lib and cells/*/*_datasheet.md, which make test compares with a fresh regeneration
char: $(STAMP)
	$(REC) char -- $(PY) -m latchshift.characterise
liberty: $(STAMP)
	$(PY) -m latchshift.views liberty
	$(PY) -m latchshift.views datasheets

# LEF views (committed; make test checks them against the layout), the routed OpenROAD block
lef: $(STAMP)
	$(PY) -m latchshift.lef
lef-check: $(STAMP)
	$(PY) -m latchshift.lef --check
block: $(STAMP)
	$(PY) -m latchshift.block run && $(PY) -m latchshift.block report
# the logic tile (OpenROAD, Magic / KLayout DRC, LVS) into build/tile and the 2x2 macro of four abutted tiles
# (klayout.db, Magic / KLayout DRC, LVS) into build/macro, each reused while its inputs are unchanged (make test
# checks both); it runs beside the characterisation (the router's last iterations use one core)
tile: $(STAMP)
	$(REC) tile -- $(PY) -m latchshift.macro run
# `make macro-views` writes macro/macro2x2.lef from the macro build
macro-views: $(STAMP)
	$(PY) -m latchshift.macro lef
cfgarray: $(STAMP)
	$(PY) -m latchshift.cfgarray run && $(PY) -m latchshift.cfgarray report
# reports/routability.md: gcd's logic, the block, the configuration array, the LUT and the LE (each built, or
# reused while unchanged) and ORFS's gcd on the kit's hs cells
routability: $(STAMP)
	$(PY) -m latchshift.routability run && $(PY) -m latchshift.routability report

# regenerate the committed lclayout results (slow, not deterministic; not part of make or make test)
lclayout: $(STAMP)
	$(PY) -m latchshift.lclayout_route run lsc_inv_1 lsc_inv_2 lsc_inv_4 lsc_buf_1 lsc_tiehi lsc_tielo --tries 3

# every check of every cell, in parallel, then the damaged copies and bad inputs; a summary at the end
test: all
	@rm -rf build/results
	@start=$$(date +%s); \
	$(REC) test -- $(PY) -m pytest -n $(JOBS) --dist loadgroup -p no:cacheprovider -v --no-header tests; rc=$$?; \
	$(REC) summary -- $(PY) -m latchshift summary; \
	$(REC) summary -- $(PY) -m latchshift.unmet; \
	echo "make test: $$(( $$(date +%s) - start )) s"; $(PY) -m latchshift.cost total; exit $$rc

# the CPU benchmark (not a timed test): the whole check from an empty build/, then reports/ci_cost.md beside the
# runs before it (LABEL names this run)
LABEL ?= $(shell git rev-parse --short HEAD)
ci-cost: $(STAMP)
	rm -rf build
	$(MAKE) all
	$(MAKE) test
	$(PY) -m latchshift.cost report --label "$(LABEL)"

summary:
	@$(PY) -m latchshift summary

clean:
	rm -rf build
