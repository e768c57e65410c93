# The setro_dly_chain test block: ORFS flow to the final GDS, then the block
# gates.  From the repo root:
#   make -C block                        all of it, with setro_dly2_1
#   make -C block DLY_CELL=sg13g2_dlygate4sd2_1   the same with the kit stand-in
#   make -C block flow|spec|sta|drc|lvs  one step;  make -C block clean
# NUM_CORES (default 2) is given to the flow and the DRC deck.
ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BLOCK    := $(ROOT)/block
DLY_CELL ?= setro_dly2_1
NUM_CORES ?= 2
export NUM_CORES DLY_CELL

DESIGN   := setro_dly_chain
WORK     := $(ROOT)/run/block
RESULTS  := $(WORK)/results/ihp-sg13g2/$(DESIGN)/$(DLY_CELL)
CHECKS   := $(WORK)/checks/$(DLY_CELL)
PYTHON   := $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
KIT_SC    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
ORFS      = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(BLOCK)/config.mk

# Everything the flow result depends on; a change re-runs the flow from scratch.
FLOW_INPUTS := $(addprefix $(BLOCK)/,setro_dly_chain.v constraint.sdc spec.tcl config.mk \
               chain.tcl dont_touch.tcl pdn_connect.tcl setrc.tcl)
ifeq ($(filter $(DLY_CELL),setro_dly2_1 sg13g2_dlygate4sd2_1),)
  $(error block: DLY_CELL must be setro_dly2_1 or sg13g2_dlygate4sd2_1, not '$(DLY_CELL)')
endif
CELL_CDL :=
ifeq ($(DLY_CELL),setro_dly2_1)
  CELL_VIEWS := $(ROOT)/cells/setro_dly2_1/setro_dly2_1.lef \
                $(ROOT)/build/views/setro_dly2_1/setro_dly2_1.gds \
                $(ROOT)/lib/setro_typ_1p20V_27C.lib $(ROOT)/lib/setro_slow_1p08V_125C.lib
  CELL_CDL   := $(ROOT)/cells/setro_dly2_1/setro_dly2_1.cdl
  FLOW_INPUTS += $(CELL_VIEWS)
endif
MISSING := $(filter-out $(wildcard $(CELL_VIEWS) $(CELL_CDL)),$(CELL_VIEWS) $(CELL_CDL))
ifneq ($(MISSING),)
  ifeq ($(filter clean print-%,$(MAKECMDGOALS)),)
    $(error block: $(MISSING) missing: make the views of setro_dly2_1, or use DLY_CELL=sg13g2_dlygate4sd2_1)
  endif
endif

.PHONY: all flow spec sta drc lvs clean check-env
.DELETE_ON_ERROR:

all: flow spec sta drc lvs
	@echo "block: $(DESIGN) with $(DLY_CELL): flow, spec, sta, drc and lvs passed"

check-env:
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || { echo "block: error: FLOW_HOME does not point at OpenROAD-flow-scripts" >&2; exit 2; }
	@test -f "$(KIT_SC)/cdl/sg13g2_stdcell.cdl" || { echo "block: error: nokit: no IHP SG13G2 kit at PDK_ROOT='$(PDK_ROOT)'" >&2; exit 2; }

flow: $(RESULTS)/6_final.gds

$(RESULTS)/6_final.gds: $(FLOW_INPUTS) | check-env
	@echo "block: flow 1/5: ORFS $(DESIGN) with $(DLY_CELL), NUM_CORES=$(NUM_CORES), from scratch"
	@mkdir -p $(WORK)/logs
	$(ORFS) clean_all > /dev/null
	@start=$$(date +%s); \
	  $(ORFS) > $(WORK)/flow_$(DLY_CELL).log 2>&1 || { tail -30 $(WORK)/flow_$(DLY_CELL).log; echo "block: error: flow failed, see $(WORK)/flow_$(DLY_CELL).log" >&2; exit 1; }; \
	  echo "block: flow done in $$(( $$(date +%s) - start )) s (log $(WORK)/flow_$(DLY_CELL).log)"
	@test -s $@

spec: flow
	@echo "block: spec 2/5: constraints of the flow against block/spec.tcl"
	python3 $(ROOT)/checks/block_spec.py --cell $(DLY_CELL) --work $(WORK) \
	  --out $(CHECKS)/spec

sta: flow
	@echo "block: sta 3/5: OpenSTA through the chain at each corner"
	python3 $(ROOT)/checks/block_sta.py --cell $(DLY_CELL) --work $(WORK) --out $(CHECKS)/sta

drc: flow
	@echo "block: drc 4/5: run_drc.py --no_density on the final GDS"
	rm -rf $(CHECKS)/drc
	$(PYTHON) $(ROOT)/checks/drc.py $(RESULTS)/6_final.gds --topcell $(DESIGN) \
	  --run-dir $(CHECKS)/drc --density-thr $(NUM_CORES)

lvs: flow
	@echo "block: lvs 5/5: write_cdl with fillers, kit and our CDL appended, run_lvs.py deep"
	rm -rf $(CHECKS)/lvs $(CHECKS)/lvs_run
	mkdir -p $(CHECKS)/lvs
	cd $(CHECKS)/lvs && SETRO_ODB=$(RESULTS)/6_final.odb SETRO_CDL_OUT=top.cdl \
	  SETRO_CDL_MASTERS="$(KIT_SC)/cdl/sg13g2_stdcell.cdl $(CELL_CDL)" \
	  openroad -no_init -no_splash -exit $(BLOCK)/cdl.tcl > write_cdl.log 2>&1 \
	  || { cat write_cdl.log; exit 1; }
	cat $(CHECKS)/lvs/top.cdl $(KIT_SC)/cdl/sg13g2_stdcell.cdl $(CELL_CDL) > $(CHECKS)/lvs/$(DESIGN).cdl
	$(PYTHON) $(ROOT)/checks/lvs.py $(RESULTS)/6_final.gds $(CHECKS)/lvs/$(DESIGN).cdl \
	  --topcell $(DESIGN) --run-dir $(CHECKS)/lvs_run

clean: check-env
	$(ORFS) clean_all > /dev/null
	rm -rf $(CHECKS) $(WORK)/flow_$(DLY_CELL).log

print-%:
	@echo $($*)
