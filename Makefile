# =============================================================================
# Makefile - build, layout and sign-off targets of trimamp
# =============================================================================
# trimamp: build and sign-off targets. `make` signs off the macro and prints
# its results table; `make test` is the project's test command (pytest, then
# signoff run on each configuration in signoff/).
SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all signoff test pytest pending crossings clean

all: signoff

signoff:
	signoff run signoff/trimamp.toml
	@cat spec/table.md

pytest:
	$(PYTHON) -m pytest -q

test: pytest
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

crossings:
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
