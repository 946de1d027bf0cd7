PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: main test tables pytest layout signoff sim plots clean

# MAIN JOB
main: tables
	signoff run signoff/railfda.toml
	cat build/signoff/railfda/spec/table.md

# CI
test: tables pytest layout signoff

tables:
	$(PYTHON) tools/gmid.py --corner all

pytest:
	$(PYTHON) -m pytest -q tests

layout:
	$(PYTHON) layout/railfda_stage1.py build/layout/railfda_stage1.gds

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

# DESIGN WORK
sim:
	signoff sim signoff/railfda.toml $(BENCH) --corner $(CORNER)

plots: layout
	$(PYTHON) tools/plots.py
	$(PYTHON) tools/plot_layout.py build/layout/railfda_stage1.gds --output doc/plots/stage1_layout.png

clean:
	rm -rf build
