CELLS := INV_X1 BUF_X2 TIE MIN3_X1 MAJ3_X1 MAJ3P_X1 FA_X1 FAP_X1 FILL1 FILL4
SCHEMATICS := $(CELLS)
PYTHON311 ?= python3.11
VENV := .venv/fuma
HDL21 := .venv/hdl21
PYTHON := $(VENV)/bin/python
export PDK := ihp-sg13g2
export TMPDIR := /tmp

KIT_CELLS := sg13g2_inv_1 sg13g2_buf_2 sg13g2_nand2_1 sg13g2_o21ai_1
# kit cells of the mapped full adder, extracted for the benches alone
KIT_ADDER := sg13g2_xor2_1 sg13g2_and2_1 sg13g2_a21o_1
WORKERS ?= $(shell nproc)
TYPICAL := lib/fuma_typ_1p20V_25C.lib

.PHONY: all venvs spice gds lef extract lib kit block verilog views sizing test unit unit-rules signoff clean

all: spice gds lef lib verilog

# venvs
venvs: $(VENV)/ready $(HDL21)/ready

$(VENV)/ready:
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check klayout==0.30.12 pytest==8.3.4
	$(PYTHON) -c "import klayout.db, pytest"
	touch $@

$(HDL21)/ready:
	$(PYTHON311) -m venv $(HDL21)
	$(HDL21)/bin/pip install --quiet --disable-pip-version-check hdl21==7.0.0 ihp-hdl21==7.0.0
	$(HDL21)/bin/python -c "import hdl21, ihp_hdl21"
	touch $@

# views, built under build/
spice: $(HDL21)/ready
	$(HDL21)/bin/python -m fuma.circuits build/spice $(SCHEMATICS)

gds: $(VENV)/ready
	$(PYTHON) -m fuma.draw --spice spice --out build/gds $(CELLS)

lef: gds
	$(PYTHON) -m fuma.views.lef --gds build/gds --spice spice --out build/lef $(CELLS)

extract: lef
	signoff extract signoff/fuma.toml $(CELLS) $(KIT_CELLS) $(KIT_ADDER)

lib: extract
	$(PYTHON) -m fuma.characterise --workers $(WORKERS) --lef build/lef --out build/lib $(CELLS)

kit: extract
	$(PYTHON) -m fuma.characterise --workers $(WORKERS) --prefix kit --lef $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef \
		--out build/kit --work build/characterise-kit $(KIT_CELLS)

# specify delays come from the committed typical Liberty
verilog: $(VENV)/ready
	$(PYTHON) -m fuma.views.verilog build/verilog --liberty $(TYPICAL)

# copy fresh views over the committed ones; the Verilog follows the copied typical Liberty
views: spice gds lef lib
	cp build/spice/*.spice spice/
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(PYTHON) -m fuma.views.verilog verilog --liberty $(TYPICAL)

# the sizing loop rewrites fuma/circuits/sized.toml and doc/sizing.rst; make views then redraws the sized cells
sizing: extract $(HDL21)/ready
	$(PYTHON) -m fuma.sizing --workers $(WORKERS) MAJ3_X1 FA_X1

test: unit kit block signoff

unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/fuma.toml

clean:
	rm -rf build

unit-rules: $(VENV)/ready
	$(PYTHON) -m pytest -q tests/test_rules.py


# routed block
BLOCK_WORK := $(abspath build/block/work)
BLOCK_LOGS := $(BLOCK_WORK)/logs/ihp-sg13g2/voted_bus/base
block: gds lef
	@[ -n "$(FLOW_HOME)" ] && [ -f "$(FLOW_HOME)/Makefile" ] || { echo "block: FLOW_HOME does not name the OpenROAD flow scripts"; exit 1; }
	@command -v openroad >/dev/null && command -v yosys >/dev/null || { echo "block: openroad and yosys must be on PATH"; exit 1; }
	rm -rf $(BLOCK_WORK)
	mkdir -p build/block
	start=$$(date +%s); \
	TMPDIR=/tmp $(MAKE) -C build/block -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/config.mk) \
		WORK_HOME=$(BLOCK_WORK) NUM_CORES=$(WORKERS) > build/block/flow.log 2>&1 || { tail -30 build/block/flow.log; exit 1; }; \
	echo "block flow: $$(( $$(date +%s) - start )) s"
	cp $(BLOCK_WORK)/results/ihp-sg13g2/voted_bus/base/6_final.odb build/block/6_final.odb
	cp $(BLOCK_WORK)/results/ihp-sg13g2/voted_bus/base/6_final.gds build/block/6_final.gds
	grep -h "Die area:" $(BLOCK_LOGS)/5_2_route.log | tail -1
	grep -h "^Design area" $(BLOCK_LOGS)/6_report.log | tail -1
	grep -h "^Total wire length" $(BLOCK_LOGS)/5_2_route.log | tail -8 | grep -v " = 0 um"
	echo "detailed routing iterations: $$(grep -c 'Start .* optimization iteration' $(BLOCK_LOGS)/5_2_route.log)"
