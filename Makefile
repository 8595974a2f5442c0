VENV := build/venv
PYTHON ?= $(VENV)/bin/python
SETUP := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/requirements.txt)
FLOW_HOME ?= /opt/orfs/flow
TECH_LEF ?= $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef

CELLS := XOR2_X1 DFFRN_X1 SYNC2RN_X1 RSTSYNC_X1 TAP FILL1
LEF_CLASS_XOR2_X1 := CORE
LEF_CLASS_DFFRN_X1 := CORE
LEF_CLASS_SYNC2RN_X1 := CORE
LEF_CLASS_RSTSYNC_X1 := CORE
LEF_CLASS_TAP := CORE WELLTAP
LEF_CLASS_FILL1 := CORE SPACER

.PHONY: all library rules gds lef tracks ring access sizing test pytest signoff views clean

all: library

library: gds lef tracks

# The stamp is the requirements file that the venv was made from.
$(VENV)/requirements.txt: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

rules: $(SETUP)
	$(PYTHON) tech/rules.py -o tech/rules.toml

gds: $(SETUP)
	$(PYTHON) -m layout.build --out build/gds $(CELLS)

lef: gds
	mkdir -p build/lef
	$(PYTHON) -m layout.lef --site -o build/lef/dds11t_site.lef
	$(foreach cell,$(CELLS),$(PYTHON) -m layout.lef --gds build/gds/$(cell).gds \
	    --cdl cells/$(cell)/$(cell).cdl --class $(LEF_CLASS_$(cell)) -o build/lef/$(cell).lef &&) true

tracks: $(SETUP)
	$(PYTHON) -m layout.tracks -o build/tech/make_tracks.tcl

# committed views, refreshed by hand after a layout or template change
views: lef tracks
	cp build/lef/*.lef lef/
	cp build/tech/make_tracks.tcl tech/make_tracks.tcl

ring: gds
	$(PYTHON) rules/ring.py --row build/gds/ring_row.gds $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

access: $(SETUP)
	$(PYTHON) rules/pin_access.py --tech $(TECH_LEF) --site lef/dds11t_site.lef --tracks tech/make_tracks.tcl \
	    $(addprefix lef/,$(addsuffix .lef,$(CELLS)))

# flops against the kit flop, schematic and extracted; writes benches/flop_energy_schematic.md
sizing: gds
	$(PYTHON) benches/flop_energy_schematic.py

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: library
	signoff run signoff/dds11t.toml

test: pytest ring access sizing signoff

clean:
	rm -rf build/gds build/lef build/tech build/ring build/pin_access build/bench_sizing build/signoff
