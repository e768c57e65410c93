# Read back, from the routed block, the constraints the flow applied.
# Run by checks/block_spec.py in openroad; prints "fact: KEY VALUE..." lines.
#   SETRO_RESULTS  flow results folder (6_final.odb/.sdc/.spef)
#   SETRO_LIBS     Tcl dict corner -> Liberty files, as the flow's log read them
#   SETRO_CELLS    our cell types in the block
set res $env(SETRO_RESULTS)
define_corners {*}[dict keys $env(SETRO_LIBS)]
dict for {corner libs} $env(SETRO_LIBS) {
    foreach lib $libs { read_liberty -corner $corner $lib }
}
read_db [file join $res 6_final.odb]
read_sdc [file join $res 6_final.sdc]
read_spef [file join $res 6_final.spef]

proc fact {args} { puts "fact: [join [concat {*}$args]]" }

foreach clk [all_clocks] {
    fact clock [get_name $clk] [get_property $clk period] \
        [lmap s [get_property $clk sources] {get_full_name $s}]
}
fact inputs  [lmap p [get_ports -filter "direction == input"]  {get_full_name $p}]
fact outputs [lmap p [get_ports -filter "direction == output"] {get_full_name $p}]

# Limits in force: the limit the checker holds the worst pin to.
report_check_types -max_slew -max_capacitance -verbose -digits 6 \
    > [file join $env(SETRO_QUERY_OUT) limits.rpt]

# Derate in force, measured: for each of our cell types, the delay of one
# arc of its first instance (the first input pin with a delay arc to the
# first output pin that rises, output rising) on the worst late (max) and
# early (min) path through it, with the SDC's derates and after
# unset_timing_derate.  The ratio is the derate the timer applied; pins and
# edge are fixed so both reports time the same arc.  (An input may have no
# such arc: a pin with only timing checks, or one that only makes the
# output fall.)
proc rising_arc {from to} {
    foreach e [get_timing_edges -from $from -to $to] {
        if {"rise" in [lmap a [$e timing_arcs] {$a to_edge_name}]} { return 1 }
    }
    return 0
}
set probes {}
foreach type $env(SETRO_CELLS) {
    set cells [lsort [lmap c [get_cells -hierarchical -filter "ref_name == $type"] {get_full_name $c}]]
    if {![llength $cells]} { fact noinstance $type; continue }
    set inst [get_cells [lindex $cells 0]]
    set pin [lindex [get_pins -of_objects $inst -filter "direction == output"] 0]
    set from {}
    foreach in [get_pins -of_objects $inst -filter "direction == input"] {
        if {[rising_arc $in $pin]} { set from $in; break }
    }
    if {$from eq {}} { fact noarc $type [get_full_name $pin]; continue }
    set from [get_full_name $from]
    set pin [get_full_name $pin]
    fact probe $type $pin $from
    dict set probes $type [list $from $pin]
}
foreach state {derated raw} {
    if {$state eq "raw"} { unset_timing_derate }
    dict for {type pins} $probes {
        lassign $pins from pin
        foreach corner [dict keys $env(SETRO_LIBS)] {
            foreach delay {max min} {
                set rpt [file join $env(SETRO_QUERY_OUT) path_${state}_${corner}_${delay}_$type.rpt]
                # expanded: a TEL path starts at the clock source, and -format full
                # folds its cells into "clock network delay"
                report_checks -path_delay $delay -corner $corner -through [get_pins $from] \
                    -rise_through [get_pins $pin] -format full_clock_expanded -digits 6 > $rpt
            }
        }
    }
}
fact done
