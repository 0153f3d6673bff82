# latchshift: `make` builds the venv and every cell; `make test` runs every check (see README).
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
STAMP  := $(VENV)/.installed
JOBS   ?= $(shell nproc)
CELLS  := $(sort $(patsubst cells/%/cell.toml,%,$(wildcard cells/*/cell.toml)))
SRC    := $(wildcard src/latchshift/*.py) tech/template.toml
GDS    := $(CELLS:%=build/gds/%.gds)

.SECONDEXPANSION:
.PHONY: all venv gds test checks negative summary clean
all: gds

venv: $(STAMP)
$(STAMP): pyproject.toml
	@command -v $(PYTHON) >/dev/null || { echo "latchshift: error: $(PYTHON) not found"; exit 2; }
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .
	touch $@

build/gds/%.gds: cells/%/cell.toml $$(wildcard cells/$$*/*.cdl) $(SRC) | $(STAMP)
	@$(PY) -m latchshift gds $* $@

gds: $(GDS)

# every check of every cell, in parallel, then the damaged copies and bad inputs; a summary at the end
test: all
	@rm -rf build/results
	@start=$$(date +%s); \
	$(PY) -m pytest -n $(JOBS) -p no:cacheprovider -v --no-header tests; rc=$$?; \
	$(PY) -m latchshift summary; \
	echo "make test: $$(( $$(date +%s) - start )) s"; exit $$rc

summary:
	@$(PY) -m latchshift summary

clean:
	rm -rf build
