# Standalone OpenSTA on the routed block: one scene per spec corner, each
# with the Liberty and the extracted SPEF the spec pairs with it.  Reports,
# for each of our cell types, the worst setup and hold paths through its
# instances' outputs into SETRO_STA_OUT.
# Called by checks/block_sta.py, which sets the environment:
#   SETRO_BLOCK_SPEC  block/spec.tcl        SETRO_RESULTS  flow results folder
#   SETRO_CELLS       our cell types        SETRO_STA_OUT  report folder
#   SETRO_KIT_LIB     kit Liberty folder    SETRO_CELL_LIB our Liberty folder
set spec [source $env(SETRO_BLOCK_SPEC)]
set top  [dict get $spec design]
set res  $env(SETRO_RESULTS)
set out  $env(SETRO_STA_OUT)

# Each Liberty file is read once; markers let the checker see what was
# said while our own Liberty was read.
set read {}
set scenes {}
foreach corner [dict keys [dict get $spec corners]] {
    set libs [list [file join $env(SETRO_KIT_LIB) [dict get $spec corners $corner liberty kit]] \
                  [file join $env(SETRO_CELL_LIB) [dict get $spec corners $corner liberty cell]]]
    foreach lib $libs {
        if {[dict exists $read $lib]} continue
        puts "setro-sta: read_liberty begin $lib"
        read_liberty $lib
        puts "setro-sta: read_liberty end $lib"
        dict set read $lib 1
    }
    dict set scenes $corner $libs
}

read_verilog [file join $res 6_final.v]
link_design $top
read_sdc [file join $res 6_final.sdc]
# The flow extracts one SPEF (OpenRCX model index 0, as the spec pairs it
# with each corner).
read_spef -name rc [file join $res 6_final.spef]
dict for {corner libs} $scenes {
    define_scene $corner -mode default -liberty $libs -spef rc
    puts "setro-sta: scene $corner liberty {[lmap l $libs {file tail $l}]} spef 6_final.spef"
}

# Each output pin of each of our cell types: the worst setup and hold path
# through that pin of any of its instances.
foreach type $env(SETRO_CELLS) {
    set insts [get_cells -hierarchical -filter "ref_name == $type"]
    puts "setro-sta: [llength $insts] $type cells"
    if {![llength $insts]} continue
    set outs [lsort -unique [lmap p [get_pins -of_objects $insts -filter "direction == output"] {
        get_property $p lib_pin_name}]]
    foreach pin $outs {
        set through [get_pins -of_objects $insts -filter "lib_pin_name == $pin"]
        foreach corner [dict keys $scenes] {
            set rpt [file join $out sta_${corner}_${type}_$pin.rpt]
            report_checks -path_delay max -scenes $corner -through $through \
                -format full_clock_expanded -fields {input_pin slew capacitance} -digits 3 > $rpt
            report_checks -path_delay min -scenes $corner -through $through \
                -format full_clock_expanded -fields {input_pin slew capacitance} -digits 3 >> $rpt
            puts "setro-sta: wrote $rpt"
        }
    }
}
# Each pin a spec constrains to hold still while its related pin is high
# (SETRO_HELD: type pin related ...): the arrival windows of both at each
# corner, per instance (the launching clock edge, rise and fall, min:max),
# from which the checker sees on which edge each is launched and times the
# non-sequential checks itself (checks/block_sta.py says why).
if {[info exists env(SETRO_HELD)]} {
    foreach {type pin related} $env(SETRO_HELD) {
        set insts [get_cells -hierarchical -filter "ref_name == $type"]
        if {![llength $insts]} continue
        foreach p [list $pin $related] {
            set pins [get_pins -of_objects $insts -filter "lib_pin_name == $p"]
            foreach corner [dict keys $scenes] {
                set rpt [file join $out sta_arrival_${corner}_${type}_$p.rpt]
                set f [open $rpt w]
                foreach one $pins {
                    # the body runs in another scope: give it the words, not the variables
                    set name [get_full_name $one]
                    with_output_to_variable arr [list report_arrival -scene $corner -digits 4 $name]
                    puts $f "pin $name"
                    puts -nonewline $f $arr
                }
                close $f
                puts "setro-sta: wrote $rpt"
            }
        }
    }
}
# The worst pin against each of the spec's limits (every scene).
report_check_types -max_slew -max_capacitance -verbose -digits 4 > [file join $out sta_limits.rpt]
puts "setro-sta: done"
