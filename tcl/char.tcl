# char: characterize one cell at one corner with ngspice into Liberty (NLDM).
#   tclsh setro.tcl char CELL -corner typ|slow|fast -temp -40|27|125|150 [-netlist F] [-out LIB]
# Every arc from an input to an output that depends on it is characterized
# with the side inputs at a vector that lets it propagate (setro::char::arcs).
# One ngspice session per call: one DC circuit with every input state (leakage
# and the logic check), then one transient circuit per grid point (slew, load)
# holding one instance per arc, each with its own supply and input source, so
# delay, slew, supply energy and input charge of all arcs come out of that
# circuit's transient. A circuit lasts as long as its slew and load need, so
# small loads are not simulated for the time the largest one needs. Results
# depend on the step bound, never on machine speed.
namespace eval setro::char {
    # The grid (input slew ns, output load pF) is data in lib/grid.tcl, which
    # the independent bench reads too.
    source [file join $setro::root lib grid.tcl]
    variable slews $grid(slews)
    variable loads $grid(loads)
    variable ewin  $grid(energy_window)
    variable tmax  5e-12   ;# transient step bound, s
    variable t0    0.2e-9  ;# first input edge, s
    # Quiet time after each input ramp by corner, s: A + B * load (pF), sized
    # for the corner at 150 C with 1.3x room over the slowest cell measured:
    # the AND2 TEL gate's layout (its NAND3 pull-down) settles to
    # `settle` 0.52 ns + 67 ns/pF after the ramp at slow 150 C; its schematic
    # 0.26 ns + 32 ns/pF at typ 150 C, 0.36 ns + 43 ns/pF at slow. Every run
    # checks the outputs settled and names this variable if not. A is at
    # least 1 ns: an edge leaves stack nodes creeping below threshold, and the
    # next edge's delay depends on how long it waited (0.5 ps on the AND2's
    # 150 ps precharge fall after 0.6 ns instead of 1 ns).
    variable quiet {typ {1.0e-9 65e-9} fast {1.0e-9 65e-9} slow {1.0e-9 85e-9}}
    variable options {abstol=1e-15}
    variable cq    1e-15   ;# input charge integrator, F (1 V per fC)
    variable debug_settle 0   ;# 1: measure when each output settles (tuning quiet)
    variable settle 0.001  ;# output must be within 0.1 % of its rail before the next edge
    variable level  0.1    ;# a DC output within 10 % of a rail is a logic level
    variable still  0.1    ;# an output that should hold may move 10 % of VDD at most
    variable usage "tclsh setro.tcl char CELL -corner typ|slow|fast -temp -40|27|125|150 \[-netlist F\] \[-out LIB\]"
}

proc setro::step_char {args} {
    variable char::usage
    # --- arguments: all checked before anything is read or written ---
    if {[llength $args] < 1 || [string match -* [lindex $args 0]]} {
        setro::die "char: missing CELL (usage: $usage)"
    }
    set cell [lindex $args 0]
    set opt {-corner {} -temp {} -netlist {} -out {}}
    set rest [lrange $args 1 end]
    for {set i 0} {$i < [llength $rest]} {incr i 2} {
        set k [lindex $rest $i]
        if {![dict exists $opt $k]} {
            setro::die "char: unknown option '$k' (usage: $usage)"
        }
        if {$i + 1 >= [llength $rest]} {
            setro::die "char: option $k needs a value (usage: $usage)"
        }
        dict set opt $k [lindex $rest [expr {$i + 1}]]
    }
    set celldir [setro::cell $cell]
    foreach k {-corner -temp} {
        if {[dict get $opt $k] eq ""} {
            setro::die "char: option $k is required (usage: $usage)"
        }
    }
    set corner [dict get $opt -corner]
    set cc [setro::corner $corner]
    set temp [setro::temp [dict get $opt -temp]]
    set spec [setro::spec $cell]
    set kit [setro::kit]

    set libname [setro::libname $corner $temp]
    set deflib [file join $setro::root lib $libname.lib]
    set out [dict get $opt -out]
    set out [expr {$out eq "" ? $deflib : [file normalize $out]}]
    setro::writable $out "char: -out"

    # Other cells already in -out are kept; the file must be this library.
    set others {}
    if {[file exists $out]} {
        set others [setro::char::libcells [setro::readfile $out] $libname $out]
        dict unset others $cell
    }
    set netlist [dict get $opt -netlist]
    if {$netlist eq ""} {
        set netlist [file join $setro::root build views $cell $cell.pex.spice]
        if {![file readable $netlist]} {
            setro::die "char: no parasitic netlist [setro::char::relpath $netlist]: run `tclsh setro.tcl views $cell` first"
        }
    } else {
        set netlist [file normalize $netlist]
        if {![file isfile $netlist] || ![file readable $netlist]} {
            setro::die "char: netlist '[dict get $opt -netlist]' is not a readable file"
        }
    }
    set pins [setro::char::pins $cell $spec]
    set arcs [setro::char::arcs $cell $pins]
    set ports [setro::char::subckt $netlist $cell [dict get $pins all]]
    # The committed Liberty and specify delays come only from the committed layout.
    set mag [file join $celldir $cell.mag]
    set prov [setro::char::provenance $netlist $cell $mag [expr {$out eq $deflib}]]
    set bbox [setro::char::bbox $kit [file join $celldir $cell.mag]]
    set vfile ""
    if {$corner eq "typ" && $temp == 27 && $out eq $deflib} {
        set vfile [file join $celldir $cell.v]
        setro::char::specify_check $vfile $cell $arcs
        setro::writable $vfile "char: the Verilog model"
    }
    # pid: two char runs of one cell and corner (two workers) never share a folder
    set rd [setro::rundir char ${cell}_${libname}_[pid]]

    # --- simulate ---
    set vdd [dict get $cc vdd]
    set tag "$cell $corner ${temp}C"
    set npt [expr {[llength $char::slews] * [llength $char::loads]}]
    set ns [expr {1 << [llength [dict get $pins in]]}]
    setro::progress "char $tag ([dict get $cc models], $vdd V): [llength $arcs] arcs x $npt points in $npt circuits + $ns DC states, one ngspice session, netlist [file tail $netlist]"
    set i 0
    foreach a $arcs {
        incr i
        set w [dict get $a when]
        setro::progress "char $tag: arc $i of [llength $arcs]: [dict get $a in] -> [dict get $a out] [dict get $a sense][expr {$w eq "" ? "" : " when $w"}]"
    }
    set plan [setro::char::deck $rd $kit $corner $cc $temp $netlist $cell $ports $pins $arcs]
    set t [::tcl::clock::milliseconds]
    set res [setro::char::ngspice $rd $tag]
    setro::progress "char $tag: ngspice [format %.1f [expr {([::tcl::clock::milliseconds] - $t) / 1000.0}]] s"
    set m [setro::char::measure $res $vdd $pins $arcs $plan $rd $tag]

    # --- Liberty and Verilog ---
    set group [setro::char::cellgroup $cell $m $pins $arcs $spec $bbox $netlist $cc $temp $prov]
    dict set others $cell $group
    set text [setro::char::library $libname $vdd $temp $others]
    setro::write_atomic $out $text
    setro::progress "char $tag: wrote [setro::char::relpath $out]"
    if {$vfile ne ""} {
        setro::char::specify_update $vfile $arcs $m
        setro::progress "char $cell: specify delays of [llength $arcs] arcs in [setro::char::relpath $vfile] from the first table point"
    }
}

