PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: main test tables pytest layout signoff sim plots crossings clean

# MAIN JOB
main: tables layout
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

# Every bench once at the crossings of the specification's ranges, outside CI. The sign-off
# takes no single sample, so the mismatch rows get two seeded draws each.
CROSSINGS := ff_hot_rlow,ff_hot_rhigh,ss_cold_rlow,ff_cold_rhigh
crossings: tables layout
	signoff sim benches/crossings.toml loop cmloop icmr psrr thd supply function startup noise settle offset \
		--corner $(CROSSINGS) --samples 2 --out build/crossings

clean:
	rm -rf build
