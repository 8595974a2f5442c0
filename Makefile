VENV := build/venv
PYTHON ?= $(VENV)/bin/python
SETUP := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/requirements.txt)
FLOW_HOME ?= /opt/orfs/flow
TECH_LEF ?= $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
PDK_ROOT ?= /opt/pdk
KIT_LIB ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_LYP ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

CELLS := XOR2_X1 FA_X1 DFFRN_X1 SYNC2RN_X1 RSTSYNC_X1 NAND2_X1 MUX2_X1 INV_X1 INV_X4 BUF_X4 TIEHILO TAP FILL1 FILL2
LEF_CLASS_XOR2_X1 := CORE
LEF_CLASS_FA_X1 := CORE
LEF_CLASS_DFFRN_X1 := CORE
LEF_CLASS_SYNC2RN_X1 := CORE
LEF_CLASS_RSTSYNC_X1 := CORE
LEF_CLASS_NAND2_X1 := CORE
LEF_CLASS_MUX2_X1 := CORE
LEF_CLASS_INV_X1 := CORE
LEF_CLASS_INV_X4 := CORE
LEF_CLASS_BUF_X4 := CORE
LEF_CLASS_TIEHILO := CORE
LEF_CLASS_TAP := CORE WELLTAP
LEF_CLASS_FILL1 := CORE SPACER
LEF_CLASS_FILL2 := CORE SPACER

# cells with Liberty and Verilog, and the corner they are characterised at
CHAR_CELLS := XOR2_X1 FA_X1 DFFRN_X1 SYNC2RN_X1 RSTSYNC_X1 NAND2_X1 MUX2_X1 INV_X1 INV_X4 BUF_X4 TIEHILO
CORNER := typ_1p20V_25C

.PHONY: all library characterisation cost rules gds lef tracks svg extract lib verilog ring access energy gatebench datasheet datasheet-check adder flops gates test pytest signoff views clean \
    platform sdc block gls

all: library characterisation cost energy gatebench block gls

library: gds lef tracks svg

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

svg: gds
	$(PYTHON) -m layout.svg --lyp $(KIT_LYP) -o build/svg $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

characterisation: lib verilog

extract: gds
	signoff extract signoff/dds11t.toml $(CHAR_CELLS)

lib: extract
	$(PYTHON) -m char.characterise --corner $(CORNER) --out build/lib/dds11t_$(CORNER).lib \
	    --json build/char/$(CORNER).json --cost build/char/$(CORNER)_cost.json \
	    --run-dir build/char $(CHAR_CELLS)

# The other two corners with the same characteriser, for their counts; their Liberty is not written.
COST_CORNERS := slow_1p08V_125C fast_1p32V_m40C
cost: extract
	$(foreach corner,$(COST_CORNERS),$(PYTHON) -m char.characterise --corner $(corner) \
	    --json build/char/$(corner).json --cost build/char/$(corner)_cost.json --run-dir build/char $(CHAR_CELLS) &&) true
	$(PYTHON) -m char.cost build/char/$(CORNER)_cost.json $(addprefix build/char/,$(addsuffix _cost.json,$(COST_CORNERS)))

verilog: lib
	$(PYTHON) -m char.verilog --lib build/lib/dds11t_$(CORNER).lib --out build/verilog $(CHAR_CELLS)