proc setro::char::relpath {p} { return [setro::relpath $p] }

# The layout a netlist was extracted from, as views recorded it. For the
# default output (the committed Liberty and the Verilog model) the netlist
# must come from the committed .mag as it is now, drawn for ihp-sg13g2.
proc setro::char::provenance {netlist cell mag committed} {
    set pv [setro::provenance $netlist]
    if {!$committed} { return $pv }
    set want [setro::sha256 $mag]
    set fix "run `tclsh setro.tcl views $cell` first, or give -out for a Liberty of another layout"
    if {$pv eq ""} {
        setro::die "char: [relpath $netlist] does not say which layout it was extracted from; $fix"
    }
    if {[dict get $pv tech] ne "ihp-sg13g2"} {
        setro::die "char: [relpath $netlist] was extracted for [dict get $pv tech], not ihp-sg13g2; $fix"
    }
    if {[dict get $pv sha256] ne $want} {
        set what [expr {[dict get $pv layout] eq [relpath $mag] ? "an older [relpath $mag]" : [dict get $pv layout]}]
        setro::die "char: [relpath $netlist] was extracted from $what (sha256 [string range [dict get $pv sha256] 0 11]...), not the committed [relpath $mag] (sha256 [string range $want 0 11]...); $fix"
    }
    return $pv
}

# Pins from the spec, in spec order: signal inputs and outputs, each output's
# function compiled (setro::bool_compile), the supplies, and for TEL cells the
# partner rail of each input of a pair.
proc setro::char::pins {cell spec} {
    set in {}; set outp {}; set all {}
    dict for {p d} [dict get $spec pins] {
        lappend all $p
        set use [expr {[dict exists $d use] ? [dict get $d use] : "signal"}]
        if {$use eq "power"}  { set pwr $p; continue }
        if {$use eq "ground"} { set gnd $p; continue }
        switch -- [dict get $d dir] {
            input  { lappend in $p }
            output { lappend outp $p }
            default { setro::die "char: $cell spec: signal pin $p is [dict get $d dir]; char knows inputs and outputs" }
        }
    }
    if {[llength $in] < 1 || [llength $outp] < 1 || ![info exists pwr] || ![info exists gnd]} {
        setro::die "char: $cell spec must have inputs, outputs, a power and a ground pin (has inputs '$in', outputs '$outp')"
    }
    set fn {}; set text {}
    foreach o $outp {
        if {![dict exists $spec pins $o function]} {
            setro::die "char: $cell spec: output $o has no function"
        }
        set f [dict get $spec pins $o function]
        dict set text $o $f
        dict set fn $o [setro::bool_compile $f $in "char: $cell spec: function of $o"]
    }
    set partner {}; set pairs {}
    if {[dict exists $spec tel inputs]} {
        foreach pr [dict get $spec tel inputs] {
            if {[llength $pr] != 2 || [lindex $pr 0] ni $in || [lindex $pr 1] ni $in} {
                setro::die "char: $cell spec: tel input pair '$pr' is not two inputs"
            }
            lassign $pr x y
            dict set partner $x $y
            dict set partner $y $x
            lappend pairs $pr
        }
    }
    return [dict create in $in out $outp vdd $pwr vss $gnd all $all fn $fn text $text \
                partner $partner pairs $pairs tel [dict exists $spec tel]]
}

# Input values of state K: dict PIN -> 0|1, the first pin the MSB.
proc setro::char::vec {names k} {
    set n [llength $names]
    set d {}
    set i 0
    foreach p $names {
        dict set d $p [expr {($k >> ($n - 1 - $i)) & 1}]
        incr i
    }
    return $d
}

# Index of a state (dict PIN -> 0|1) over NAMES, the first the MSB.
proc setro::char::index {names d} {
    set k 0
    foreach p $names { set k [expr {2 * $k + [dict get $d $p]}] }
    return $k
}

# `when` of Liberty and sdf_cond of SDF for a side vector (dict PIN -> 0|1).
proc setro::char::when {side} {
    set w {}
    dict for {p b} $side { lappend w [expr {$b ? $p : "!$p"}] }
    return [join $w &]
}
proc setro::char::sdfcond {side} {
    set w {}
    dict for {p b} $side { lappend w "$p == 1'b$b" }
    return [join $w " && "]
}

