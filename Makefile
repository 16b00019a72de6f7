# Daula LNA

PYTHON ?= python3
CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
SEEDS ?= 40
BENCHES ?= ac noise stability balance supply tran
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Map a process and temperature onto the locked corner with the same process
corner_name = $(if $(filter tt,$(CORNER)),tt,$(if $(filter ff,$(CORNER)),ff_cold,$(if $(shell awk 'BEGIN{exit !($(TEMP) > 27)}' && echo hot),ss_hot,ss_cold)))

.PHONY: tables size sim mc test pytest signoff pending layout model datasheet clean

tables: build/tables/nfet_01v8.csv

build/tables/nfet_01v8.csv: scripts/tables.py
	$(PYTHON) scripts/tables.py

size: build/size/sizes.spice
	cp build/size/sizes.spice netlist/sizes.spice

build/size/sizes.spice: build/tables/nfet_01v8.csv $(wildcard scripts/*.py) $(filter-out netlist/sizes.spice,$(wildcard netlist/*.spice))
	$(PYTHON) scripts/size.py

sim:
	signoff sim signoff/lna.toml $(BENCHES) --corner $(corner_name) --at vdd=$(VDD) --at temp=$(TEMP) --out build/sim/$(CORNER)_$(VDD)_$(TEMP)

mc:
	signoff sim signoff/lna.toml balance --corner $(corner_name) --at vdd=$(VDD) --at temp=$(TEMP) --samples $(SEEDS) --out build/mc/$(CORNER)_$(VDD)_$(TEMP)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: build/size/sizes.spice
	@status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

layout: build/layout/lna_core.gds

build/layout/lna_core.gds: layout/lna_core.py $(filter-out netlist/lna.spice netlist/lna_match.spice netlist/coil.spice,$(wildcard netlist/*.spice))
	$(PYTHON) layout/lna_core.py

model datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

clean:
	rm -rf build
