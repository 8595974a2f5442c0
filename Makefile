PYTHON ?= build/venv/bin/python
CELLS := XOR2_X1 TAP FILL1
LEF_CLASS_XOR2_X1 := CORE
LEF_CLASS_TAP := CORE WELLTAP
LEF_CLASS_FILL1 := CORE SPACER

.PHONY: all library rules gds lef ring test pytest signoff views clean

all: library

library: gds lef

rules:
	$(PYTHON) tech/rules.py -o tech/rules.toml

gds:
	$(PYTHON) -m layout.build --out build/gds $(CELLS)

lef: gds
	mkdir -p build/lef
	$(PYTHON) -m layout.lef --site -o build/lef/dds11t_site.lef
	$(foreach cell,$(CELLS),$(PYTHON) -m layout.lef --gds build/gds/$(cell).gds \
	    --cdl cells/$(cell)/$(cell).cdl --class $(LEF_CLASS_$(cell)) -o build/lef/$(cell).lef &&) true

# committed views, refreshed by hand after a layout change
views: lef
	cp build/lef/*.lef lef/

ring: gds
	$(PYTHON) rules/ring.py --row build/gds/ring_row.gds $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/dds11t.toml

test: pytest ring signoff

clean:
	rm -rf build/gds build/lef build/ring build/signoff
