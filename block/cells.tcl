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

# Their signal nets: launch flops -> our cells -> capture flops, the TEL
# rails between our cells.  Not the block clock's net: CTS must buffer it
# (the TEL path takes CK from it, as the flops do).
proc setro_cell_nets {} {
    set port [dict get [source $::env(SETRO_BLOCK_SPEC)] clock port]
    # the net of a top-level port bears its name
    set clk [lmap n [get_nets -quiet $port] { get_full_name $n }]
    set nets {}
    foreach n [get_nets -of_objects [get_pins -of_objects [setro_cells]]] {
        if {[get_full_name $n] ni $clk} { lappend nets $n }
    }
    return $nets
}

# Those with a pin on the block clock's net: the TEL encoders' CK pins have
# timing checks, so CTS takes them for clock sinks and hangs them on its
# buffers (block/cts_pre.tcl, block/cts_post.tcl).
proc setro_clock_cells {} {
    set port [dict get [source $::env(SETRO_BLOCK_SPEC)] clock port]
    set clk [lmap n [get_nets -quiet $port] { get_full_name $n }]
    set out {}
    foreach c [setro_cells] {
        foreach n [get_nets -quiet -of_objects [get_pins -of_objects $c]] {
            if {[get_full_name $n] in $clk} { lappend out $c; break }
        }
    }
    return $out
}
