# POST_PDN_TCL: global_connect skips dont_touch instances, which would
# leave VDD/VSS of the chain cells open (LVS then fails).  Lift the flag,
# connect, and set it again.
source [file join [file dirname [info script]] chain.tcl]
set setro_cells [setro_chain_cells]
unset_dont_touch $setro_cells
global_connect
set_dont_touch $setro_cells
foreach setro_inst [get_cells $setro_cells] {
    set setro_db [sta::sta_to_db_inst $setro_inst]
    foreach setro_pin {VDD VSS} {
        set setro_it [$setro_db findITerm $setro_pin]
        if {$setro_it eq "NULL" || [$setro_it getNet] eq "NULL"} {
            utl::error FLW 9902 "setro: [get_full_name $setro_inst]/$setro_pin is not connected"
        }
    }
}
puts "setro: VDD/VSS connected on [llength $setro_cells] $::env(DLY_CELL) cells"
unset setro_cells setro_inst setro_db setro_pin setro_it
