# LAYER_PARASITICS_FILE: per-corner layer and wire RC, paired as the spec
# says.  Each corner gets the platform RC file named in block/spec.tcl,
# applied with -corner, and the pairing is logged for checks/block_spec.py.
# (detail_place.tcl sources the platform setRC.tcl for all corners itself.)
set setro_spec [source $::env(SETRO_BLOCK_SPEC)]
foreach setro_corner [dict keys [dict get $setro_spec corners]] {
    set setro_rc [dict get $setro_spec corners $setro_corner rc]
    # The platform file has no -corner: add it to every set_*_rc call.
    rename set_layer_rc setro_set_layer_rc
    rename set_wire_rc  setro_set_wire_rc
    proc set_layer_rc {args} "setro_set_layer_rc {*}\$args -corner $setro_corner"
    proc set_wire_rc  {args} "setro_set_wire_rc {*}\$args -corner $setro_corner"
    set setro_err [catch {source [file join $::env(PLATFORM_DIR) $setro_rc]} setro_msg]
    rename set_layer_rc {}
    rename set_wire_rc  {}
    rename setro_set_layer_rc set_layer_rc
    rename setro_set_wire_rc  set_wire_rc
    if {$setro_err} {
        error "setro: RC file $setro_rc for corner $setro_corner: $setro_msg"
    }
    puts "setro: rc corner $setro_corner file $setro_rc"
}
unset setro_spec setro_corner setro_rc setro_err setro_msg
