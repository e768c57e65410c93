# Our hand-instantiated cells in the block, for the flow hooks.  SETRO_CELLS
# (config.mk, from block/gen_block.py) names the cell types; every one must
# have an instance.
proc setro_cell_types {} {
    return $::env(SETRO_CELLS)
}

proc setro_cells_of {type} {
    set cells [get_cells -hierarchical -filter "ref_name == $type"]
    if {[llength $cells] == 0} {
        utl::error FLW 9901 "setro: no $type instance in the design"
    }
    return $cells
}

proc setro_cells {} {
    set all {}
    foreach type [setro_cell_types] { lappend all {*}[setro_cells_of $type] }
    return $all
}

# Their signal nets: launch flops -> our cells -> capture flops.
proc setro_cell_nets {} {
    return [get_nets -of_objects [get_pins -of_objects [setro_cells]]]
}
