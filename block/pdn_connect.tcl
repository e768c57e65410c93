# POST_PDN_TCL: global_connect skips dont_touch instances, which would
# leave VDD/VSS of our cells open (LVS then fails).  Lift the flag,
# connect, and set it again.
source [file join [file dirname [info script]] cells.tcl]
set setro_all [setro_cells]
unset_dont_touch $setro_all
global_connect
set_dont_touch $setro_all
foreach setro_type [setro_cell_types] {
    set setro_these [setro_cells_of $setro_type]
    foreach setro_inst [get_cells $setro_these] {
        set setro_db [sta::sta_to_db_inst $setro_inst]
        foreach {setro_pin setro_sig} {VDD POWER VSS GROUND} {
            set setro_it [$setro_db findITerm $setro_pin]
            if {$setro_it eq "NULL" || [$setro_it getNet] eq "NULL"
                || [[$setro_it getNet] getSigType] ne $setro_sig} {
                utl::error FLW 9902 "setro: [get_full_name $setro_inst]/$setro_pin is not on a $setro_sig net"
            }
        }
    }
    puts "setro: VDD/VSS connected on [llength $setro_these] $setro_type cells"
}
unset setro_all setro_type setro_these setro_inst setro_db setro_pin setro_sig setro_it