# The arcs: for each output o (spec order) and each input p (spec order) that
# o's function depends on, one side vector v over all other inputs that lets p
# propagate (f(p=0,v) != f(p=1,v)), chosen by, in this order:
#   1. every other output holds while p toggles (the arc's energy is its own);
#   2. TEL cells: every other input pair holds a datum (one rail high) and p's
#      partner rail is 0;
#   3. the smallest v in binary order (other inputs in spec order, first MSB).
# timing_sense is positive_unate where f(p=1,v) = 1, else negative_unate.
proc setro::char::arcs {cell pins} {
    set ins [dict get $pins in]
    set outs [dict get $pins out]
    set fn [dict get $pins fn]
    set partner [dict get $pins partner]
    set arcs {}
    foreach o $outs {
        foreach p $ins {
            set others [lsearch -all -inline -exact -not $ins $p]
            set cand {}
            for {set v 0} {$v < (1 << [llength $others])} {incr v} {
                set side [vec $others $v]
                set s0 [dict merge $side [list $p 0]]
                set s1 [dict merge $side [list $p 1]]
                set f0 [setro::bool_eval [dict get $fn $o] $s0]
                set f1 [setro::bool_eval [dict get $fn $o] $s1]
                if {$f0 == $f1} continue
                set hold {}
                set c1 1
                foreach o2 $outs {
                    if {$o2 eq $o} continue
                    set g0 [setro::bool_eval [dict get $fn $o2] $s0]
                    if {$g0 != [setro::bool_eval [dict get $fn $o2] $s1]} { set c1 0 }
                    dict set hold $o2 $g0
                }
                set c2 1
                if {[dict get $pins tel]} {
                    foreach pr [dict get $pins pairs] {
                        if {$p in $pr} continue
                        lassign $pr x y
                        if {[dict get $side $x] + [dict get $side $y] != 1} { set c2 0 }
                    }
                    if {[dict exists $partner $p] && [dict get $side [dict get $partner $p]] != 0} { set c2 0 }
                }
                lappend cand [list [expr {!$c1}] [expr {!$c2}] $v $side $f1 $c1 $hold]
            }
            if {$cand eq ""} continue
            set best [lindex [lsort -integer -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $cand]]] 0]
            lassign $best -> -> v side f1 c1 hold
            if {!$c1} {
                setro::die "char: $cell arc $p -> $o: every side vector that lets $p through also switches another output; its energy would not be the arc's own"
            }
            lappend arcs [dict create in $p out $o side $side hold $hold \
                sense [expr {$f1 ? "positive_unate" : "negative_unate"}] \
                when [when $side] sdf [sdfcond $side] \
                s0 [index $ins [dict merge $side [list $p 0]]] \
                s1 [index $ins [dict merge $side [list $p 1]]]]
        }
    }
    if {$arcs eq ""} {
        setro::die "char: $cell: no output depends on any input"
    }
    foreach p $ins {
        if {[lsearch -exact [lmap a $arcs {dict get $a in}] $p] < 0} {
            setro::die "char: $cell: no output depends on input $p (its capacitance would not be measured)"
        }
    }
    return $arcs
}

# The .subckt line of CELL in the netlist; its ports must be the spec pins.
# Devices must be X instances (the CDL's M lines have no models in ngspice).
proc setro::char::subckt {netlist cell pins} {
    set text [string map {"\r" ""} [setro::readfile $netlist]]
    regsub -all {\n\+} $text " " text
    set ports ""
    set inside 0
    set ndev 0
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 0} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt" && [lindex $w 1] eq $cell} {
            set ports [lrange $w 2 end]
            set inside 1
        } elseif {$k eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $k 0] eq "x"} {
            incr ndev
        } elseif {$inside && [string index $k 0] eq "m"} {
            setro::die "char: [relpath $netlist] has M devices (CDL form); use the X-device netlist from `tclsh setro.tcl views $cell`"
        }
    }
    if {$ports eq ""} {
        setro::die "char: [relpath $netlist] has no .subckt $cell"
    }
    if {[lsort $ports] ne [lsort $pins]} {
        setro::die "char: .subckt $cell in [relpath $netlist] has ports '$ports', spec has '$pins'"
    }
    if {$ndev == 0} {
        setro::die "char: .subckt $cell in [relpath $netlist] has no X devices"
    }
    return $ports
}

