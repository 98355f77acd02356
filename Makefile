SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
VENV ?= .venv
PY := $(VENV)/bin/python
BLOCKS := dtdc

.PHONY: all setup views schematics size netlists layouts check-layout prims tables models test pytest signoff postrun pending budget clean
all: setup views netlists layouts prims tables models

setup: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# a fresh build of each block's views, which signoff's rebuilt check compares with the committed ones
views: setup
	for b in $(BLOCKS); do $(PY) -m sitlatch.cli schematic $$b --out build/$$b/views; done

# size the dtdc from the locked limits into designs/dtdc/design.toml, which is the committed source and so
# not part of `make`. The wiring per net is the committed table, and energy and delay are left open with
# their reasons (the dtdc manual, Sizing).
size: tables models
	$(PY) -m sitlatch.cli size dtdc --wiring designs/dtdc/wiring.csv \
	  --open "energy=out of reach of the input-stage study's candidates: 333 to 553 fJ predicted on the schematic against 250 (designs/dtdc/README.md)" \
	  --open "delay=out of the sizer's reach with the wiring of the last extraction: 911 ps predicted at best against 640 (designs/dtdc/README.md)"

schematics: setup
	for b in $(BLOCKS); do $(PY) -m sitlatch.cli schematic $$b; done

netlists: setup
	for b in $(BLOCKS); do $(PY) -m sitlatch.cli netlist $$b; done

layouts: setup
	for b in $(BLOCKS); do $(PY) -m sitlatch.cli draw $$b; done

# gm/ID tables of every flavour at the nine process and temperature corners (a stale one is rebuilt)
tables: setup
	$(PY) -m sitlatch.cli gmid

# Pelgrom coefficients of every flavour from a fixed-seed mismatch run at tt_mm (a stale fit is rebuilt)
models: setup
	$(PY) -m sitlatch.cli pelgrom

# the project's own structure check of each block's layout (ABBA pairs, dummies, tap rings, latch symmetry)
check-layout: layouts
	for b in $(BLOCKS); do $(PY) -m sitlatch.cli check-layout $$b; done

prims: setup
	$(PY) -m sitlatch.layout.prims build/prims

# pytest's exit status 5 (no tests collected) fails too
pytest: setup
	rc=0; $(PY) -m pytest -q -p no:cacheprovider || rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "pytest collected no tests: failing" >&2; exit 1; fi; exit $$rc

# signoff gives each planted fault an even share of -j, and only w_halved simulates (80 offset samples):
# -j is the cores times the faults, so that it runs on every core instead of one
CORES ?= $(shell nproc)

# signoff's last line is SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR; this target fails on FAIL and ERROR
# (and on a run that prints no verdict), whatever the exit status
signoff: all
	mkdir -p build
	for cfg in prims $(BLOCKS); do \
	  only=""; [ $$cfg = prims ] && only="--only drc,lvs"; \
	  faults=$$(grep -c '^\[\[fault\]\]' signoff/$$cfg.toml || true); \
	  TIMEFORMAT="signoff $$cfg: %R s wall, %U s user, %S s system"; \
	  time { signoff run signoff/$$cfg.toml $$only -j $$(( $(CORES) * ($${faults:-0} > 0 ? $$faults : 1) )) 2>&1 \
	    | tee build/signoff-$$cfg.txt || true; }; \
	done
	@bad=0; for cfg in prims $(BLOCKS); do \
	  last=$$(grep -E '^SIGNOFF ' build/signoff-$$cfg.txt | tail -1); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*|"SIGNOFF PARTIAL"*) ;; \
	    *) echo "signoff $$cfg: '$${last:-no verdict}'" >&2; bad=1;; esac; \
	done; exit $$bad

# post-run tests: the committed Monte Carlo reference against the fresh run's (postrun/), after signoff
postrun:
	rc=0; $(PY) -m pytest -q -p no:cacheprovider postrun || rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "pytest collected no post-run tests: failing" >&2; exit 1; fi; exit $$rc

pending:
	@echo "---- signoff/pending: items not met yet ----"
	@cat signoff/pending

# core-seconds of one 1 us transient (200 decisions), extracted against schematic netlist (doc/budget.md)
budget: all
	signoff run signoff/dtdc.toml --only pex
	$(PY) -m sitlatch.budget dtdc

test: all pytest check-layout signoff postrun pending

clean:
	rm -rf build
