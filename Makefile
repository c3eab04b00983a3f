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

.PHONY: all venvs spice gds lef extract lib kit kit-tables reference block dense verilog views sizing sizing-check load-range test unit unit-rules signoff agreement clean

# each step's start in the log, from which the manual's run times are taken
STAMP = @echo "== $@ at $$(date +%T)"

all: spice gds lef lib verilog

# venvs
venvs: $(VENV)/ready $(HDL21)/ready

$(VENV)/ready:
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check klayout==0.30.12 pytest==8.3.4 pytest-xdist==3.6.1
	$(PYTHON) -c "import klayout.db, pytest, xdist"
	touch $@

$(HDL21)/ready:
	$(PYTHON311) -m venv $(HDL21)
	$(HDL21)/bin/pip install --quiet --disable-pip-version-check hdl21==7.0.0 ihp-hdl21==7.0.0
	$(HDL21)/bin/python -c "import hdl21, ihp_hdl21"
	touch $@

# views, built under build/
spice: $(HDL21)/ready
	$(STAMP)
	$(HDL21)/bin/python -m fuma.circuits build/spice $(SCHEMATICS)

gds: $(VENV)/ready
	$(STAMP)
	$(PYTHON) -m fuma.draw --spice spice --out build/gds $(CELLS)

lef: gds
	$(STAMP)
	$(PYTHON) -m fuma.views.lef --gds build/gds --spice spice --out build/lef $(CELLS)

extract: lef
	$(STAMP)
	signoff extract signoff/fuma.toml $(CELLS) $(KIT_CELLS) $(KIT_ADDER)

lib: extract
	$(STAMP)
	$(PYTHON) -m fuma.characterise --workers $(WORKERS) --lef build/lef --out build/lib $(CELLS)

kit: extract
	$(PYTHON) -m fuma.characterise --workers $(WORKERS) --prefix kit --lef $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef \
		--out build/kit --work build/characterise-kit $(KIT_CELLS)

# the kit cells' tables from the characteriser beside the kit's published ones, a table a cell and corner
KIT_REFERENCE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell
CORNER_NAMES := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C

kit-tables: kit
	for corner in $(CORNER_NAMES); do \
		for cell in $(KIT_CELLS); do \
			$(PYTHON) -m fuma.characterise.compare $(KIT_REFERENCE)_$$corner.lib build/kit/kit_$$corner.lib --common \
				--cells $$cell --title "$$cell at $$corner" --out build/kit/tables/$${cell}_$$corner.rst || exit 1; \
		done; \
	done

# the accuracy of the CI settings against tight ones at every corner, and of the longer step limit before them;
# CI does not run it
REFERENCE_CELLS := INV_X1 MAJ3_X1 FA_X1
# name:options, the options joined by commas
REFERENCE_RUNS := tight:--reference ci: steps200:--steps=200
# bounds in % (median, worst) on the CI settings against the tight run, a table kind each
ACCURACY := --bound delay=0.1,0.5 --bound slew=0.5,1 --bound energy=0.5,10 --bound capacitance=0.1,0.2

