# sitlatch: size, draw and sign off comparators on SKY130.
#   make        set up (venv, Python packages) and build every view, netlist and layout from source
#   make test   pytest, then signoff on the primitives (drc, lvs) and on every block; prints signoff/pending
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
VENV ?= .venv
PY := $(VENV)/bin/python
BLOCKS := dtdc

.PHONY: all setup views netlists layouts prims test pytest signoff pending clean
all: setup views netlists layouts prims

setup: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# schematic, symbol and benches of each block, written from its design point
views: setup
	for b in $(BLOCKS); do $(PY) -m sitlatch.cli schematic $$b; done

netlists: views
	for b in $(BLOCKS); do $(PY) -m sitlatch.cli netlist $$b; done

layouts: setup
	for b in $(BLOCKS); do $(PY) -m sitlatch.cli draw $$b; done

prims: setup
	$(PY) -m sitlatch.layout.prims build/prims

pytest: setup
	$(PY) -m pytest -q -p no:cacheprovider; rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "pytest collected no tests: failing" >&2; exit 1; fi; exit $$rc

# signoff's exit status is 1 on SIGNOFF FAIL and 2 on SIGNOFF ERROR; OPEN and PARTIAL exit 0
signoff: all
	signoff run signoff/prims.toml --only drc,lvs
	for b in $(BLOCKS); do signoff run signoff/$$b.toml; done

pending:
	@echo "---- signoff/pending: unmet items ----"
	@cat signoff/pending

test: all pytest signoff pending

clean:
	rm -rf build
