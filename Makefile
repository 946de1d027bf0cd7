PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: main test setup tables pytest layout signoff sim datasheet plots crossings clean

# Setup runs before anything is built, even under -j.
.NOTPARALLEL: main test

# MAIN JOB
main: setup tables layout
	signoff run signoff/railfda.toml
	cat build/signoff/railfda/spec/table.md

# CI
test: setup tables pytest layout signoff

setup:
	@PYTHON=$(PYTHON) sh tools/setup.sh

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

# DATASHEET
# Tables and curves come from the sign-off run that make main leaves, with the extracted
# first stage, and from the datasheet's own benches at tt, which hold no row.
SIGNOFF_RUN := build/signoff/railfda/spec

datasheet: layout
	signoff sim benches/datasheet.toml powerdown modechange --corner tt --out build/datasheet
	signoff sim benches/datasheet.toml noise_density --corner tt --at mode=1,0 --out build/datasheet_noise
	$(PYTHON) tools/datasheet.py --output doc/datasheet_tables.rst --name "signoff run signoff/railfda.toml" \
		--date "$$(date -r $(SIGNOFF_RUN)/values.csv +%Y-%m-%d)" extracted=$(SIGNOFF_RUN)

plots: layout
	$(PYTHON) tools/plots.py $(SIGNOFF_RUN) build/datasheet/spec build/datasheet_noise/spec
	$(PYTHON) tools/plot_layout.py build/layout/railfda_stage1.gds --output doc/plots/stage1_layout.png
	$(PYTHON) tools/model_records.py $(SIGNOFF_RUN)/model/tt $(SIGNOFF_RUN)/values.csv \
		--run "signoff run signoff/railfda.toml of $$(date -r $(SIGNOFF_RUN)/values.csv +%Y-%m-%d)"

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