# committed views, refreshed by hand after `make` when a layout, the template or a cell changes
views: lef tracks svg
	cp build/lef/*.lef lef/
	cp build/tech/make_tracks.tcl tech/make_tracks.tcl
	mkdir -p doc/cells
	cp build/svg/*.svg doc/cells/
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

ring: gds
	$(PYTHON) rules/ring.py --row build/gds/ring_row.gds $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

access: $(SETUP)
	$(PYTHON) rules/pin_access.py --tech $(TECH_LEF) --site lef/dds11t_site.lef --tracks tech/make_tracks.tcl \
	    $(addprefix lef/,$(addsuffix .lef,$(CELLS)))

# the flops beside the kit flop, all extracted by signoff extract, on one bench; writes
# build/energy/energy.json and benches/energy.sp, the deck that signoff runs as the bench named energy
energy: gds
	$(PYTHON) benches/energy.py

# each gate and the tie beside its kit neighbour, all extracted by signoff extract, on one deck;
# writes build/gatebench/gatebench.json
gatebench: gds adder
	$(PYTHON) benches/gate_bench.py

# doc/datasheet.md from the results of make energy and make gatebench, the committed Liberty and LEF
# and the kit's; datasheet-check holds the committed page to them
datasheet: $(SETUP)
	$(PYTHON) doc/datasheet_page.py

datasheet-check: $(SETUP)
	$(PYTHON) rules/datasheet.py

# FA_X1 from the committed Liberty against ABC's mapping of one adder bit onto the kit's cells,
# CI to CO at one input slew and output load
adder:
	mkdir -p build/adder
	TMPDIR=/tmp yosys -q -p "read_verilog benches/kit_adder.v; synth -top kit_adder; abc -liberty $(KIT_LIB); \
	    opt_clean; tee -q -o build/adder/kit_stat.txt stat -liberty $(KIT_LIB); write_verilog -noattr build/adder/kit_adder.v"
	LIBERTY=$(KIT_LIB) NETLIST=build/adder/kit_adder.v TOP=kit_adder SLEW_NS=0.0966 LOAD_PF=0.0234 \
	    sta -no_init -no_splash -exit benches/adder_carry.tcl > build/adder/kit_carry.txt
	LIBERTY=lib/dds11t_$(CORNER).lib NETLIST=benches/fa_x1_adder.v TOP=fa_x1_adder SLEW_NS=0.0966 LOAD_PF=0.0234 \
	    sta -no_init -no_splash -exit benches/adder_carry.tcl > build/adder/fa_x1_carry.txt
	grep -h "co_.*_ns\|Chip area" build/adder/kit_stat.txt build/adder/kit_carry.txt build/adder/fa_x1_carry.txt

# DFFRN_X1 against the kit's flop from the committed Liberty, and the two-stage cells against two kit flops
flops: $(SETUP)
	$(PYTHON) benches/flop_figures.py --lib lib/dds11t_$(CORNER).lib --kit $(KIT_LIB)

# the gates and the tie against their kit neighbours from the committed Liberty, and the drive of
# INV_X4 and BUF_X4 against INV_X1
gates: $(SETUP)
	$(PYTHON) benches/cell_figures.py --lib lib/dds11t_$(CORNER).lib --kit $(KIT_LIB) \
	    XOR2_X1 NAND2_X1 MUX2_X1 INV_X1 INV_X4 BUF_X4 TIEHILO

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

# FRONT END
BLOCK_WORK := $(abspath build/block)
BLOCK_RESULTS := $(BLOCK_WORK)/results/dds11t/dds_front/base
NUM_CORES ?= $(shell nproc)
FLOW := $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/config.mk) \
    PLATFORM_HOME=$(abspath build/platform) BLOCK_DIR=$(abspath block) WORK_HOME=$(BLOCK_WORK) NUM_CORES=$(NUM_CORES)

platform: gds
	$(PYTHON) block/platform.py --out build/platform/dds11t

sdc: $(SETUP)
	mkdir -p build/block
	$(PYTHON) block/sdc.py --spec block/spec.toml -o build/block/dds_front.sdc

# The flow starts afresh each time, since its own dependencies do not see a changed platform.
block: platform sdc
	rm -rf $(addprefix $(BLOCK_WORK)/,results logs reports objects)
	mkdir -p $(BLOCK_WORK)
	cd $(BLOCK_WORK) && $(FLOW) finish
	cp $(BLOCK_RESULTS)/1_2_yosys.v $(BLOCK_WORK)/dds_front_synth.v
	cp $(BLOCK_RESULTS)/6_final.v $(BLOCK_WORK)/dds_front_final.v
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_WORK)/
	cp $(BLOCK_RESULTS)/6_final.spef $(BLOCK_WORK)/dds_front.spef

# The routed block in Icarus with the routed delays, and its worst clk path in ngspice
GLS_WORK := build/gls
gls: $(SETUP)
	rm -rf $(GLS_WORK)
	mkdir -p $(GLS_WORK)
	cp build/block/dds_front.spef $(GLS_WORK)/
	LIBERTY=lib/dds11t_$(CORNER).lib NETLIST=build/block/dds_front_final.v SPEF=$(GLS_WORK)/dds_front.spef \
	    SDC=build/block/dds_front.sdc SDF=$(GLS_WORK)/dds_front.sdf REPORT=$(GLS_WORK)/path \
	    sta -no_init -no_splash -exit block/gls/sdf.tcl > $(GLS_WORK)/sta.log
	$(PYTHON) block/gls/run.py --netlist build/block/dds_front_final.v --sdf $(GLS_WORK)/dds_front.sdf \
	    --report $(GLS_WORK)/path.json --work $(GLS_WORK)
	$(PYTHON) block/gls/critical_path.py --run-dir $(GLS_WORK)/critical_path --out $(GLS_WORK)/critical_path.txt

# the cells first, then the front end
signoff: library
	signoff run signoff/dds11t.toml
	signoff run signoff/dds_front.toml

test: pytest ring access datasheet-check signoff

clean:
	rm -rf build/gds build/lef build/tech build/svg build/ring build/pin_access build/energy build/gatebench build/adder build/signoff \
	    build/extracted build/char build/lib build/verilog build/platform build/block build/gls
