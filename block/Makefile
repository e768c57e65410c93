# The test block: the TEL path of chain/tel_chain.v between kit flops (and
# any other cell under cells/ on its own), through the ORFS flow to the final
# GDS, then the block gates.  From the repo root:
#   make -C block                        all of it
#   make -C block flow|spec|sta|drc|lvs  one step;  make -C block clean
#   make -C block gls                    gate-level simulation: routed netlist + SDF vs RTL
#   make -C block spice                  the TEL path in ngspice with the routed parasitics
# NUM_CORES (default 2) is given to the DRC deck; the flow takes its threads from
# block/spec.tcl (threads), so its routed result does not depend on the machine.
# The block's Verilog and cell list are written first by block/gen_block.py
# (from the cells' specs) into run/block/gen/; a cell whose views or
# Liberty are not there yet is left out and named.
ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BLOCK    := $(ROOT)/block
NUM_CORES ?= 2
export NUM_CORES

WORK     := $(ROOT)/run/block
GEN      := $(WORK)/gen
CHECKS   := $(WORK)/checks
PYTHON   := $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
KIT_SC    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
ORFS      = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(BLOCK)/config.mk

# Written on every call, but a file only when its text changes; what it
# says (cells left out) goes to stderr.
GEN_RC := $(shell mkdir -p $(GEN) && python3 $(BLOCK)/gen_block.py --out $(GEN) > $(GEN)/says.txt 2>&1; echo $$?)
ifneq ($(GEN_RC),0)
  $(error block: $(file < $(GEN)/says.txt))
endif
GEN_SAID := $(shell cat $(GEN)/says.txt >&2)
include $(GEN)/cells.mk
RESULTS  := $(WORK)/results/ihp-sg13g2/$(SETRO_DESIGN)/base

# Everything the flow result depends on; a change re-runs the flow from scratch.
FLOW_INPUTS := $(addprefix $(BLOCK)/,constraint.sdc spec.tcl config.mk cells.tcl dont_touch.tcl \
                 pdn_connect.tcl setrc.tcl cts_pre.tcl cts_post.tcl) \
               $(GEN)/cells.mk $(SETRO_VERILOG) $(SETRO_TEL_SDC) $(SETRO_LEFS) $(SETRO_GDS) \
               $(foreach c,$(SETRO_CORNERS),$(SETRO_LIB_$(c)))

.PHONY: all flow spec sta drc lvs gls spice clean check-env
.DELETE_ON_ERROR:

all: flow spec sta drc lvs gls spice
	@echo "block: $(SETRO_DESIGN) with $(SETRO_CELLS): flow, spec, sta, drc, lvs, gls and spice passed"

check-env:
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || { echo "block: error: FLOW_HOME does not point at OpenROAD-flow-scripts" >&2; exit 2; }
	@test -f "$(KIT_SC)/cdl/sg13g2_stdcell.cdl" || { echo "block: error: nokit: no IHP SG13G2 kit at PDK_ROOT='$(PDK_ROOT)'" >&2; exit 2; }

flow: $(RESULTS)/6_final.gds

$(RESULTS)/6_final.gds: $(FLOW_INPUTS) | check-env
	@echo "block: flow 1/7: ORFS $(SETRO_DESIGN) with $(SETRO_CELLS), the spec's threads, from scratch"
	@mkdir -p $(WORK)/logs
	$(ORFS) clean_all > /dev/null
	@start=$$(date +%s); \
	  $(ORFS) > $(WORK)/flow.log 2>&1 || { tail -30 $(WORK)/flow.log; echo "block: error: flow failed, see $(WORK)/flow.log" >&2; exit 1; }; \
	  echo "block: flow done in $$(( $$(date +%s) - start )) s (log $(WORK)/flow.log)"
	@test -s $@

spec: flow
	@echo "block: spec 2/7: constraints of the flow against block/spec.tcl"
	python3 $(ROOT)/checks/block_spec.py --work $(WORK) --out $(CHECKS)/spec

sta: flow
	@echo "block: sta 3/7: OpenSTA through each of our cells at each corner"
	python3 $(ROOT)/checks/block_sta.py --work $(WORK) --out $(CHECKS)/sta

drc: flow
	@echo "block: drc 4/7: run_drc.py --no_density on the final GDS"
	rm -rf $(CHECKS)/drc
	$(PYTHON) $(ROOT)/checks/drc.py $(RESULTS)/6_final.gds --topcell $(SETRO_DESIGN) \
	  --run-dir $(CHECKS)/drc --density-thr $(NUM_CORES)

lvs: flow
	@echo "block: lvs 5/7: write_cdl with fillers, kit and our CDL appended, run_lvs.py deep"
	rm -rf $(CHECKS)/lvs $(CHECKS)/lvs_run
	mkdir -p $(CHECKS)/lvs
	cd $(CHECKS)/lvs && SETRO_ODB=$(RESULTS)/6_final.odb SETRO_CDL_OUT=top.cdl \
	  SETRO_CDL_MASTERS="$(KIT_SC)/cdl/sg13g2_stdcell.cdl $(SETRO_CDLS)" \
	  openroad -no_init -no_splash -exit $(BLOCK)/cdl.tcl > write_cdl.log 2>&1 \
	  || { cat write_cdl.log; exit 1; }
	cat $(CHECKS)/lvs/top.cdl $(KIT_SC)/cdl/sg13g2_stdcell.cdl $(SETRO_CDLS) > $(CHECKS)/lvs/$(SETRO_DESIGN).cdl
	$(PYTHON) $(ROOT)/checks/lvs.py $(RESULTS)/6_final.gds $(CHECKS)/lvs/$(SETRO_DESIGN).cdl \
	  --topcell $(SETRO_DESIGN) --run-dir $(CHECKS)/lvs_run

gls: flow
	@echo "block: gls 6/7: OpenSTA's SDF per corner; iverilog on the routed netlist against the RTL and the chain"
	python3 $(ROOT)/checks/block_gls.py --work $(WORK) --out $(CHECKS)/gls

spice: flow
	@echo "block: spice 7/7: the TEL path in ngspice on the cells' parasitic netlists, before and after routing (SPEF)"
	python3 $(ROOT)/checks/block_spice.py --work $(WORK) --json $(CHECKS)/spice/block_spice.json \
	  --rundir $(CHECKS)/spice/run

clean: check-env
	$(ORFS) clean_all > /dev/null
	rm -rf $(CHECKS) $(WORK)/flow.log

print-%:
	@echo $($*)