# Cell boundary from the .mag FIXED_BBOX (file units: the kit's cifoutput
# scalefactor in nm per lambda, divided by the .mag magscale), in microns.
proc setro::char::bbox {kit mag} {
    set nm ""
    set cif [file join $kit libs.tech magic ihp-sg13g2-cifout.tech]
    if {[file readable $cif]} {
        regexp -line {^\s*scalefactor\s+(\d+)} [setro::readfile $cif] -> nm
    }
    if {$nm eq ""} {
        setro::die "nokit: no cifoutput scalefactor in \$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-cifout.tech"
    }
    set t [setro::readfile $mag]
    set num 1; set den 1
    regexp -line {^magscale\s+(\d+)\s+(\d+)} $t -> num den
    if {![regexp -line {^string\s+FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $t -> x1 y1 x2 y2]} {
        setro::die "char: [relpath $mag] has no FIXED_BBOX property (the cell boundary)"
    }
    set u [expr {$nm / 1000.0 * $num / $den}]
    set w [expr {($x2 - $x1) * $u}]
    set h [expr {($y2 - $y1) * $u}]
    if {$w <= 0 || $h <= 0} {
        setro::die "char: [relpath $mag] FIXED_BBOX is empty"
    }
    return [list $w $h]
}

# --- the ngspice deck ---

proc setro::char::num {x} { return [format %.6g $x] }

# Ramp (0-100 %, s) of a 20-80 % slew in ns, and the phase (input edge to the
# next) of a circuit of that slew and load (pF), on a 10 ps grid.
proc setro::char::ramp {s} { return [expr {$s / 0.6 * 1e-9}] }
# The internal energy window after an input edge's start (lib/grid.tcl).
proc setro::char::ewindow {s l} {
    variable ewin
    lassign $ewin a b
    return [expr {[ramp $s] + $a * 1e-9 + $b * 1e-9 * $l}]
}
proc setro::char::phase {corner s l} {
    variable quiet
    lassign [dict get $quiet $corner] qa qb
    # At least the energy window, so the energy is counted before the next edge.
    set t [expr {max([ramp $s] + $qa + $qb * $l, [ewindow $s $l])}]
    return [expr {ceil($t / 10e-12) * 10e-12}]
}

# Nodes of one instance in .subckt port order: MAP gives PIN -> node for the
# signal pins; the supply is VDDNODE, ground 0.
proc setro::char::inst {ports pins map vddnode} {
    dict set map [dict get $pins vdd] $vddnode
    dict set map [dict get $pins vss] 0
    return [lmap p $ports {dict get $map $p}]
}

# Writes cell.spice, dc.cir, one cNN.cir per grid point and the control deck
# char.spice; returns the plan: a list of {circuit slew-index load-index phase}.
proc setro::char::deck {rd kit corner cc temp netlist cell ports pins arcs} {
    variable slews; variable loads; variable tmax; variable t0; variable options; variable cq
    variable debug_settle
    set rs 0.01
    set vdd [dict get $cc vdd]
    set osdi [file join $kit libs.tech ngspice osdi psp103.osdi]
    set models [file join $kit libs.tech ngspice models cornerMOSlv.lib]
    setro::write_atomic [file join $rd .spiceinit] \
        "* setro char: one thread, PSP103 by absolute path (PDK may name another kit)\nset num_threads=1\nosdi '$osdi'\n"
    # Magic marks nodes it sees no path to ground for with a trailing
    # "**FLOATING" (after "$" or not); keep the netlist as it is apart from
    # such end-of-line comments.
    set nl {}
    foreach line [split [setro::readfile $netlist] \n] {
        regsub {\s+(\$|\*\*).*$} $line "" line
        lappend nl $line
    }
    setro::write_atomic [file join $rd cell.spice] [join $nl \n]

    set ins [dict get $pins in]; set outs [dict get $pins out]
    set head [list \
        ".lib '$models' [dict get $cc models]" \
        ".include 'cell.spice'" \
        ".temp $temp" \
        ".option $options" \
        "Vhi his 0 $vdd" "Rhi his hi $rs"]
    set ctl {}
    lappend ctl "* setro char $cell: [dict get $cc models] ${vdd} V ${temp} C"
    lappend ctl ".control"
    lappend ctl "set num_threads=1"

    # DC: every input state, its own supply; side inputs on hi or ground.
    set ns [expr {1 << [llength $ins]}]
    set d [list "* setro char $cell: DC states" {*}$head]
    for {set s 0} {$s < $ns} {incr s} {
        set map {}
        dict for {p b} [vec $ins $s] { dict set map $p [expr {$b ? "hi" : 0}] }
        foreach o $outs { dict set map $o o${s}_$o }
        lappend d "Vddl$s vddl$s 0 $vdd"
        lappend d "Xl$s [inst $ports $pins $map vddl$s] $cell"
    }
    lappend d ".end"
    setro::write_atomic [file join $rd dc.cir] [join $d \n]\n
    set n [expr {[llength $slews] * [llength $loads] + 1}]
    lappend ctl "source dc.cir" "op"
    for {set s 0} {$s < $ns} {incr s} {
        lappend ctl "let i_l$s = i(vddl$s)"
        set e "echo SETRO dc $s \$&i_l$s"
        foreach o $outs {
            lappend ctl "let v_l${s}_$o = v(o${s}_$o)"
            append e " \$&v_l${s}_$o"
        }
        lappend ctl $e
    }
    lappend ctl "echo SETRO_PROGRESS circuit 1 of $n: $ns DC states" "destroy all" "remcirc"

    # Transient: one circuit per grid point, one instance per arc. Phase 1
    # holds the input rise, phase 2 the fall.
    set plan {}
    set c 0
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set s [lindex $slews $i]
        set r [ramp $s]
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set l [lindex $loads $j]
            set ph [phase $corner $s $l]
            set tf [expr {$t0 + $ph}]
            set tend [expr {$t0 + 2 * $ph}]
            lappend plan [list $c $i $j $ph]
            set d [list "* setro char $cell: slew $s ns load $l pF" {*}$head]
            set sv {}
            set ms {}
            set a 0
            foreach arc $arcs {
                set k ${a}_$c
                set map {}
                dict for {p b} [dict get $arc side] { dict set map $p [expr {$b ? "hi" : 0}] }
                dict set map [dict get $arc in] a$k
                dict set map [dict get $arc out] y$k
                foreach o [dict keys [dict get $arc hold]] { dict set map $o z${k}_$o }
                # Every ideal source through RS: the extracted coupling caps
                # between pins otherwise tie ideal sources together, and
                # ngspice stops with "Timestep too small" at fine steps.
                lappend d "Vdd$k vdds$k 0 $vdd" "Rdd$k vdds$k vdd$k $rs"
                lappend d "Ra$k as$k a$k $rs"
                lappend d "Va$k as$k 0 pwl(0 0 [num $t0] 0 [num [expr {$t0 + $r}]] $vdd [num $tf] $vdd [num [expr {$tf + $r}]] 0)"
                lappend d "X$k [inst $ports $pins $map vdd$k] $cell"
                lappend d "Cl$k y$k 0 [num [expr {$l * 1e-12}]]"
                # The input charge, integrated by the simulator itself on
                # CQ (a breakpoint's Euler step would make a trapezoid sum of
                # i(Va) off by up to 0.7 % at the fastest ramp); RQ only gives
                # the node a DC path (time constant 1 ms).
                lappend d "Fq$k 0 q$k Va$k 1" "Cq$k q$k 0 [num $cq]" "Rq$k q$k 0 [num [expr {1e-3 / $cq}]]"
                # The supply charge the same way: `meas ... integ` of i(Vdd)
                # comes out 1-2 % low on these cells at the 5 ps step bound.
                lappend d "Fe$k 0 e$k Vdd$k 1" "Ce$k e$k 0 [num $cq]" "Re$k e$k 0 [num [expr {1e-3 / $cq}]]"
                # The outputs that hold are left open (as the independent bench does).
                lappend sv v(a$k) v(y$k) i(vdd$k) i(va$k) v(q$k) v(e$k)
                # In each phase the output's first 50 % crossing gives the
                # delay and its 20 % and 80 % crossings the slew, whichever
                # way it goes; the outputs that hold give their extremes.
                set lo [expr {0.2 * $vdd}]; set mid [expr {0.5 * $vdd}]; set hi [expr {0.8 * $vdd}]
                foreach {p from to} [list 1 $t0 $tf 2 $tf $tend] {
                    set f [num $from]; set t [num $to]
                    lappend ms "meas tran d${p}_$k trig v(a$k) val=$mid td=$f cross=1 targ v(y$k) val=$mid td=$f cross=1"
                    lappend ms "meas tran s${p}_$k trig v(y$k) val=$lo td=$f cross=1 targ v(y$k) val=$hi td=$f cross=1"
                    foreach o [dict keys [dict get $arc hold]] {
                        lappend sv v(z${k}_$o)
                        lappend ms "meas tran zh${p}_${k}_$o max v(z${k}_$o) from=$f to=$t"
                        lappend ms "meas tran zl${p}_${k}_$o min v(z${k}_$o) from=$f to=$t"
                    }
                }
                if {$debug_settle} {
                    foreach {p from to} [list 1 $t0 $tf 2 $tf $tend] {
                        lappend ms "meas tran ts${p}_$k when v(y$k)=[num [expr {$vdd * 0.999}]] cross=last from=[num $from] to=[num $to]"
                        lappend ms "meas tran tl${p}_$k when v(y$k)=[num [expr {$vdd * 0.001}]] cross=last from=[num $from] to=[num $to]"
                    }
                }
                set ew [ewindow $s $l]
                foreach e {1 2} at [list [expr {$t0 + $ew}] [expr {$tf + $ew}]] {
                    lappend ms "meas tran yw${e}_$k find v(y$k) at=[num $at]"
                    lappend ms "meas tran ew${e}_$k find v(e$k) at=[num $at]"
                }
                foreach e {0 1 2} at [list $t0 $tf $tend] {
                    lappend ms "meas tran yt${e}_$k find v(y$k) at=[num $at]"
                    lappend ms "meas tran qt${e}_$k find v(q$k) at=[num $at]"
                    lappend ms "meas tran et${e}_$k find v(e$k) at=[num $at]"
                }
                incr a
            }
            lappend d ".end"
            setro::write_atomic [file join $rd c$c.cir] [join $d \n]\n
            lappend ctl "source c$c.cir"
            lappend ctl "save [lsort -unique $sv]"
            # A little past the last measure point: "find at=" fails on the end point.
            lappend ctl "tran [num $tmax] [num [expr {$tend + 4 * $tmax}]] 0 [num $tmax]"
            lappend ctl {*}$ms
            lappend ctl "echo SETRO_PROGRESS circuit [expr {$c + 2}] of $n: slew $s ns load $l pF: [llength $arcs] arcs: [format %.2f [expr {$ph * 1e9}]] ns per edge"
            lappend ctl "destroy all" "remcirc"
            incr c
        }
    }
    lappend ctl "quit"
    lappend ctl ".endc"
    lappend ctl ".end"
    setro::write_atomic [file join $rd char.spice] [join $ctl \n]\n
    return $plan
}

