# Constraints of the test block.  Every value comes from block/spec.tcl:
# the flow copies this file into its results folder, so the spec is found
# through SETRO_BLOCK_SPEC (set by config.mk), else beside this file.
if {[info exists ::env(SETRO_BLOCK_SPEC)]} {
    set setro_spec_file $::env(SETRO_BLOCK_SPEC)
} else {
    set setro_spec_file [file join [file dirname [info script]] spec.tcl]
}
set setro_spec [source $setro_spec_file]

current_design [dict get $setro_spec design]

set setro_clk [dict get $setro_spec clock]
create_clock -name [dict get $setro_clk name] \
    -period [dict get $setro_clk period] [get_ports [dict get $setro_clk port]]

set_input_delay  [dict get $setro_spec input_delay]  -clock [dict get $setro_clk name] \
    [all_inputs -no_clocks]
set_output_delay [dict get $setro_spec output_delay] -clock [dict get $setro_clk name] \
    [all_outputs]

set_timing_derate -early [dict get $setro_spec derate early]
set_timing_derate -late  [dict get $setro_spec derate late]

set_max_transition  [dict get $setro_spec max_transition]  [current_design]
set_max_capacitance [dict get $setro_spec max_capacitance] [current_design]

# The TEL path's exceptions (block/gen_block.py tel_sdc: where the clock
# stops, which pins block/checks/block_sta.py times itself).
if {[info exists ::env(SETRO_TEL_SDC)] && $::env(SETRO_TEL_SDC) ne ""} {
    source $::env(SETRO_TEL_SDC)
}

unset setro_spec_file setro_spec setro_clk
