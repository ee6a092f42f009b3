# =============================================================================
# Makefile - build, layout and sign-off targets of trimamp
# =============================================================================
# `make` draws the core and signs off the macro, then prints its results
# table; `make test` is the project's test command (pytest, the core's
# layout, then signoff run on each configuration in signoff/); `make
# crossings` runs the benches at the corner crossings (outside CI).
SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all signoff test pytest pending crossings clean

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

# the drawn core: layout/core.py writes build/gds/core.gds; its PNG is doc/img/core.png
.PHONY: layout layout-png
layout:
	$(PYTHON_EXE) layout/core.py

layout-png: layout
	$(PYTHON_EXE) layout/png.py

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
