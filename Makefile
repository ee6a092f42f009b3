# =============================================================================
# Makefile - build, layout and sign-off targets of trimamp
# =============================================================================
SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all signoff test pytest pending crossings model-sweep selftrim-samples datasheet-benches ci-record plots rtl clean

all: signoff

signoff: layout rtl
	signoff run signoff/trimamp.toml
	@cat build/signoff/trimamp/spec/table.md

pytest:
	$(PYTHON) -m pytest -q

test: pytest layout rtl
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

crossings: layout rtl
	$(PYTHON) benches/crossings.py

datasheet-benches: layout
	$(PYTHON) benches/datasheet_runs.py

selftrim-samples: layout rtl
	$(PYTHON) benches/selftrim_samples.py

model-sweep: layout
	$(PYTHON) model/sweep.py

# runs/ci.md from the folders that make test (or .ci/run) left in build/
ci-record:
	$(PYTHON) benches/ci_record.py

SPEC ?= build/signoff/trimamp/spec
CURVES ?= build/datasheet/trim_curves/spec
plots:
	$(PYTHON) doc/plots.py $(SPEC) $(CURVES)

# drawn blocks: layout/NAME.py writes build/gds/NAME.gds, layout/lef.py its LEF
# build/lef/NAME.lef; its picture is doc/img/NAME.png
DRAWN := core bias stage2 cmfb trimdac
.PHONY: layout layout-png
layout: $(addprefix layout-,$(DRAWN))

layout-%:
	$(PYTHON_EXE) layout/$*.py
	$(PYTHON) layout/lef.py $*

layout-png: layout
	@set -e; for b in $(DRAWN); do $(PYTHON_EXE) layout/png.py $$b; done

# the engine for ngspice's d_cosim (cells/selftrim.sp runs build/rtl/selftrim_cosim)
rtl: build/rtl/selftrim_cosim

build/rtl/selftrim_cosim: rtl/selftrim_cosim.sv rtl/selftrim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