# Runs ngspice in the run folder (its .spiceinit is read from there), shows
# its progress as it goes and returns the measured values as a dict
# name -> value (SI units); DC state s gives i_dcS and v_dcS_OUT.
proc setro::char::ngspice {rd tag} {
    set here [pwd]
    cd $rd
    set log [file join $rd ngspice.log]
    set lf [open $log w]
    set rc [catch {
        set f [open "|ngspice -b char.spice 2>@1" r]
        while {[gets $f line] >= 0} {
            puts $lf $line
            if {[regexp {^SETRO_PROGRESS (.*)$} $line -> msg]} {
                setro::progress "char $tag: $msg"
            }
        }
        close $f
    } err]
    close $lf
    cd $here
    set text [setro::readfile $log]
    if {$rc} {
        setro::die "char: ngspice failed ([string trim [lindex [split $err \n] 0]]); see [relpath $log]"
    }
    foreach pat {{*rror on line*} {*could not find*} {*simulation(s) aborted*} {*Timestep too small*} {*doAnalyses:*} {*failed!*}} {
        if {[string match $pat $text]} {
            setro::die "char: ngspice reported an error ([string trim $pat *]); see [relpath $log]"
        }
    }
    set res {}
    foreach line [split $text \n] {
        if {[regexp {^SETRO dc (\d+) (.*)$} $line -> s vals]} {
            dict set res i_dc$s [lindex $vals 0]
            dict set res v_dc$s [lrange $vals 1 end]
        } elseif {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)} $line -> k v]} {
            dict set res $k $v
        }
    }
    return $res
}

proc setro::char::get {res k log} {
    if {![dict exists $res $k] || ![string is double -strict [dict get $res $k]]} {
        setro::die "char: measurement '$k' missing; see $log"
    }
    return [dict get $res $k]
}

