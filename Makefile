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

# Every bench of the specification's rows, with the bias and output-stage benches of the
# project rows, once at the crossings of the specification's ranges, outside CI: with the
# extracted first stage, then all schematic. The sign-off takes no single sample, so the
# mismatch rows get two seeded draws each. The tables of doc/crossings.rst are written from
# both runs even when a row misses, and the target then fails with the sign-off's status.
CROSSINGS := ff_hot_rlow,ff_hot_rhigh,ss_cold_rlow,ff_cold_rhigh
CROSSING_BENCHES := loop cmloop icmr psrr thd supply function startup noise settle offset bias outstage
crossings: tables layout
	@set +e; \
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 2 \
		--out build/crossings; extracted=$$?; \
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 2 \
		--schematic --out build/crossings_sch; schematic=$$?; \
	$(PYTHON) tools/crossings_table.py --output doc/crossings_tables.rst \
		"extracted first stage=build/crossings/spec" "schematic=build/crossings_sch/spec" || exit 1; \
	echo "signoff sim exit status: $$extracted extracted, $$schematic schematic"; \
	exit $$(( extracted | schematic ))

clean:
	rm -rf build
