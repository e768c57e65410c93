# POST_SYNTH_TCL: keep the resizers (remove_buffers, repair_design,
# repair_timing) off the delay chain, its cells and the nets between them.
# dont_touch is stored in the odb, so it holds for every later stage.
source [file join [file dirname [info script]] chain.tcl]
set_dont_touch [setro_chain_cells]
set_dont_touch [setro_chain_nets]
puts "setro: dont_touch on [llength [setro_chain_cells]] $::env(DLY_CELL) cells"
