# ORFS design config of the test block (platform ihp-sg13g2): the TEL path
# of chain/tel_chain.v between kit flops, any other cell under cells/ on its
# own.  Run through block/Makefile (make -C block), which first writes the
# block's Verilog, cell list and TEL exceptions (block/gen_block.py) into
# run/block/gen/.  Paths are found from this file's location.
SETRO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BLOCK_DIR  := $(SETRO_ROOT)/block
export WORK_HOME = $(SETRO_ROOT)/run/block
SETRO_GEN  := $(WORK_HOME)/gen

ifeq ($(wildcard $(SETRO_GEN)/cells.mk),)
  $(error block: $(SETRO_GEN)/cells.mk missing: run the flow through block/Makefile (make -C block))
endif
include $(SETRO_GEN)/cells.mk

export DESIGN_NAME     = $(SETRO_DESIGN)
export DESIGN_NICKNAME = $(SETRO_DESIGN)
export PLATFORM        = ihp-sg13g2

# Kit cells from the kit itself ($PDK_ROOT); the platform keeps its tech LEF.
KIT_SC := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
ifeq ($(wildcard $(KIT_SC)/lib/sg13g2_stdcell_typ_1p20V_25C.lib),)
  $(error nokit: no IHP SG13G2 kit at PDK_ROOT='$(PDK_ROOT)')
endif
export SC_LEF    = $(KIT_SC)/lef/sg13g2_stdcell.lef
export GDS_FILES = $(KIT_SC)/gds/sg13g2_stdcell.gds $(ADDITIONAL_GDS)

export VERILOG_FILES = $(SETRO_VERILOG)
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc
export SETRO_BLOCK_SPEC = $(BLOCK_DIR)/spec.tcl
# The TEL path's exceptions, from block/gen_block.py (constraint.sdc sources them).
export SETRO_TEL_SDC
# constraint.sdc takes the period from the spec, so abc gets it from here.
export ABC_CLOCK_PERIOD_IN_PS := $(shell echo 'puts [expr {1000.0 * [dict get [source $(SETRO_BLOCK_SPEC)] clock period]}]' | tclsh)

# Our cells: LEF, GDS and the Liberty the spec pairs with each corner.
export SETRO_CELLS
export ADDITIONAL_LEFS      = $(SETRO_LEFS)
export ADDITIONAL_GDS       = $(SETRO_GDS)
export ADDITIONAL_TYP_LIBS  = $(SETRO_LIB_typ)
export ADDITIONAL_SLOW_LIBS = $(SETRO_LIB_slow)

# The platform supports typ, slow and fast Liberty; the spec times typ and
# slow (block/spec.tcl pairs each corner with its Liberty and RC).
export CORNERS = typ slow
export TYP_LIB_FILES  = $(KIT_SC)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(ADDITIONAL_TYP_LIBS)
export SLOW_LIB_FILES = $(KIT_SC)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(ADDITIONAL_SLOW_LIBS)
export LIB_FILES      = $(TYP_LIB_FILES)
# Synthesis and the resizers never pick our cells; the hand-instantiated
# ones are protected by set_dont_touch (dont_touch.tcl), and connected to
# the supplies after the PDN despite it (pdn_connect.tcl).
export DONT_USE_CELLS += $(SETRO_CELLS)
export POST_SYNTH_TCL = $(BLOCK_DIR)/dont_touch.tcl
export POST_PDN_TCL   = $(BLOCK_DIR)/pdn_connect.tcl
# CTS hangs the encoders' CK pins on its tree: dont_touch is lifted for it
# alone (cts_pre.tcl, cts_post.tcl), so CTS's repair_timing is skipped (the
# later stages repair with dont_touch set).
export PRE_CTS_TCL  = $(BLOCK_DIR)/cts_pre.tcl
export POST_CTS_TCL = $(BLOCK_DIR)/cts_post.tcl
export SKIP_CTS_REPAIR_TIMING = 1
# Per-corner RC as named in the spec.
export LAYER_PARASITICS_FILE = $(BLOCK_DIR)/setrc.tcl

# A small core that still takes the platform PDN: its TopMetal straps (offset
# 13.6 um) need about 60 um; a 50 um core stops with PDN-0185.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5

# No CTS dummy loads: their outputs float, and LVS pairs every pin of every
# cell under its name (a floating pin has no net in the layout).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# Fill cells only: the decap cells break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED    = 7
# The flow's threads from the spec, not the machine's cores (block/spec.tcl threads).
export NUM_CORES := $(shell echo 'puts [dict get [source $(SETRO_BLOCK_SPEC)] threads]' | tclsh)
