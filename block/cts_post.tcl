# POST_CTS_TCL: dont_touch back on every one of our cells (block/cts_pre.tcl).
source [file join [file dirname [info script]] cells.tcl]
set_dont_touch [setro_cells]
puts "setro: dont_touch on [llength [setro_cells]] cells after CTS"
