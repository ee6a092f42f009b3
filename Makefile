# =============================================================================
# Makefile - build, layout and sign-off targets of trimamp
# =============================================================================
# `make` draws the core and signs off the macro, then prints its results
# table; `make test` is the project's test command (pytest, the core's
# layout, then signoff run on each configuration in signoff/). Outside CI:
# `make crossings` runs the benches at the corner crossings, `make
# model-sweep` the model over supply and temperature (runs/), `make plots`
# the datasheet's curves from a sign-off run's folder (doc/img/).
SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all signoff test pytest pending crossings model-sweep plots clean

all: signoff

signoff: layout
	signoff run signoff/trimamp.toml
	@cat build/signoff/trimamp/spec/table.md

pytest:
	$(PYTHON) -m pytest -q

test: pytest layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

crossings: layout
	$(PYTHON) benches/crossings.py

model-sweep: layout
	$(PYTHON) model/sweep.py

SPEC ?= build/signoff/trimamp/spec
plots:
	$(PYTHON) doc/plots.py $(SPEC)

# drawn blocks: layout/NAME.py writes build/gds/NAME.gds, Magic its LEF
# build/lef/NAME.lef; its picture is doc/img/NAME.png
DRAWN := core bias stage2 cmfb
.PHONY: layout layout-png
layout: $(addprefix layout-,$(DRAWN))

layout-%:
	$(PYTHON_EXE) layout/$*.py
	$(PYTHON) layout/lef.py $*

layout-png: layout
	@set -e; for b in $(DRAWN); do $(PYTHON_EXE) layout/png.py $$b; done

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
