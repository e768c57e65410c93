# POST_SYNTH_TCL: keep the resizers (remove_buffers, repair_design,
# repair_timing) off our cells and the nets on their pins.  dont_touch is
# stored in the odb, so it holds for every later stage.
source [file join [file dirname [info script]] cells.tcl]
set_dont_touch [setro_cells]
set_dont_touch [setro_cell_nets]
foreach setro_type [setro_cell_types] {
    puts "setro: dont_touch on [llength [setro_cells_of $setro_type]] $setro_type cells"
}
unset setro_type
