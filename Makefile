# trimamp: build and sign-off targets. `make` signs off the macro and prints
# its results table; `make test` is the project's test command (pytest, then
# signoff run on each configuration in signoff/).
SHELL := /bin/bash
PYTHON ?= python3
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

pending:
	@cat signoff/pending

# Corner crossings outside CI (the specification's ranges allow them): each
# block's shortest bench at ss/3.6 V, ff/3.0 V hot and the passives swapped.
# Results are written to runs/crossings.md, failures too.
crossings:
	$(PYTHON) benches/crossings.py > runs/crossings.md

clean:
	rm -rf build spec
