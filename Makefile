# ------------------------------------------------------------------------------------
# Makefile                   LEAN netlists, benches, tests and sign-off
# ------------------------------------------------------------------------------------

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.DEFAULT_GOAL := all

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
# Benches and sign-off find the venv's python3 (numpy, scipy, lean) first, for their scripts.
WITH_VENV := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

CONFIG := signoff/lean.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SCHEMATICS := $(wildcard xschem/*.sch)
SYMBOLS := $(wildcard xschem/*.sym)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist sim test pytest signoff venv clean

all: sim

# ---- netlists: one file rule a schematic, so only changed ones rerun ----
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(SYMBOLS) xschem/xschemrc
	@rm -f $@
	mkdir -p $$HOME/.xschem build/xschem && xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1 \
	  || { status=$$?; cat build/xschem/$*.log >&2; echo "make: xschem exit status $$status on $<" >&2; exit 1; }
	@test -s $@ || { cat build/xschem/$*.log >&2; echo "make: xschem wrote no netlist $@ for $<" >&2; exit 1; }

# ---- benches at the typical corner, signoff's own table in build/sim/spec/ ----
# bench names as the configuration lists them, in its order
BENCHES = $(shell awk '/^\[\[bench\]\]/ { bench = 1; next } bench && /^name *=/ { gsub(/"/, "", $$3); print $$3; bench = 0 }' $(CONFIG))
JOBS ?= 4

sim: netlist $(STAMP)
	@test -f $(CONFIG) || { echo "make: $(CONFIG) is missing: no benches to run (it lists the [[bench]] entries)" >&2; exit 1; }
	@test -n "$(BENCHES)" || { echo "make: $(CONFIG) lists no [[bench]]" >&2; exit 1; }
	$(WITH_VENV) signoff sim $(CONFIG) $(BENCHES) --corner tt -j $(JOBS) --out build/sim > build/sim.log 2>&1 \
	  || { tail -20 build/sim.log >&2; echo "make: signoff sim failed (build/sim.log)" >&2; exit 1; }
	cat build/sim/spec/table.md

# ---- tests ----
test: pytest signoff

# pytest exits non-zero on a failure and with 5 when it collected no test: both stop make.
pytest: $(STAMP)
	$(PY) -m pytest tests/

signoff: netlist $(STAMP)
	@test -n "$(CONFIGS)" || { echo "make: no configuration signoff/*.toml (other than *.limits.toml) to run" >&2; exit 1; }
	@mkdir -p build; failed=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config > build/signoff-$$name.log"; \
	  $(WITH_VENV) signoff run $$config 2>&1 | tee build/signoff-$$name.log || failed="$$failed $$config"; \
	done; \
	echo "---- signoff/pending ----"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no signoff/pending)"; fi; \
	if [ -n "$$failed" ]; then echo "make: sign-off failed (neither PASS nor OPEN):$$failed" >&2; exit 1; fi

# ---- Python environment ----
venv: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e '.[test,plot]'
	touch $@

clean:
	rm -rf build lean.egg-info .pytest_cache
