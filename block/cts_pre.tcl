# PRE_CTS_TCL.  TritonCTS follows the clock through any cell on its own
# (not stopping where the SDC stops it) and would build trees on the TEL
# rails and CKD: it skips every net of our cells but the clock's.  It hangs
# every clock sink on its tree, the encoders' CK pins (they have timing
# checks) among them, which dont_touch forbids: dont_touch is lifted from our
# cells on the clock net for CTS alone (config.mk skips CTS's repair_timing,
# so nothing else runs before block/cts_post.tcl sets it again).
source [file join [file dirname [info script]] cells.tcl]
set setro_skip [lmap n [setro_cell_nets] {get_full_name $n}]
set_cts_config -skip_nets $setro_skip
puts "setro: CTS skips [llength $setro_skip] nets of our cells"
set setro_clocked [setro_clock_cells]
unset_dont_touch $setro_clocked
puts "setro: dont_touch lifted for CTS on [llength $setro_clocked] cells: [lmap c $setro_clocked {get_full_name $c}]"
unset setro_skip setro_clocked
