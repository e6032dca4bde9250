# LEAN build: netlists, typical-corner benches, tests and sign-off.
#   make          netlists, then every bench of signoff/lean.toml at tt, and a table of results
#   make netlist  build/xschem/<name>.spice from each xschem/<name>.sch
#   make layout   build/layout/lean_ea.gds from layout/lean_ea.tcl (Magic)
#   make plot     doc/plots/lean_ea_layout.png from the built layout
#   make test     pytest, then 'signoff run' on each configuration in signoff/
#   make venv     build/venv with the package and its test and plot extras
#   make clean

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

.PHONY: all netlist layout plot sim test pytest signoff venv clean

all: sim

# ---- netlists: one file rule a schematic, so only changed ones rerun ----
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(SYMBOLS) xschem/xschemrc
	@rm -f $@
	mkdir -p $$HOME/.xschem build/xschem && xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1 \
	  || { status=$$?; cat build/xschem/$*.log >&2; echo "make: xschem exit status $$status on $<" >&2; exit 1; }
	@test -s $@ || { cat build/xschem/$*.log >&2; echo "make: xschem wrote no netlist $@ for $<" >&2; exit 1; }

# ---- layout of the drawn core ----
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/lean_ea.gds

build/layout/lean_ea.gds: layout/lean_ea.tcl
	@mkdir -p build/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lean_ea.tcl < /dev/null > build/layout/lean_ea.log 2>&1 \
	  || { cat build/layout/lean_ea.log >&2; echo "make: magic failed on layout/lean_ea.tcl" >&2; exit 1; }
	@test -s $@ || { cat build/layout/lean_ea.log >&2; echo "make: magic wrote no $@" >&2; exit 1; }

plot: build/layout/lean_ea.gds
	klayout -zz -rd gds=$< -rd png=doc/plots/lean_ea_layout.png -r layout/plot.py

# ---- benches at the typical corner, logs in build/sim/ ----
sim: netlist layout $(STAMP)
	@test -f $(CONFIG) || { echo "make: $(CONFIG) is missing: no benches to run (it lists the [[bench]] entries)" >&2; exit 1; }
	@mkdir -p build/sim && rm -f build/sim/*.log build/sim/*.rc
	@benches=$$($(PY) tools/benches.py list $(CONFIG)); \
	for bench in $$benches; do \
	  echo "signoff sim $(CONFIG) $$bench --corner tt > build/sim/$$bench.log"; \
	  status=0; $(WITH_VENV) signoff sim $(CONFIG) $$bench --corner tt > build/sim/$$bench.log 2>&1 || status=$$?; \
	  echo $$status > build/sim/$$bench.rc; \
	done
	@$(PY) tools/benches.py table $(CONFIG) build/sim | tee build/sim/results.txt

# ---- tests ----
test: pytest signoff

# pytest exits non-zero on a failure and with 5 when it collected no test: both stop make.
pytest: $(STAMP)
	$(PY) -m pytest tests/

signoff: netlist layout $(STAMP)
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
