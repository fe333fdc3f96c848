# rigyro: build every view of the default design, then test and sign off
PYTHON ?= python3
SOURCES := $(wildcard rigyro/*.py rigyro/candidates/*.py) benches/fai_ac.sp
TABLES := build/tables/passives_tt.csv

.PHONY: all tables sizing netlist layout extracted annotate study pelgrom mismatch test pending clean

all: tables sizing netlist layout

tables: $(TABLES)
sizing: build/sizing/fai.json
netlist: build/spice/fai.spice build/spice/vco.spice
layout: build/gds/fai.gds build/gds/bank_unit.gds build/gds/vco.gds

# gm/ID, gds and capacitance tables of both devices at every corner
$(TABLES): rigyro/tables.py rigyro/kit.py benches/device_sweep.sp
	$(PYTHON) -m rigyro tables --out build/tables

# size from the tables at tt and the Pelgrom table, then close on fai_ac runs at tt
build/sizing/fai.json: design/vco.toml design/pelgrom.csv design/wiring.csv $(wildcard design/centring.csv) $(TABLES) $(SOURCES)
	$(PYTHON) -m rigyro size-fai --design design/vco.toml --fit --out $@

build/spice/fai.spice: build/sizing/fai.json rigyro/blocks.py
	$(PYTHON) -m rigyro netlist --sizing $< --out $@

# the VCO around the FAI: pair, tail, bank of unit cells and enable, sized at tt
build/spice/vco.spice: build/sizing/fai.json design/vco.toml $(TABLES) rigyro/vco.py rigyro/bank.py rigyro/tank.py rigyro/blocks.py
	$(PYTHON) -m rigyro.vco --out $@

build/gds/fai.gds: build/sizing/fai.json rigyro/blocks.py $(wildcard rigyro/layout/*.py)
	$(PYTHON) -m rigyro layout --sizing $< --out $@

# the fine bank's unit cell and its netlist, from the VCO record that the VCO rule writes with its netlist
build/gds/bank_unit.gds build/spice/bank_unit.spice &: build/spice/vco.spice rigyro/bank.py rigyro/blocks.py $(wildcard rigyro/layout/*.py)
	$(PYTHON) -m rigyro.layout.bank --record build/sizing/vco.json --gds build/gds/bank_unit.gds --spice build/spice/bank_unit.spice

# the whole VCO: the FAI, the pair and its bias, and the bank array
build/gds/vco.gds: build/spice/vco.spice build/sizing/fai.json rigyro/vco.py rigyro/bank.py rigyro/blocks.py $(wildcard rigyro/layout/*.py)
	$(PYTHON) -m rigyro.layout.vco --record build/sizing/vco.json --sizing build/sizing/fai.json --out $@

# the extracted netlists that signoff characterises, for the project's own comparisons and the trim table
extracted: build/extracted/fai.spice build/extracted/vco.spice

build/extracted/fai.spice: build/spice/fai.spice build/gds/fai.gds signoff/fai.toml
	signoff extract signoff/fai.toml fai

build/extracted/vco.spice: build/spice/vco.spice build/gds/vco.gds signoff/vco.toml
	signoff extract signoff/vco.toml vco

# the wiring table and the centring, closed on the builds: each pass builds and extracts, and measures how far
# the wiring table moved and how far the middle code at tt lies from the aim. A pass that finds both settled
# logs its figures and stops; any other writes both tables, which the sizer reads, and goes round again.
ANNOTATE_PASSES := 4
ANNOTATE_SETTLED := 5
CENTRE_SETTLED := 1

annotate:
	@pass=1; \
	while :; do \
		echo "== annotate pass $$pass (at most $(ANNOTATE_PASSES))"; \
		$(MAKE) --no-print-directory all extracted || exit 1; \
		moved=$$($(PYTHON) -m rigyro.annotate --moved) || exit 1; \
		error=$$($(PYTHON) -m rigyro.centre --error) || exit 1; \
		echo "== annotate: the table moved by $$moved %, the middle code lies $$error % from the aim"; \
		if awk -v moved="$$moved" -v error="$$error" 'BEGIN { exit !(moved + 0 < $(ANNOTATE_SETTLED) && error + 0 <= $(CENTRE_SETTLED) && error + 0 >= -$(CENTRE_SETTLED)) }'; then \
			$(PYTHON) -m rigyro.annotate --pass $$pass || exit 1; \
			echo "== annotate: settled in pass $$pass"; \
			break; \
		fi; \
		if [ $$pass -ge $(ANNOTATE_PASSES) ]; then \
			echo "== annotate: not settled in $(ANNOTATE_PASSES) passes" >&2; \
			exit 1; \
		fi; \
		$(PYTHON) -m rigyro.annotate --write --pass $$pass || exit 1; \
		$(PYTHON) -m rigyro.centre --write || exit 1; \
		pass=$$((pass + 1)); \
	done

# the FAI topology study, outside CI: every candidate at three corners into doc/fai_topologies.md
study: tables sizing
	$(PYTHON) -m rigyro.fai_study

# AVT and Abeta of both devices from mismatch runs of device pairs, into the committed table
pelgrom:
	$(PYTHON) -m rigyro.pelgrom

# the VCO's frequency spread over 20 mismatch seeds at every corner, into doc/mismatch_study.md
mismatch: netlist
	$(PYTHON) -m rigyro.mismatch

# every test, every sign-off, then the open list; a failure still prints the list
test: all extracted
	status=0; begun=$$(date +%s); \
	$(PYTHON) -m pytest -q -rxs --durations=15 tests || status=1; \
	echo "== pytest took $$(( $$(date +%s) - begun )) s"; \
	for config in signoff/fai.toml signoff/vco.toml; do \
		echo "== signoff run $$config"; begun=$$(date +%s); \
		signoff run $$config || status=1; \
		echo "== signoff run $$config took $$(( $$(date +%s) - begun )) s"; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending (open items)"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

clean:
	rm -rf build spec
