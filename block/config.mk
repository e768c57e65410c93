# ORFS design config of the setro_dly_chain test block (platform ihp-sg13g2).
# Run through block/Makefile: make -C block [DLY_CELL=sg13g2_dlygate4sd2_1].
# Paths are relative to the repo root, found from this file's location.
SETRO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BLOCK_DIR  := $(SETRO_ROOT)/block

export DESIGN_NAME     = setro_dly_chain
export DESIGN_NICKNAME = setro_dly_chain
export PLATFORM        = ihp-sg13g2

# The delay cell in the chain: ours, or the kit's stand-in (A -> X).
DLY_CELL ?= setro_dly2_1
export DLY_CELL
export FLOW_VARIANT = $(DLY_CELL)
export WORK_HOME    = $(SETRO_ROOT)/run/block

# Kit cells from the kit itself ($PDK_ROOT); the platform keeps its tech LEF.
KIT_SC := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
ifeq ($(wildcard $(KIT_SC)/lib/sg13g2_stdcell_typ_1p20V_25C.lib),)
  $(error nokit: no IHP SG13G2 kit at PDK_ROOT='$(PDK_ROOT)')
endif
export SC_LEF    = $(KIT_SC)/lef/sg13g2_stdcell.lef
export GDS_FILES = $(KIT_SC)/gds/sg13g2_stdcell.gds $(ADDITIONAL_GDS)

export VERILOG_FILES = $(BLOCK_DIR)/setro_dly_chain.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc
export SETRO_BLOCK_SPEC = $(BLOCK_DIR)/spec.tcl
# constraint.sdc takes the period from the spec, so abc gets it from here.
export ABC_CLOCK_PERIOD_IN_PS := $(shell echo 'puts [expr {1000.0 * [dict get [source $(SETRO_BLOCK_SPEC)] clock period]}]' | tclsh)

ifeq ($(DLY_CELL),setro_dly2_1)
  export ADDITIONAL_LEFS      = $(SETRO_ROOT)/cells/setro_dly2_1/setro_dly2_1.lef
  export ADDITIONAL_GDS       = $(SETRO_ROOT)/build/views/setro_dly2_1/setro_dly2_1.gds
  export ADDITIONAL_TYP_LIBS  = $(SETRO_ROOT)/lib/setro_typ_1p20V_27C.lib
  export ADDITIONAL_SLOW_LIBS = $(SETRO_ROOT)/lib/setro_slow_1p08V_125C.lib
else ifeq ($(DLY_CELL),sg13g2_dlygate4sd2_1)
  export VERILOG_DEFINES = -DSETRO_STANDIN
else
  $(error DLY_CELL must be setro_dly2_1 or sg13g2_dlygate4sd2_1, not '$(DLY_CELL)')
endif

# The platform supports typ, slow and fast Liberty; the spec times typ and
# slow (block/spec.tcl pairs each corner with its Liberty and RC).
export CORNERS = typ slow
export TYP_LIB_FILES  = $(KIT_SC)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(ADDITIONAL_TYP_LIBS)
export SLOW_LIB_FILES = $(KIT_SC)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(ADDITIONAL_SLOW_LIBS)
export LIB_FILES      = $(TYP_LIB_FILES)
# Synthesis and the resizers never pick the chain cell; the hand-placed
# instances are protected by set_dont_touch (dont_touch.tcl).
export DONT_USE_CELLS += $(DLY_CELL)
export POST_SYNTH_TCL = $(BLOCK_DIR)/dont_touch.tcl
export POST_PDN_TCL   = $(BLOCK_DIR)/pdn_connect.tcl
# Per-corner RC as named in the spec.
export LAYER_PARASITICS_FILE = $(BLOCK_DIR)/setrc.tcl

# A small core that still takes the platform PDN: its TopMetal straps (offset
# 13.6 um) need about 60 um; a 50 um core stops with PDN-0185.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5

# Fill cells only: the decap cells break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED    = 7
export NUM_CORES ?= 2
