# The hand-placed delay chain of setro_dly_chain, for the flow hooks.
# DLY_CELL (config.mk) names the chain cell: setro_dly2_1 or the stand-in.
proc setro_chain_cells {} {
    set cells [get_cells -hierarchical -filter "ref_name == $::env(DLY_CELL)"]
    if {[llength $cells] == 0} {
        utl::error FLW 9901 "setro: no $::env(DLY_CELL) instance in the design"
    }
    return $cells
}

# The chain's signal nets: launch flop -> cells -> capture flop.
proc setro_chain_nets {} {
    return [get_nets -of_objects [get_pins -of_objects [setro_chain_cells]]]
}