reference: extract
	$(STAMP)
	mkdir -p build/reference
	for spec in $(REFERENCE_RUNS); do \
		name=$${spec%%:*}; options=$$(echo $${spec#*:} | tr , ' '); \
		$(PYTHON) -m fuma.characterise --workers $(WORKERS) --lef build/lef $$options \
			--out build/reference/$$name --work build/reference/$$name-work $(REFERENCE_CELLS) > build/reference/$$name.txt \
			|| { cat build/reference/$$name.txt; exit 1; }; \
		tail -1 build/reference/$$name.txt; \
	done
	for corner in $(CORNER_NAMES); do \
		for name in ci steps200; do \
			$(PYTHON) -m fuma.characterise.compare build/reference/tight/fuma_$$corner.lib build/reference/$$name/fuma_$$corner.lib \
				--cells $(REFERENCE_CELLS) --title "$$name against tight at $$corner" --out build/reference/accuracy_$${name}_$$corner.rst \
				|| exit 1; \
		done; \
		$(PYTHON) -m fuma.characterise.compare build/reference/tight/fuma_$$corner.lib build/reference/ci/fuma_$$corner.lib \
			--cells $(REFERENCE_CELLS) $(ACCURACY) > /dev/null || exit 1; \
	done

# specify delays come from the committed typical Liberty
verilog: $(VENV)/ready
	$(STAMP)
	$(PYTHON) -m fuma.views.verilog build/verilog --liberty $(TYPICAL)

# copy fresh views over the committed ones; the drawing reads the committed schematics, so they are copied first,
# and the Verilog follows the copied typical Liberty
views: spice
	cp build/spice/*.spice spice/
	$(MAKE) gds lef lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(PYTHON) -m fuma.views.verilog verilog --liberty $(TYPICAL)

# the sizing loop rewrites fuma/circuits/sized.toml and doc/sizing.rst; make views then redraws the sized cells
sizing: extract $(HDL21)/ready
	$(PYTHON) -m fuma.sizing --workers $(WORKERS) MAJ3_X1 FA_X1

# the sized cells beside the unsized ones over added output loads, for doc/comparison.rst; CI does not run it
RANGE_LOADS := 0 5 10 15 20 30 50 100 200 300
load-range: extract
	for bench in energy_maj3p energy_fap; do \
		$(PYTHON) -m fuma.loadrange $$bench --workers $(WORKERS) --loads $(RANGE_LOADS) --out build/loadrange/$$bench.rst || exit 1; \
	done

# reruns the loop into build/sizing and fails unless it chooses the committed widths; CI does not run it
sizing-check: extract $(HDL21)/ready
	rm -rf build/sizing
	mkdir -p build/sizing
	$(PYTHON) -m fuma.sizing --workers $(WORKERS) --sizes build/sizing/sized.toml --record build/sizing/sizing.rst \
		--expect fuma/circuits/sized.toml MAJ3_X1 FA_X1

# the kit cells' Liberty (make kit) is read by make kit-tables and the comparison documents alone, so CI leaves it out
test: unit block signoff agreement

# the tests shared among WORKERS processes, the users of a module fixture on one worker (tests/conftest.py)
unit: all
	$(STAMP)
	$(PYTHON) -m pytest -q -n $(WORKERS) --dist loadgroup tests

signoff: all
	$(STAMP)
	signoff run signoff/fuma.toml

# the Liberty tables against the sign-off re-simulation of the run just made
agreement: $(VENV)/ready
	$(STAMP)
	$(PYTHON) -m fuma.characterise.agreement build/signoff/fuma/report.json --median-max 0.1 --worst-max 1

clean:
	rm -rf build

unit-rules: $(VENV)/ready
	$(PYTHON) -m pytest -q tests/test_rules.py


# routed block
BLOCK_WORK := $(abspath build/block/work)
BLOCK_LOGS := $(BLOCK_WORK)/logs/ihp-sg13g2/tmr_adder/base
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/tmr_adder/base
# the block's timing and power at two corners, every input toggling 0.2 times a 10 ns clock period
FUMA_CORNERS := typ:lib/fuma_typ_1p20V_25C.lib slow:lib/fuma_slow_1p08V_125C.lib
ACTIVITY := 0.2

# $(call sta_reports,prefix,results,corners): block/report.tcl on a routed run at each NAME:LIBERTY corner,
# into PREFIXNAME.txt and PREFIXNAME.log
define sta_reports
	for corner in $(3); do \
		out=$(1)$${corner%%:*}; \
		ODB=$(2)/6_final.odb SDC=$(2)/6_final.sdc SPEF=$(2)/6_final.spef LIBS=$${corner#*:} ACTIVITY=$(ACTIVITY) \
			OUT=$$out.txt openroad -exit -no_init block/report.tcl > $$out.log 2>&1 || { cat $$out.log; exit 1; }; \
	done
endef

block: gds lef
	$(STAMP)
	@[ -n "$(FLOW_HOME)" ] && [ -f "$(FLOW_HOME)/Makefile" ] || { echo "block: FLOW_HOME does not name the OpenROAD flow scripts"; exit 1; }
	@command -v openroad >/dev/null && command -v yosys >/dev/null || { echo "block: openroad and yosys must be on PATH"; exit 1; }
	rm -rf $(BLOCK_WORK)
	mkdir -p build/block
	start=$$(date +%s); \
	TMPDIR=/tmp $(MAKE) -C build/block -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/config.mk) \
		WORK_HOME=$(BLOCK_WORK) NUM_CORES=$(WORKERS) > build/block/flow.log 2>&1 || { tail -30 build/block/flow.log; exit 1; }; \
	echo "block flow: $$(( $$(date +%s) - start )) s" | tee build/block/flow_time.txt
	cp $(BLOCK_RESULTS)/6_final.odb build/block/6_final.odb
	cp $(BLOCK_RESULTS)/6_final.gds build/block/6_final.gds
	$(PYTHON) -m fuma.block --rtl block/tmr_adder.v --top tmr_adder --synthesised $(BLOCK_RESULTS)/1_2_yosys.v \
		--final $(BLOCK_RESULTS)/6_final.v --liberty $(TYPICAL) --log $(BLOCK_LOGS)/1_2_yosys.log --work build/block/check
	grep -h "Die area:" $(BLOCK_LOGS)/5_2_route.log | tail -1
	grep -h "^Design area" $(BLOCK_LOGS)/6_report.log | tail -1
	grep -h "^Total wire length" $(BLOCK_LOGS)/5_2_route.log | tail -8 | grep -v " = 0 um"
	echo "detailed routing iterations: $$(grep -cE 'DRT-0195\] Start [0-9]+(st|nd|rd|th) .*iteration' $(BLOCK_LOGS)/5_2_route.log)"
	$(call sta_reports,build/block/report_,$(BLOCK_RESULTS),$(FUMA_CORNERS))
	grep -hE "^(liberty|cell_area|worst_|power_total)" $(foreach corner,$(FUMA_CORNERS),build/block/report_$(firstword $(subst :, ,$(corner))).txt)


# the same RTL on the kit's own cells, with the platform's flow defaults and with the Fuma block's switches, and the
# Fuma flow on a single adder, for doc/block.rst
COMPARE := $(abspath build/compare)
# the platform's copy of the kit Liberty, with which the kit runs are built, and the kit's own later revision
KIT_LIB := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell
KIT_REF_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell
KIT_CORNERS := typ:$(KIT_LIB)_typ_1p20V_25C.lib slow:$(KIT_LIB)_slow_1p08V_125C.lib \
	ref_typ:$(KIT_REF_LIB)_typ_1p20V_25C.lib ref_slow:$(KIT_REF_LIB)_slow_1p08V_125C.lib

# $(call compare_flow,run,config,design)
define compare_flow
	rm -rf $(COMPARE)/$(1)
	mkdir -p $(COMPARE)/$(1)
	start=$$(date +%s); \
	TMPDIR=/tmp $(MAKE) -C $(COMPARE)/$(1) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath $(2)) DESIGN_NAME=$(3) \
		WORK_HOME=$(COMPARE)/$(1) NUM_CORES=$(WORKERS) > $(COMPARE)/$(1).log 2>&1 || { tail -30 $(COMPARE)/$(1).log; exit 1; }; \
	echo "$(1) flow: $$(( $$(date +%s) - start )) s" | tee $(COMPARE)/$(1)_flow.txt
endef

.PHONY: compare
compare:
	@[ -n "$(FLOW_HOME)" ] && [ -f "$(FLOW_HOME)/Makefile" ] || { echo "compare: FLOW_HOME does not name the OpenROAD flow scripts"; exit 1; }
	@command -v openroad >/dev/null && command -v yosys >/dev/null || { echo "compare: openroad and yosys must be on PATH"; exit 1; }
	@[ -f $(BLOCK_RESULTS)/6_final.odb ] && [ -f $(BLOCK_RESULTS)/6_final.spef ] || { echo "compare: no routed block in $(BLOCK_WORK); run make block"; exit 1; }
	@for corner in $(KIT_CORNERS); do [ -f $${corner#*:} ] || { echo "compare: no kit Liberty $${corner#*:}"; exit 1; }; done
	mkdir -p $(COMPARE)
	rm -f $(COMPARE)/*.txt
	$(call compare_flow,kit_tmr,block/kit/config.mk,tmr_adder)
	$(call compare_flow,kit_single,block/kit/config.mk,adder4)
	$(call compare_flow,kit_switched_tmr,block/kit/switched.mk,tmr_adder)
	$(call compare_flow,kit_switched_single,block/kit/switched.mk,adder4)
	$(call compare_flow,fuma_single,block/config.mk,adder4)
	$(call sta_reports,$(COMPARE)/fuma_tmr_,$(BLOCK_RESULTS),$(FUMA_CORNERS))
	$(call sta_reports,$(COMPARE)/fuma_single_,$(COMPARE)/fuma_single/results/ihp-sg13g2/adder4/base,$(FUMA_CORNERS))
	$(call sta_reports,$(COMPARE)/kit_tmr_,$(COMPARE)/kit_tmr/results/ihp-sg13g2/tmr_adder/base,$(KIT_CORNERS))
	$(call sta_reports,$(COMPARE)/kit_single_,$(COMPARE)/kit_single/results/ihp-sg13g2/adder4/base,$(KIT_CORNERS))
	$(call sta_reports,$(COMPARE)/kit_switched_tmr_,$(COMPARE)/kit_switched_tmr/results/ihp-sg13g2/tmr_adder/base,$(KIT_CORNERS))
	$(call sta_reports,$(COMPARE)/kit_switched_single_,$(COMPARE)/kit_switched_single/results/ihp-sg13g2/adder4/base,$(KIT_CORNERS))
	cat $(COMPARE)/*_flow.txt
	grep -E "^(cell_area|instances|die|worst_delay|power_total)" $(COMPARE)/*.txt


# the dense block, a measurement of pin access outside make test: the seeded netlist of block/dense/dense.v routed
# at 90 % utilisation, then once more from the same global route with the router stopped after its first pass
DENSE_WORK := $(abspath build/dense/work)
DENSE_FIRST := $(abspath build/dense/first)
DENSE_BASE := ihp-sg13g2/dense/base
DENSE_FLOW = TMPDIR=/tmp $(MAKE) -C build/dense -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/dense/config.mk) \
	NUM_CORES=$(WORKERS)

dense:
	@[ -n "$(FLOW_HOME)" ] && [ -f "$(FLOW_HOME)/Makefile" ] || { echo "dense: FLOW_HOME does not name the OpenROAD flow scripts"; exit 1; }
	@command -v openroad >/dev/null || { echo "dense: openroad must be on PATH"; exit 1; }
	rm -rf build/dense
	mkdir -p build/dense $(DENSE_FIRST)/results/$(DENSE_BASE)
	start=$$(date +%s); \
	$(DENSE_FLOW) WORK_HOME=$(DENSE_WORK) route > build/dense/flow.log 2>&1 || { tail -30 build/dense/flow.log; exit 1; }; \
	echo "dense flow: $$(( $$(date +%s) - start )) s" | tee build/dense/flow_time.txt
	cp $(DENSE_WORK)/results/$(DENSE_BASE)/5_1_grt.odb $(DENSE_WORK)/results/$(DENSE_BASE)/5_1_grt.sdc $(DENSE_FIRST)/results/$(DENSE_BASE)/
	$(DENSE_FLOW) WORK_HOME=$(DENSE_FIRST) DENSE_FIRST_PASS=1 do-5_2_route > build/dense/first.log 2>&1 || { tail -30 build/dense/first.log; exit 1; }
	ODB=$(DENSE_WORK)/results/$(DENSE_BASE)/5_1_grt.odb OUT=build/dense/pins.txt openroad -exit -no_init block/dense/pins.tcl \
		> build/dense/pins.log 2>&1 || { cat build/dense/pins.log; exit 1; }
	grep -h "^Design area" $(DENSE_WORK)/logs/$(DENSE_BASE)/5_1_grt.log | tail -1
	$(PYTHON) -m fuma.droute --log $(DENSE_WORK)/logs/$(DENSE_BASE)/5_2_route.log \
		--first $(DENSE_FIRST)/reports/$(DENSE_BASE)/5_route_drc.rpt --later $(DENSE_WORK)/reports/$(DENSE_BASE)/5_route_drc.rpt \
		--pins build/dense/pins.txt --grt $(DENSE_WORK)/logs/$(DENSE_BASE)/5_1_grt.log --out build/dense/report.txt