# Table values from the raw measurements, in Liberty units (ns, pF, pJ, pW):
# dict leak {pW per state} arcs {per arc: dict of tables, crise, cfall}.
proc setro::char::measure {res vdd pins arcs plan rd tag} {
    variable slews; variable loads; variable settle; variable level; variable still; variable cq
    set log [relpath [file join $rd ngspice.log]]
    set ins [dict get $pins in]; set outs [dict get $pins out]
    # DC: every output at the level its function gives, and the leakage.
    set leak {}; set icur {}
    for {set s 0} {$s < (1 << [llength $ins])} {incr s} {
        set i [expr {-[get $res i_dc$s $log]}]   ;# supply current flows out of the source
        lappend icur $i
        lappend leak [expr {$i * $vdd * 1e12}]
        set st [vec $ins $s]
        if {![dict exists $res v_dc$s] || [llength [dict get $res v_dc$s]] != [llength $outs]} {
            setro::die "char: DC levels of state $s missing; see $log"
        }
        foreach o $outs v [dict get $res v_dc$s] {
            if {![string is double -strict $v]} { setro::die "char: DC level of $o in state $s missing; see $log" }
            set want [setro::bool_eval [dict get $pins fn $o] $st]
            set got [expr {$v > (1 - $level) * $vdd ? 1 : ($v < $level * $vdd ? 0 : "none")}]
            if {$got ne $want} {
                setro::die "char: $tag: at [when $st] output $o is [format %.3g $v] V, but its spec function '[dict get $pins text $o]' gives $want"
            }
        }
    }
    set m [dict create leak $leak arcs {}]
    set tabs {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    foreach arc $arcs a [lsearch -all $arcs *] {
        set what "arc [dict get $arc in] -> [dict get $arc out]"
        set orise [expr {[dict get $arc sense] eq "positive_unate" ? 1 : 2}]
        set ofall [expr {3 - $orise}]
        set i0 [lindex $icur [dict get $arc s0]]; set i1 [lindex $icur [dict get $arc s1]]
        foreach t $tabs { set tab($t) {} }
        set crise {}; set cfall {}
        foreach pl $plan {
            lassign $pl c i j ph
            set s [lindex $slews $i]; set l [lindex $loads $j]
            if {$j == 0} { foreach t $tabs { set row($t) {} } }
            set r [ramp $s]
            set k ${a}_$c
            set dr [get $res d${orise}_$k $log]
            set df [get $res d${ofall}_$k $log]
            set sr [expr {abs([get $res s${orise}_$k $log])}]
            set sf [expr {abs([get $res s${ofall}_$k $log])}]
            # Settled before the next edge, else the phase is too short.
            foreach e {0 1 2} { set y($e) [get $res yt${e}_$k $log] }
            set want1 [expr {$orise == 1 ? $vdd : 0.0}]
            set want2 [expr {$orise == 1 ? 0.0 : $vdd}]
            if {abs($y(1) - $want1) > $settle * $vdd || abs($y(2) - $want2) > $settle * $vdd} {
                setro::die "char: $tag: $what, slew $s ns, load $l pF: output not settled to [expr {$settle * 100}] % within [format %g [expr {$ph * 1e9}]] ns ([format %.4g $y(1)] V, [format %.4g $y(2)] V; raise setro::char::quiet); see $log"
            }
            # The other outputs must hold: the energy is then the arc's own.
            dict for {o2 lv} [dict get $arc hold] {
                set o2l [string tolower $o2]
                foreach p {1 2} {
                    foreach x [list [get $res zh${p}_${k}_$o2l $log] [get $res zl${p}_${k}_$o2l $log]] {
                        if {abs($x - $lv * $vdd) > $still * $vdd} {
                            setro::die "char: $tag: $what, slew $s ns, load $l pF: output $o2 should hold at $lv but reaches [format %.3g $x] V; the arc's energy would not be its own"
                        }
                    }
                }
            }
            # Supply energy less leakage (old state until the input's 50 %
            # point, new state after), and on the output rise less what the
            # supply gave the external load, C*VDD*(output at the end of the
            # energy window - at its start), i.e. C*V^2 that Liberty adds as switching
            # power (the highest output would also take off a coupling
            # overshoot that flows back). On the fall nothing is taken off.
            set ew [ewindow $s $l]
            set el(1) [expr {$vdd * ($i0 * $r / 2 + $i1 * ($ew - $r / 2))}]
            set el(2) [expr {$vdd * ($i1 * $r / 2 + $i0 * ($ew - $r / 2))}]
            foreach e {0 1 2} { set qs($e) [expr {[get $res et${e}_$k $log] * $cq}] }
            foreach p {1 2} {
                set ev [expr {-([get $res ew${p}_$k $log] * $cq - $qs([expr {$p - 1}])) * $vdd}]
                set yw [get $res yw${p}_$k $log]
                set ec [expr {$p == $orise ? $l * 1e-12 * $vdd * ($yw - $y([expr {$p - 1}])) : 0.0}]
                set en($p) [expr {($ev - $el($p) - $ec) * 1e12}]
            }
            lappend row(rise_power) $en($orise)
            lappend row(fall_power) $en($ofall)
            lappend row(cell_rise) [expr {$dr * 1e9}]
            lappend row(cell_fall) [expr {$df * 1e9}]
            lappend row(rise_transition) [expr {$sr * 1e9}]
            lappend row(fall_transition) [expr {$sf * 1e9}]
            # Input charge drawn on the rise, returned on the fall (V on CQ).
            foreach e {0 1 2} { set q($e) [expr {[get $res qt${e}_$k $log] * $cq}] }
            lappend crise [expr {-($q(1) - $q(0)) / $vdd * 1e12}]
            lappend cfall [expr {($q(2) - $q(1)) / $vdd * 1e12}]
            if {$j == [llength $loads] - 1} {
                foreach t $tabs { lappend tab($t) $row($t) }
            }
        }
        set am [dict create crise $crise cfall $cfall]
        foreach t $tabs { dict set am $t $tab($t) }
        dict lappend m arcs $am
        setro::progress [format "char %s: arc %d of %d, %s: cell_rise %.4f..%.4f ns, cell_fall %.4f..%.4f ns" \
            $tag [expr {$a + 1}] [llength $arcs] $what \
            [lindex $tab(cell_rise) 0 0] [lindex $tab(cell_rise) end end] \
            [lindex $tab(cell_fall) 0 0] [lindex $tab(cell_fall) end end]]
    }
    return $m
}

# --- Liberty text ---

proc setro::char::mean {l} { return [expr {[tcl::mathop::+ {*}$l] / double([llength $l])}] }

proc setro::char::table {name tmpl rows ind} {
    variable slews; variable loads
    set t {}
    lappend t "$ind$name ($tmpl) \{"
    lappend t "$ind  index_1 (\"[join [lmap v $slews {num $v}] {, }]\");"
    lappend t "$ind  index_2 (\"[join [lmap v $loads {num $v}] {, }]\");"
    lappend t "$ind  values ( \\"
    set rs {}
    foreach row $rows { lappend rs "$ind    \"[join [lmap v $row {num $v}] {, }]\"" }
    lappend t "[join $rs ", \\\n"] \\"
    lappend t "$ind  );"
    lappend t "$ind\}"
    return [join $t \n]
}

proc setro::char::cellgroup {cell m pins arcs spec bbox netlist cc temp prov} {
    variable slews; variable loads
    lassign $bbox w h
    set ins [dict get $pins in]
    set src "Magic ext2spice parasitic netlist, cthresh 0 rthresh 0"
    set nt [setro::readfile $netlist]
    if {![regexp -line {^\s*[Cc]\S*\s} $nt]} {
        set src "netlist without parasitic capacitors"
    }
    set g {}
    lappend g "  cell (\"$cell\") \{"
    lappend g "    /* ngspice [dict get $cc models] [dict get $cc vdd] V $temp C on [file tail $netlist] ($src) */"
    if {$prov ne ""} {
        lappend g "    /* layout [dict get $prov layout] sha256 [dict get $prov sha256] */"
    } else {
        lappend g "    /* layout unknown: the netlist has no provenance line from views */"
    }
    lappend g "    area : [format %.10g [expr {$w * $h}]];"
    set leak [dict get $m leak]
    lappend g "    cell_leakage_power : [num [mean $leak]];"
    foreach v $leak s [lsearch -all $leak *] {
        lappend g "    leakage_power () \{"
        lappend g "      value : [num $v];"
        lappend g "      when : \"[when [vec $ins $s]]\";"
        lappend g "    \}"
    }
    set am [dict get $m arcs]
    foreach p [dict get $pins all] {
        if {$p in $ins} {
            # Mean and range over every point of every arc from this input.
            set cr {}; set cf {}
            foreach arc $arcs x $am {
                if {[dict get $arc in] ne $p} continue
                lappend cr {*}[dict get $x crise]
                lappend cf {*}[dict get $x cfall]
            }
            set crm [mean $cr]; set cfm [mean $cf]
            lappend g "    pin ($p) \{"
            lappend g "      direction : \"input\";"
            lappend g "      max_transition : [num [lindex $slews end]];"
            lappend g "      capacitance : [num [expr {($crm + $cfm) / 2}]];"
            lappend g "      rise_capacitance : [num $crm];"
            lappend g "      rise_capacitance_range ([num [tcl::mathfunc::min {*}$cr]], [num [tcl::mathfunc::max {*}$cr]]);"
            lappend g "      fall_capacitance : [num $cfm];"
            lappend g "      fall_capacitance_range ([num [tcl::mathfunc::min {*}$cf]], [num [tcl::mathfunc::max {*}$cf]]);"
            lappend g "    \}"
        } elseif {$p in [dict get $pins out]} {
            lappend g "    pin ($p) \{"
            lappend g "      direction : \"output\";"
            lappend g "      function : \"[dict get $pins text $p]\";"
            lappend g "      min_capacitance : [num [lindex $loads 0]];"
            lappend g "      max_capacitance : [num [lindex $loads end]];"
            foreach arc $arcs x $am {
                if {[dict get $arc out] ne $p} continue
                lappend g "      timing () \{"
                lappend g "        related_pin : \"[dict get $arc in]\";"
                lappend g "        timing_sense : [dict get $arc sense];"
                lappend g "        timing_type : combinational;"
                if {[dict get $arc when] ne ""} {
                    lappend g "        when : \"[dict get $arc when]\";"
                    lappend g "        sdf_cond : \"[dict get $arc sdf]\";"
                }
                foreach t {cell_rise rise_transition cell_fall fall_transition} {
                    lappend g [table $t TIMING_DELAY_4x4 [dict get $x $t] "        "]
                }
                lappend g "      \}"
            }
            foreach arc $arcs x $am {
                if {[dict get $arc out] ne $p} continue
                lappend g "      internal_power () \{"
                lappend g "        related_pin : \"[dict get $arc in]\";"
                if {[dict get $arc when] ne ""} {
                    lappend g "        when : \"[dict get $arc when]\";"
                }
                foreach t {rise_power fall_power} {
                    lappend g [table $t POWER_4x4 [dict get $x $t] "        "]
                }
                lappend g "      \}"
            }
            lappend g "    \}"
        }
    }
    lappend g "  \}"
    return [join $g \n]
}

proc setro::char::library {libname vdd temp cells} {
    variable ewin
    variable slews; variable loads
    set i1 [join [lmap v $slews {num $v}] {, }]
    set i2 [join [lmap v $loads {num $v}] {, }]
    set v [num $vdd]
    set h {}
    lappend h "/* SETRO standard cells for IHP SG13G2, $libname."
    lappend h "   Written by `tclsh setro.tcl char`: ngspice, PSP103 cornerMOSlv.lib, one run per corner."
    lappend h "   Units as the kit's Liberty: time ns, capacitance pF, leakage pW; internal power"
    lappend h "   tables are energy per transition in pF*V^2 (pJ): supply energy less leakage and"
    lappend h "   less what the supply gave the external load (C*V^2 on the output rise), counted"
    lappend h "   from the input ramp's start over ramp + [lindex $ewin 0] ns + [lindex $ewin 1] ns/pF x load (lib/grid.tcl)."
    # Each cell's layout, as its group records it: the provenance at a glance.
    lappend h "   Layouts:"
    foreach c [lsort [dict keys $cells]] {
        if {[regexp {/\* layout (\S+) sha256 ([0-9a-f]+) \*/} [dict get $cells $c] -> lay hash]} {
            lappend h "     $c: $lay sha256 $hash"
        } else {
            lappend h "     $c: unknown"
        }
    }
    lappend h "*/"
    lappend h "library ($libname) \{"
    lappend h "  technology (cmos);"
    lappend h "  delay_model : table_lookup;"
    lappend h "  capacitive_load_unit (1,pf);"
    lappend h "  current_unit : \"1uA\";"
    lappend h "  leakage_power_unit : \"1pW\";"
    lappend h "  pulling_resistance_unit : \"1kohm\";"
    lappend h "  time_unit : \"1ns\";"
    lappend h "  voltage_unit : \"1V\";"
    lappend h "  default_cell_leakage_power : 0;"
    lappend h "  default_fanout_load : 1;"
    lappend h "  default_inout_pin_cap : 0.006;"
    lappend h "  default_input_pin_cap : 0.006;"
    lappend h "  default_leakage_power_density : 0;"
    lappend h "  default_max_capacitance : [num [lindex $loads end]];"
    lappend h "  default_max_transition : [num [lindex $slews end]];"
    lappend h "  default_output_pin_cap : 0;"
    foreach d {rise fall} { lappend h "  input_threshold_pct_$d : 50;" }
    lappend h "  nom_process : 1;"
    lappend h "  nom_temperature : $temp;"
    lappend h "  nom_voltage : $v;"
    foreach d {rise fall} { lappend h "  output_threshold_pct_$d : 50;" }
    lappend h "  slew_derate_from_library : 1;"
    foreach d {fall rise} { lappend h "  slew_lower_threshold_pct_$d : 20;" }
    foreach d {fall rise} { lappend h "  slew_upper_threshold_pct_$d : 80;" }
    lappend h "  operating_conditions ($libname) \{"
    lappend h "    process : 1;"
    lappend h "    temperature : $temp;"
    lappend h "    voltage : $v;"
    lappend h "  \}"
    lappend h "  default_operating_conditions : $libname;"
    lappend h "  lu_table_template (TIMING_DELAY_4x4) \{"
    lappend h "    variable_1 : input_net_transition;"
    lappend h "    variable_2 : total_output_net_capacitance;"
    lappend h "    index_1 (\"$i1\");"
    lappend h "    index_2 (\"$i2\");"
    lappend h "  \}"
    lappend h "  power_lut_template (POWER_4x4) \{"
    lappend h "    variable_1 : input_transition_time;"
    lappend h "    variable_2 : total_output_net_capacitance;"
    lappend h "    index_1 (\"$i1\");"
    lappend h "    index_2 (\"$i2\");"
    lappend h "  \}"
    foreach c [lsort [dict keys $cells]] { lappend h [dict get $cells $c] }
    lappend h "\}"
    return [join $h \n]\n
}

# Cell groups of an existing Liberty file of library LIBNAME: dict name -> text.
# Anything but cell groups after the header means it is not ours to rewrite.
proc setro::char::libcells {text libname path} {
    set p [relpath $path]
    if {![regexp {(?:^|\n)library\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{} $text -> name] || $name ne $libname} {
        setro::die "char: -out '$p' is not Liberty of library $libname; not overwritten"
    }
    set cells {}
    set pos 0
    set first -1
    set last -1
    while {[regexp -indices -start $pos {\n  cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{} $text all nm]} {
        set name [string range $text {*}$nm]
        set start [expr {[lindex $all 0] + 1}]
        set end [groupend $text [lindex $all 1] $p]
        if {$first < 0} { set first $start }
        if {$last >= 0 && [string trim [string range $text $last [expr {$start - 1}]]] ne ""} {
            setro::die "char: -out '$p' has more than cell groups after its header; not overwritten"
        }
        dict set cells $name [string range $text $start $end]
        set last [expr {$end + 1}]
        set pos $end
    }
    if {$last >= 0 && [string trim [string range $text $last end]] ne "\}"} {
        setro::die "char: -out '$p' has more than cell groups after its header; not overwritten"
    }
    return $cells
}

# Index of the brace closing the group opened at index OPEN.
proc setro::char::groupend {text open p} {
    set depth 0
    set n [string length $text]
    for {set i $open} {$i < $n} {incr i} {
        set c [string index $text $i]
        if {$c eq "\""} {
            set i [string first "\"" $text [expr {$i + 1}]]
        } elseif {$c eq "/" && [string index $text [expr {$i + 1}]] eq "*"} {
            set i [expr {[string first "*/" $text [expr {$i + 2}]] + 1}]
        } elseif {$c eq "\{"} {
            incr depth
        } elseif {$c eq "\}"} {
            if {[incr depth -1] == 0} { return $i }
        }
        if {$i < 0} break
    }
    setro::die "char: -out '$p' has an unclosed group; not overwritten"
}

# --- Verilog specify ---

# One specify path per arc: (P => O) = (rise, fall);
proc setro::char::specify_re {p o} {
    return "(\\(\\s*$p\\s*=>\\s*$o\\s*\\)\\s*=\\s*\\()\\s*\[-0-9.eE+]+\\s*,\\s*\[-0-9.eE+]+\\s*(\\)\\s*;)"
}

proc setro::char::specify_check {vfile cell arcs} {
    if {![file readable $vfile]} {
        setro::die "char: no Verilog model [relpath $vfile]"
    }
    set t [setro::readfile $vfile]
    set want {}
    foreach arc $arcs {
        set p [dict get $arc in]; set o [dict get $arc out]
        lappend want "$p => $o"
        if {[regexp -all [specify_re $p $o] $t] != 1} {
            setro::die "char: [relpath $vfile] needs exactly one specify path '($p => $o) = (rise, fall);' for the arc $p -> $o of $cell"
        }
    }
    foreach {-> p o} [regexp -all -inline {\(\s*(\w+)\s*=>\s*(\w+)\s*\)} $t] {
        if {"$p => $o" ni $want} {
            setro::die "char: [relpath $vfile] has a specify path ($p => $o) that is no arc of $cell (arcs: [join $want {, }])"
        }
    }
    if {![regexp -line {^`timescale 1ns/1ps\s*$} $t]} {
        setro::die "char: [relpath $vfile] must set `timescale 1ns/1ps (the specify delays are ns)"
    }
}

# (P => O) = (rise, fall): each arc's first table point, slew 0.0186 ns, load 0.001 pF.
proc setro::char::specify_update {vfile arcs m} {
    set t [setro::readfile $vfile]
    foreach arc $arcs x [dict get $m arcs] {
        set r [format %.3f [lindex [dict get $x cell_rise] 0 0]]
        set f [format %.3f [lindex [dict get $x cell_fall] 0 0]]
        regsub [specify_re [dict get $arc in] [dict get $arc out]] $t "\\1$r, $f\\2" t
    }
    setro::write_atomic $vfile $t
}
