PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: main test setup tables pytest layout signoff sim datasheet plots model-table crossings clean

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

# Every block script; railfda_layout.py is the module they share.
LAYOUTS := $(filter-out layout/railfda_layout.py,$(wildcard layout/railfda_*.py))
layout:
	@set -e; for script in $(LAYOUTS); do \
		$(PYTHON) $$script build/layout/$$(basename $$script .py).gds; done

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

# DESIGN WORK
sim:
	signoff sim signoff/railfda.toml $(BENCH) --corner $(CORNER)

# DATASHEET
# Tables and curves come from the sign-off run that make main leaves, with the drawn blocks
# extracted, and from the datasheet's own benches at tt, which hold no row.
SIGNOFF_RUN := build/signoff/railfda/spec
RIPPLE := 1e6,3e6,10e6,20e6,50e6,100e6,200e6,300e6

datasheet: layout
	signoff sim benches/datasheet.toml powerdown modechange --corner tt --out build/datasheet
	signoff sim benches/datasheet.toml noise_density --corner tt --at mode=1,0 --out build/datasheet_noise
	signoff sim benches/datasheet.toml ripple --corner tt --at mode=1,0 --at ripple=$(RIPPLE) --out build/datasheet_ripple
	$(PYTHON) tools/datasheet.py --output doc/datasheet_tables.rst --name "signoff run signoff/railfda.toml" \
		--date "$$(date -r $(SIGNOFF_RUN)/values.csv +%Y-%m-%d)" extracted=$(SIGNOFF_RUN)

plots: layout
	$(PYTHON) tools/plots.py $(SIGNOFF_RUN) build/datasheet/spec build/datasheet_noise/spec build/datasheet_ripple/spec
	$(PYTHON) tools/plot_layout.py $(foreach cell,stage1 cmfb bias outstage comp,build/layout/railfda_$(cell).gds) --output doc/plots/layout.png
	$(PYTHON) tools/model_records.py $(SIGNOFF_RUN)/model/tt $(SIGNOFF_RUN)/values.csv \
		--run "signoff run signoff/railfda.toml of $$(date -r $(SIGNOFF_RUN)/values.csv +%Y-%m-%d)"

# The model beside the transistors, for doc/model.rst, from the same sign-off run.
model-table:
	$(PYTHON) tools/model_table.py $(SIGNOFF_RUN) --output doc/model_tables.rst \
		--name "signoff run signoff/railfda.toml of $$(date -r $(SIGNOFF_RUN)/values.csv +%Y-%m-%d)"

# Every bench of the specification's rows, with the bias and output-stage benches of the
# project rows, once at the crossings of the specification's ranges, outside CI: with the
# drawn blocks extracted, then all schematic. The benches of the mismatch rows run apart
# with two seeded draws each, as the sign-off takes no single sample; the others run without
# mismatch, because the gain-of-two network's own draw moves their targets. The supply
# current is stated at tt alone, so its bench runs apart and its verdict is not used; the
# table script still fails when it gives no figure. The tables of doc/crossings.rst are
# written from both views even when a row misses, and the target then fails.
CROSSINGS := ff_hot_rlow,ff_hot_rhigh,ss_cold_rlow,ff_cold_rhigh
CROSSING_BENCHES := loop cmloop icmr function startup noise settle ocm bias outstage
MISMATCH_BENCHES := psrr thd offset ocm gain
crossings: tables layout
	@set +e; status=0; \
	for view in extracted schematic; do \
		flag=$$( [ $$view = schematic ] && echo --schematic ); \
		signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
			$$flag --out build/crossings_$$view || status=1; \
		signoff sim benches/crossings.toml $(MISMATCH_BENCHES) --corner $(CROSSINGS) --samples 2 \
			$$flag --out build/crossings_mismatch_$$view || status=1; \
		signoff sim benches/crossings.toml supply --corner $(CROSSINGS) $$flag \
			--out build/crossings_supply_$$view >/dev/null; \
	done; \
	$(PYTHON) tools/crossings_table.py --output doc/crossings_tables.rst \
		"extracted=build/crossings_extracted/spec,build/crossings_mismatch_extracted/spec,build/crossings_supply_extracted/spec" \
		"schematic=build/crossings_schematic/spec,build/crossings_mismatch_schematic/spec,build/crossings_supply_schematic/spec" \
		|| status=1; \
	exit $$status

clean:
	rm -rf build
