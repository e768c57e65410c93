# char: characterize one cell at one corner with ngspice into Liberty (NLDM).
#   tclsh setro.tcl char CELL -corner typ|slow|fast -temp -40|27|125|150 [-netlist F] [-out LIB] [-hints LIB]
# Every arc from an input to an output that depends on it is characterized
# with the side inputs at a vector that lets it propagate (setro::char::arcs).
# One ngspice session for the tables: one DC circuit with every DC state
# (leakage and the logic check), then one transient circuit per grid point
# (slew, load) holding one instance per arc, each with its own supply and
# input source, so delay, slew, supply energy and input charge of all arcs
# come out of that circuit's transient. A circuit lasts as long as its slew
# and load need, so small loads are not simulated for the time the largest
# one needs. A latch first gets a short session that sets its held DC states
# (dcnodesets); a cell with timing checks gets one short session per
# bisection step after the tables (checks; -hints LIB starts them from the
# cell's check tables in LIB). Each transient takes fine steps around its
# input edges and coarse ones where nothing switches (setro::char::pacer).
# Results depend on the step bounds and fixed counts, never on machine speed.
namespace eval setro::char {
    # The grid (input slew ns, output load pF) is data in lib/grid.tcl, which
    # the independent bench reads too.
    source [file join $setro::root lib grid.tcl]
    # max_transition and max_capacitance are the last entries, min_capacitance the
    # first: a grid out of order would write a least value as a limit.
    foreach k {slews loads} {
        set prev 0
        foreach v $grid($k) {
            if {![string is double -strict $v] || $v <= $prev} {
                setro::die "char: lib/grid.tcl grid($k) must be positive and increasing: $grid($k)"
            }
            set prev $v
        }
        if {![llength $grid($k)]} { setro::die "char: lib/grid.tcl grid($k) is empty" }
    }
    variable slews $grid(slews)
    variable loads $grid(loads)
    variable ewin  $grid(energy_window)
    variable tmax  5e-12   ;# transient step bound while an edge is under way, s
    variable tquiet 200e-12 ;# step bound where nothing switches (setro::char::pacer), s
    # Fine stepping around each input edge: from PRE before its ramp to A + B x
    # the corner's quiet slope (quiet, ns/pF) x load after the ramp's end
    # (s, s, 1); by then every output's 20-80 % edge is through (each run
    # checks it and names this variable if not) and the fast internal nodes
    # have switched.
    variable fine {30e-12 0.6e-9 0.4}
    variable t0    0.2e-9  ;# first input edge, s
    variable tinit 0.1e-9  ;# an arc from a held state leaves its forcing vector here, s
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
    # itl1: a held latch's DC state is found only by Newton from its nodesets; past
    # the default 100 iterations ngspice falls back to gmin stepping, which drops
    # them and lands on the metastable point (tel2s at slow -40 C: Q at 0.52 V).
    variable options {abstol=1e-15 itl1=1000}
    variable cq    1e-15   ;# input charge integrator, F (1 V per fC)
    variable re    1e-6    ;# time constant of the supply charge integrator, s
    variable debug_settle 0   ;# 1: measure when each output settles (tuning quiet)
    variable settle 0.001  ;# output must be within 0.1 % of its rail before the next edge
    variable level  0.1    ;# a DC output within 10 % of a rail is a logic level
    variable still  0.1    ;# an output that should hold may move 10 % of VDD at most
    variable usage "tclsh setro.tcl char CELL -corner typ|slow|fast -temp -40|27|125|150 \[-netlist F\] \[-out LIB\] \[-hints LIB\]"
}

proc setro::step_char {args} {
    variable char::usage
    # --- arguments: all checked before anything is read or written ---
    lassign [setro::parse_args char $usage {-corner {} -temp {} -netlist {} -out {} -hints {}} $args] cell opt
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
    set caps [setro::char::capsides $cell $pins]
    set cons [setro::char::consides $cell $pins]
    set hints {}
    if {[dict get $opt -hints] ne ""} {
        set hf [dict get $opt -hints]
        if {![file isfile $hf] || ![file readable $hf]} {
            setro::die "char: -hints '$hf' is not a readable Liberty file"
        }
        set hints [setro::char::hints [file normalize $hf] $cell $cons]
    }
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
    set ns [llength [setro::char::dcstates $pins]]
    set nc [expr {[llength $cons] * 2 * [llength $char::slews] ** 2}]
    setro::progress "char $tag ([dict get $cc models], $vdd V): [llength $arcs] arcs x $npt points in $npt circuits + $ns DC states, one ngspice session[expr {$nc ? ", then $nc timing-check points by bisection, one short session a step" : ""}], netlist [file tail $netlist]"
    set i 0
    foreach a $arcs {
        incr i
        set w [dict get $a when]
        setro::progress "char $tag: arc $i of [llength $arcs]: [dict get $a in] -> [dict get $a out] [dict get $a sense][expr {$w eq "" ? "" : " when $w"}]"
    }
    set t [::tcl::clock::milliseconds]
    set head [setro::char::setup $rd $kit $cc $temp $netlist]
    set nodesets [setro::char::dcnodesets $rd $head $cell $ports $pins $tag]
    set plan [setro::char::deck $rd $head $corner $cc $temp $cell $ports $pins $arcs $caps $nodesets]
    set res [setro::char::ngspice $rd $tag]
    setro::progress "char $tag: ngspice [format %.1f [expr {([::tcl::clock::milliseconds] - $t) / 1000.0}]] s"
    set m [setro::char::measure $res $vdd $pins $arcs $caps $plan $rd $tag]
    if {$cons ne ""} {
        set t [::tcl::clock::milliseconds]
        dict set m cons [setro::char::checks $rd $head $corner $cc $cell $ports $pins $cons $tag $hints]
        setro::progress "char $tag: timing checks [format %.1f [expr {([::tcl::clock::milliseconds] - $t) / 1000.0}]] s"
    }

    # --- Liberty and Verilog ---
    set group [setro::char::cellgroup $cell $m $pins $arcs $cons $spec $bbox $netlist $cc $temp $prov]
    # The other cells as -out holds them now: other char runs may have written it
    # since the start (make lib runs its jobs at once), so read and write under a lock.
    setro::with_lock $out {
        set others {}
        if {[file exists $out]} {
            set others [setro::char::libcells [setro::readfile $out] $libname $out]
        }
        dict set others $cell $group
        setro::write_atomic $out [setro::char::library $libname $vdd $temp $others]
    }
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
    # State variables (spec `state`): VAR becomes 1 where set holds, 0 where
    # reset holds, else keeps; each must show on an output whose function is
    # VAR itself (a DC state is then picked by that output's level).
    set state {}; set shows {}
    if {[dict exists $spec state]} {
        dict for {var d} [dict get $spec state] {
            if {$var in $in || ![dict exists $d set] || ![dict exists $d reset]} {
                setro::die "char: $cell spec: state $var needs a name of its own, set and reset"
            }
            foreach k {set reset} {
                dict set state $var $k [setro::bool_compile [dict get $d $k] $in "char: $cell spec: $k of state $var"]
            }
        }
    }
    set names [concat $in [dict keys $state]]
    set fn {}; set text {}
    foreach o $outp {
        if {![dict exists $spec pins $o function]} {
            setro::die "char: $cell spec: output $o has no function"
        }
        set f [dict get $spec pins $o function]
        dict set text $o $f
        dict set fn $o [setro::bool_compile $f $names "char: $cell spec: function of $o"]
        if {[string trim $f] in [dict keys $state]} { dict set shows [string trim $f] $o }
    }
    foreach var [dict keys $state] {
        if {![dict exists $shows $var]} {
            setro::die "char: $cell spec: state $var is the function of no output"
        }
    }
    # Timing checks (spec `constraints`): PIN holds still while RELATED is
    # high, so PIN gets these checks and no delay arcs of its own.
    set cons {}
    if {[dict exists $spec constraints]} {
        foreach c [dict get $spec constraints] {
            lassign $c cp rel type
            if {[llength $c] != 3 || $cp ni $in || $rel ni $in || $cp eq $rel
                    || $type ni {non_seq_setup_rising non_seq_hold_falling}} {
                setro::die "char: $cell spec: constraint '$c' is not {PIN RELATED non_seq_setup_rising|non_seq_hold_falling} over two inputs"
            }
            lappend cons [dict create pin $cp rel $rel type $type]
        }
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
                partner $partner pairs $pairs tel [dict exists $spec tel] \
                state $state shows $shows cons $cons \
                constrained [lsort -unique [lmap c $cons {dict get $c pin}]]]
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

# Every assignment of the state variables (one empty dict for a cell without).
proc setro::char::states {pins} {
    set vars [dict keys [dict get $pins state]]
    set out {}
    for {set k 0} {$k < (1 << [llength $vars])} {incr k} { lappend out [vec $vars $k] }
    return $out
}

# The state after inputs VIN (dict PIN -> 0|1) act on state Q.
proc setro::char::next {pins vin q} {
    set all [dict merge $vin $q]
    set n {}
    dict for {var d} [dict get $pins state] {
        if {[setro::bool_eval [dict get $d set] $all]} {
            dict set n $var 1
        } elseif {[setro::bool_eval [dict get $d reset] $all]} {
            dict set n $var 0
        } else {
            dict set n $var [dict get $q $var]
        }
    }
    return $n
}

# Output O for inputs VIN in state Q.
proc setro::char::oval {pins o vin q} {
    return [setro::bool_eval [dict get $pins fn $o] [dict merge $vin $q]]
}

# The first input vector (binary order) that forces state Q whatever the
# state before, or "" if VIN itself does (no set-up needed), or dies.
proc setro::char::forcing {pins vin q cell} {
    set ins [dict get $pins in]
    if {[forces $pins $vin $q]} { return "" }
    for {set k 0} {$k < (1 << [llength $ins])} {incr k} {
        if {[forces $pins [vec $ins $k] $q]} { return [vec $ins $k] }
    }
    setro::die "char: $cell: no input vector sets state [when $q]"
}

# 1 if inputs VIN give state Q from every state.
proc setro::char::forces {pins vin q} {
    foreach s [states $pins] {
        if {[next $pins $vin $s] ne $q} { return 0 }
    }
    return 1
}

# The DC states: every input vector with every state it holds (a state the
# vector would change is no DC state); for a cell without state, one per vector.
proc setro::char::dcstates {pins} {
    set ins [dict get $pins in]
    set out {}
    for {set s 0} {$s < (1 << [llength $ins])} {incr s} {
        set v [vec $ins $s]
        foreach q [states $pins] {
            if {[next $pins $v $q] eq $q} { lappend out [dict create s $s vin $v q $q] }
        }
    }
    return $out
}

# Index in dcstates of inputs VIN in state Q.
proc setro::char::dcindex {dcs vin q} {
    set i 0
    foreach d $dcs {
        set same 1
        dict for {k b} [dict merge [dict get $d vin] [dict get $d q]] {
            if {[dict get [dict merge $vin $q] $k] != $b} { set same 0 }
        }
        if {$same} { return $i }
        incr i
    }
    return -1
}

# `when` of a DC state: its inputs, and each state variable as the output showing it.
proc setro::char::dcwhen {pins d} {
    set w [dict get $d vin]
    dict for {var b} [dict get $d q] { dict set w [dict get $pins shows $var] $b }
    return [when $w]
}

# The arcs: for each output o (spec order) and each input p (spec order, not
# a constrained pin) that o follows, one side vector v over all other inputs
# and a state q that v holds, such that p's rise (phase 1) or its fall back
# (phase 2) moves o; chosen by, in this order:
#   1. every other output holds while p toggles (the arc's energy is its own);
#   2. TEL cells: every other input pair holds a datum (one rail high) and p's
#      partner rail is 0;
#   3. both edges of p move o (a state cell may give only one);
#   4. the smallest v in binary order (other inputs in spec order, first MSB),
#      then the smallest q.
# timing_sense is positive_unate where o moves with p, else negative_unate.
# A state q that v does not force is set up first by a forcing vector (init).
proc setro::char::arcs {cell pins} {
    set ins [dict get $pins in]
    set outs [dict get $pins out]
    set partner [dict get $pins partner]
    set sts [states $pins]
    set arcs {}
    foreach o $outs {
        foreach p $ins {
            if {$p in [dict get $pins constrained]} continue
            set others [lsearch -all -inline -exact -not $ins $p]
            set cand {}
            for {set v 0} {$v < (1 << [llength $others])} {incr v} {
                set side [vec $others $v]
                set s0 [dict merge $side [list $p 0]]
                set s1 [dict merge $side [list $p 1]]
                set qi 0
                foreach q $sts {
                    incr qi
                    if {[next $pins $s0 $q] ne $q} continue
                    set q1 [next $pins $s1 $q]
                    set q2 [next $pins $s0 $q1]
                    set y0 [oval $pins $o $s0 $q]
                    set y1 [oval $pins $o $s1 $q1]
                    set y2 [oval $pins $o $s0 $q2]
                    set edges {}
                    if {$y0 != $y1} { lappend edges 1 }
                    if {$y1 != $y2} { lappend edges 2 }
                    if {$edges eq ""} continue
                    # o moves with p (rises on its rise, falls on its fall) iff
                    # o is high while p is: y1 (y0 = y2 = !y1 where both edges move o)
                    set pos $y1
                    set hold {}
                    set c1 1
                    foreach o2 $outs {
                        if {$o2 eq $o} continue
                        set g0 [oval $pins $o2 $s0 $q]
                        if {$g0 != [oval $pins $o2 $s1 $q1] || $g0 != [oval $pins $o2 $s0 $q2]} { set c1 0 }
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
                    lappend cand [list [expr {!$c1}] [expr {!$c2}] [expr {2 - [llength $edges]}] $v $qi \
                        $side $pos $c1 $hold $q $q1 $edges $y0 $y1 $y2]
                }
            }
            if {$cand eq ""} continue
            set best [lindex [lsort -integer -index 0 [lsort -integer -index 1 [lsort -integer -index 2 \
                [lsort -integer -index 3 [lsort -integer -index 4 $cand]]]]] 0]
            lassign $best -> -> -> v -> side pos c1 hold q q1 edges y0 y1 y2
            if {!$c1} {
                setro::die "char: $cell arc $p -> $o: every side vector that lets $p through also switches another output; its energy would not be the arc's own"
            }
            set s0 [dict merge $side [list $p 0]]
            set s1 [dict merge $side [list $p 1]]
            lappend arcs [dict create in $p out $o side $side hold $hold \
                sense [expr {$pos ? "positive_unate" : "negative_unate"}] \
                when [when $side] sdf [sdfcond $side] \
                q $q q1 $q1 edges $edges levels [list $y0 $y1 $y2] \
                init [forcing $pins $s0 $q $cell] \
                s0 [dict merge $s0 $q] s1 [dict merge $s1 $q1]]
        }
    }
    if {$arcs eq ""} {
        setro::die "char: $cell: no output depends on any input"
    }
    foreach p $ins {
        if {$p ni [dict get $pins constrained] && [lsearch -exact [lmap a $arcs {dict get $a in}] $p] < 0} {
            setro::die "char: $cell: no output depends on input $p (its capacitance would not be measured)"
        }
    }
    return $arcs
}

# A constrained pin's capacitance: it toggles at the first side vector (binary
# order) where no output follows it, so only its own charge moves.
proc setro::char::capsides {cell pins} {
    set ins [dict get $pins in]
    set out {}
    foreach p [dict get $pins constrained] {
        set others [lsearch -all -inline -exact -not $ins $p]
        set found ""
        for {set v 0} {$v < (1 << [llength $others]) && $found eq ""} {incr v} {
            set side [vec $others $v]
            set quiet 1
            foreach q [states $pins] {
                foreach o [dict get $pins out] {
                    if {[oval $pins $o [dict merge $side [list $p 0]] $q] != [oval $pins $o [dict merge $side [list $p 1]] $q]} { set quiet 0 }
                }
            }
            if {$quiet} { set found $side }
        }
        if {$found eq ""} {
            setro::die "char: $cell: constrained input $p moves an output at every side vector; its capacitance cannot be measured alone"
        }
        lappend out [dict create in $p side $found]
    }
    return $out
}

# The side vector of a timing check: the other inputs (not PIN, not RELATED)
# at the first vector (binary order) where, with RELATED high, PIN moves an
# output: the check then guards a path that exists.
proc setro::char::consides {cell pins} {
    set ins [dict get $pins in]
    set out {}
    foreach c [dict get $pins cons] {
        set p [dict get $c pin]; set rel [dict get $c rel]
        set others [lsearch -all -inline -exact -not [lsearch -all -inline -exact -not $ins $p] $rel]
        set found ""
        for {set v 0} {$v < (1 << [llength $others]) && $found eq ""} {incr v} {
            set side [dict merge [vec $others $v] [list $rel 1]]
            foreach q [states $pins] {
                foreach o [dict get $pins out] {
                    if {[oval $pins $o [dict merge $side [list $p 0]] $q] != [oval $pins $o [dict merge $side [list $p 1]] $q]} {
                        set found [vec $others $v]
                    }
                }
            }
        }
        if {$found eq ""} {
            setro::die "char: $cell: $p moves no output while $rel is high; nothing for [dict get $c type] to guard"
        }
        lappend out [dict merge $c [dict create side $found when [when $found] sdf [sdfcond $found]]]
    }
    return $out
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

# --- coarse steps where nothing switches ---
#
# An edge needs the fine step bound tmax; the settled tail after it (most of
# each phase: the outputs settle to 0.1 % only after about seven time
# constants) does not. ngspice 45 keeps one step bound per transient, though:
# `resume` after `stop` reads tran's tmax again from the analysis, which no
# command changes, and a comb of breakpoints (PWL corners every tmax) cuts
# the step after each breakpoint to a tenth at first order: 2.4 times the
# time of the fine run. So a transient runs at the coarse bound tquiet, and a
# pacer brings the fine bound back wherever an edge is under way: a lossless
# transmission line (LTRA, nosteplimit) of delay tmax on nodes of its own,
# driven by 1000 V + A s^2, s the time spent inside fine windows so far.
# ngspice limits the step to an LTRA line's delay at every point where the
# slope of the line's input changes (LTRAtrunc); inside a window it changes
# at every step, outside the input is constant and the line sets no limit.
# The line sets no breakpoints (LTRAaccept sets one only where its input
# moves by more than 5 % of its level over three points, which the 1000 V
# keep it from), so inside a window the steps and the integration order are
# those of a run bounded by tmax throughout. The slope changes by 2 A h / Z0
# per step h, against the line's tolerances rel and abs (A/s): the limit
# holds for every step above 0.13 ps up to 100 ns of fine time (smaller steps
# grow at most twofold a step in ngspice). Results depend on the netlist only.
# Measured against stepping at tmax throughout (every cell, typ 27 C, slow
# 125 C and fast -40 C, Liberty values): delays and transitions moved by at
# most 0.01 ps (0.003 %), internal power by 0.09 % (0.001 fJ), pin
# capacitances and their ranges by 0.001 %; leakage and the timing-check
# tables not at all. A coarse bound of 1 ns instead of 200 ps saves nothing
# more (ngspice's truncation error sets the steps in the tails), and 0.3 ns
# instead of 0.6 ns after each ramp (fine) leaves the encoder's output edge
# at 1 fF unfinished at slow 125 C.
namespace eval setro::char {
    variable pace {A 0.1 z0 50 rel 1e-6 abs 100}   ;# A in V/ns^2
}

# Fine windows {{from to} ...} (s), within 0 .. TSTOP, sorted and merged
# (also across gaps under 1 ps, which the PWL's six digits might not keep apart).
proc setro::char::windows {wins tstop} {
    set out {}
    foreach w [lsort -real -index 0 $wins] {
        lassign $w a b
        set a [expr {max($a, 1e-12)}]; set b [expr {min($b, $tstop)}]
        if {$b <= $a} continue
        if {[llength $out] && $a <= [lindex $out end 1] + 1e-12} {
            lset out end 1 [expr {max($b, [lindex $out end 1])}]
        } else {
            lappend out [list $a $b]
        }
    }
    return $out
}

# The pacer's PWL values: fine time so far (ns) at each window's ends.
proc setro::char::pacepwl {wins} {
    set v {0 0}
    set s 0.0
    foreach w $wins {
        lassign $w a b
        lappend v [num $a] [num $s]
        set s [expr {$s + ($b - $a) * 1e9}]
        lappend v [num $b] [num $s]
    }
    if {$s > 100} { setro::die "char: [format %.0f $s] ns of fine stepping in one transient; the pacer holds up to 100 ns" }
    return $v
}

# Netlist lines of a pacer of delay TD over windows WINS (see above); the
# gate source is Vgx$SUF (a timing-check try alters its pwl).
proc setro::char::pacer {suf td wins} {
    variable pace
    set z0 [dict get $pace z0]
    return [list \
        "Vgx$suf gx 0 pwl([join [pacepwl $wins]])" \
        "Bpc pc 0 V = 1000 + [dict get $pace A] * v(gx) * v(gx)" \
        "Opc pc 0 pcf 0 setro_pace" "Rpc pcf 0 $z0" \
        ".model setro_pace ltra r=0 g=0 len=1 l=[num [expr {$z0 * $td}]] c=[num [expr {$td / $z0}]] nosteplimit rel=[dict get $pace rel] abs=[dict get $pace abs]"]
}

# Fine stepping around an edge of a circuit of load L (pF): {before after},
# before the ramp's start and after its end, s.
proc setro::char::finewin {corner l} {
    variable fine; variable quiet
    lassign $fine pre a b
    return [list $pre [expr {$a + $b * [lindex [dict get $quiet $corner] 1] * $l}]]
}

# Nodes of one instance in .subckt port order: MAP gives PIN -> node for the
# signal pins; the supply is VDDNODE, ground 0.
proc setro::char::inst {ports pins map vddnode} {
    dict set map [dict get $pins vdd] $vddnode
    dict set map [dict get $pins vss] 0
    return [lmap p $ports {dict get $map $p}]
}

# The run folder's .spiceinit (one thread, PSP103 by absolute path) and
# cell.spice; returns the head lines every circuit of the run starts with.
proc setro::char::setup {rd kit cc temp netlist} {
    variable options
    set rs 0.01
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
    return [list \
        ".lib '$models' [dict get $cc models]" \
        ".include 'cell.spice'" \
        ".temp $temp" \
        ".option $options" \
        "Vhi his 0 [dict get $cc vdd]" "Rhi his hi $rs"]
}

# Nodesets for the DC states a latch only holds: each DC instance first at a
# vector that forces its state (a DC state forced by its own vector is left
# as it is); every node voltage of that run inside the instance and on its
# outputs becomes a nodeset of the same instance, so the DC run lands in
# that state. A nodeset on the output alone is not enough: ngspice then
# finds the latch's metastable point. (`wrnodev` leaves out Magic's
# internal node names, a_X_Y#; `print all` has them.)
proc setro::char::dcnodesets {rd head cell ports pins tag} {
    if {[dict size [dict get $pins state]] == 0} { return {} }
    set vdd [lindex [lindex $head end-1] 3]
    set d [list "* setro char $cell: DC states, each at a vector forcing its state" {*}$head]
    set k 0
    set held {}
    foreach st [dcstates $pins] {
        set u [forcing $pins [dict get $st vin] [dict get $st q] $cell]
        if {$u ne ""} { lappend held $k } else { set u [dict get $st vin] }
        set map {}
        dict for {p b} $u { dict set map $p [expr {$b ? "hi" : 0}] }
        foreach o [dict get $pins out] { dict set map $o o${k}_$o }
        lappend d "Vddl$k vddl$k 0 $vdd" "Xl$k [inst $ports $pins $map vddl$k] $cell"
        incr k
    }
    lappend d ".end"
    setro::write_atomic [file join $rd dc0.cir] [join $d \n]\n
    setro::write_atomic [file join $rd dc0.spice] [join [list "* setro char $cell: forced DC states" \
        ".control" "set num_threads=1" "source dc0.cir" "op" "print all > dc0.v" "quit" ".endc" ".end"] \n]\n
    file delete [file join $rd dc0.v]
    ngspice $rd $tag dc0.spice
    set f [file join $rd dc0.v]
    if {![file readable $f]} { setro::die "char: $tag: ngspice wrote no node voltages of the forced DC states; see [relpath [file join $rd dc0.log]]" }
    set out {}
    foreach line [split [setro::readfile $f] \n] {
        if {![regexp {^(\S+)\s+=\s+(\S+)$} $line -> node v] || [string match *#branch $node]} continue
        foreach k $held {
            if {[string match xl$k.* $node] || [string match o${k}_* $node]} { lappend out ".nodeset v($node)=$v" }
        }
    }
    if {$held ne "" && $out eq ""} { setro::die "char: $tag: no nodes of the held DC states in [relpath $f]" }
    return $out
}

# Writes dc.cir, one cNN.cir per grid point and the control deck char.spice
# (after setup); returns the plan: a list of {circuit slew-index load-index
# phase fine-stepping-after-each-ramp}.
proc setro::char::deck {rd head corner cc temp cell ports pins arcs caps nodesets} {
    variable slews; variable loads; variable tmax; variable cq; variable re
    variable debug_settle; variable tinit; variable quiet; variable tquiet
    set t0 [set [namespace current]::t0]
    set rs 0.01
    set vdd [dict get $cc vdd]
    set ins [dict get $pins in]; set outs [dict get $pins out]
    set ctl {}
    lappend ctl "* setro char $cell: [dict get $cc models] ${vdd} V ${temp} C"
    lappend ctl ".control"
    lappend ctl "set num_threads=1"

    # DC: every DC state (input vector, and the state it holds), its own
    # supply; inputs on hi or ground. A state the inputs only hold (a latch
    # at rest) is picked by nodesets from a first run at a vector that forces
    # it (setro::char::dcnodesets).
    set dcs [dcstates $pins]
    set ns [llength $dcs]
    set d [list "* setro char $cell: DC states" {*}$head]
    set k 0
    foreach st $dcs {
        set map {}
        dict for {p b} [dict get $st vin] { dict set map $p [expr {$b ? "hi" : 0}] }
        foreach o $outs { dict set map $o o${k}_$o }
        lappend d "Vddl$k vddl$k 0 $vdd"
        lappend d "Xl$k [inst $ports $pins $map vddl$k] $cell"
        incr k
    }
    lappend d {*}$nodesets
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
    # holds the input rise, phase 2 the fall. An arc from a held state first
    # sits at a vector forcing that state, moves to its side vector at tinit
    # and waits the corner's quiet time before its first edge.
    set ri 20e-12
    set hasinit [expr {[lsearch -exact [lmap a $arcs {expr {[dict get $a init] ne ""}}] 1] >= 0}]
    set plan {}
    set c 0
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set s [lindex $slews $i]
        set r [ramp $s]
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set l [lindex $loads $j]
            set ph [phase $corner $s $l]
            if {$hasinit} {
                # the outputs settle from the forcing vector as after an edge
                lassign [dict get $quiet $corner] qa qb
                set t0 [expr {ceil(($tinit + $ri + $qa + $qb * $l) / 10e-12) * 10e-12}]
            }
            set tf [expr {$t0 + $ph}]
            set tend [expr {$t0 + 2 * $ph}]
            # A little past the last measure point: "find at=" fails on the end point.
            set tstop [expr {$tend + 4 * $tmax}]
            # fine from before each input edge (the forcing vector's too) until it is through
            lassign [finewin $corner $l] pre aft
            set fend [list [expr {$t0 + $r + $aft}] [expr {$tf + $r + $aft}]]
            set wins [list [list [expr {$t0 - $pre}] [lindex $fend 0]] [list [expr {$tf - $pre}] [lindex $fend 1]]]
            if {$hasinit} { lappend wins [list [expr {$tinit - $pre}] [expr {$tinit + $ri + $aft}]] }
            set wins [windows $wins $tstop]
            lappend plan [list $c $i $j $ph $aft]
            set d [list "* setro char $cell: slew $s ns load $l pF" {*}$head]
            set sv {}
            set ms {}
            set a 0
            foreach arc $arcs {
                set k ${a}_$c
                set map {}
                set u [dict get $arc init]
                set ti [num $tinit]; set tie [num [expr {$tinit + $ri}]]
                dict for {p b} [dict get $arc side] {
                    if {$u ne "" && [dict get $u $p] != $b} {
                        # from the forcing vector to the side vector at tinit
                        lappend d "Vs${k}_$p ss${k}_$p 0 pwl(0 [expr {[dict get $u $p] * $vdd}] $ti [expr {[dict get $u $p] * $vdd}] $tie [expr {$b * $vdd}])" \
                            "Rs${k}_$p ss${k}_$p s${k}_$p $rs"
                        dict set map $p s${k}_$p
                    } else {
                        dict set map $p [expr {$b ? "hi" : 0}]
                    }
                }
                dict set map [dict get $arc in] a$k
                dict set map [dict get $arc out] y$k
                foreach o [dict keys [dict get $arc hold]] { dict set map $o z${k}_$o }
                set a0 [expr {$u ne "" ? [dict get $u [dict get $arc in]] * $vdd : 0}]
                # Every ideal source through RS: the extracted coupling caps
                # between pins otherwise tie ideal sources together, and
                # ngspice stops with "Timestep too small" at fine steps.
                lappend d "Vdd$k vdds$k 0 $vdd" "Rdd$k vdds$k vdd$k $rs"
                lappend d "Ra$k as$k a$k $rs"
                lappend d "Va$k as$k 0 pwl(0 $a0 $ti $a0 $tie 0 [num $t0] 0 [num [expr {$t0 + $r}]] $vdd [num $tf] $vdd [num [expr {$tf + $r}]] 0)"
                lappend d "X$k [inst $ports $pins $map vdd$k] $cell"
                lappend d "Cl$k y$k 0 [num [expr {$l * 1e-12}]]"
                # The input charge, integrated by the simulator itself on
                # CQ (a breakpoint's Euler step would make a trapezoid sum of
                # i(Va) off by up to 0.7 % at the fastest ramp); RQ only gives
                # the node a DC path (time constant 1 ms).
                lappend d "Fq$k 0 q$k Va$k 1" "Cq$k q$k 0 [num $cq]" "Rq$k q$k 0 [num [expr {1e-3 / $cq}]]"
                # The supply charge the same way: `meas ... integ` of i(Vdd)
                # comes out 1-2 % low on these cells at the 5 ps step bound.
                # Its DC path RE takes the DC current (leakage) of the state at
                # t = 0 and a little of what CE gets (time constant 1 us): the
                # charge through RE, its voltage's integral over RE, is added
                # back (it agrees with a trapezoid sum of i(Vdd) over the
                # simulator's points within 1e-4 fC of 256 fC). At 1 ms, RE
                # held leakage x 1 ms (1.9e5 fC at fast 150 C beside a 250 fC
                # signal, printed in 0.1 fC steps) and its charge was left
                # out, so leakage came off twice: internal energies were low
                # by up to 2.6 fJ at fast 150 C (the AND2's smallest is
                # 1.1 fJ), 0.03 fJ at slow 125 C, 0.007 fJ at typ 27 C.
                lappend d "Fe$k 0 e$k Vdd$k 1" "Ce$k e$k 0 [num $cq]" "Re$k e$k 0 [num [expr {$re / $cq}]]"
                # The outputs that hold are left open (as the independent bench does).
                lappend sv v(a$k) v(y$k) i(vdd$k) i(va$k) v(q$k) v(e$k)
                # In each phase the output's first 50 % crossing gives the
                # delay and its 20 % and 80 % crossings the slew, whichever
                # way it goes; the outputs that hold give their extremes.
                set lo [expr {0.2 * $vdd}]; set mid [expr {0.5 * $vdd}]; set hi [expr {0.8 * $vdd}]
                foreach {p from to} [list 1 $t0 $tf 2 $tf $tend] {
                    set f [num $from]; set t [num $to]
                    if {$p in [dict get $arc edges]} {
                        lappend ms "meas tran d${p}_$k trig v(a$k) val=$mid td=$f cross=1 targ v(y$k) val=$mid td=$f cross=1"
                        lappend ms "meas tran s${p}_$k trig v(y$k) val=$lo td=$f cross=1 targ v(y$k) val=$hi td=$f cross=1"
                    }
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
                    lappend ms "meas tran re${e}_$k integ v(e$k) from=[num [expr {$e == 1 ? $t0 : $tf}]] to=[num $at]"
                }
                # the output where the fine stepping after each edge ends
                foreach e {1 2} at $fend {
                    lappend ms "meas tran yf${e}_$k find v(y$k) at=[num $at]"
                }
                foreach e {0 1 2} at [list $t0 $tf $tend] {
                    lappend ms "meas tran yt${e}_$k find v(y$k) at=[num $at]"
                    lappend ms "meas tran qt${e}_$k find v(q$k) at=[num $at]"
                    lappend ms "meas tran et${e}_$k find v(e$k) at=[num $at]"
                }
                incr a
            }
            # A constrained pin's own charge: it toggles where no output follows it.
            set b 0
            foreach cp $caps {
                set k cap${b}_$c
                set map {}
                dict for {p v} [dict get $cp side] { dict set map $p [expr {$v ? "hi" : 0}] }
                dict set map [dict get $cp in] a$k
                foreach o $outs { dict set map $o z${k}_$o }
                lappend d "Vdd$k vdds$k 0 $vdd" "Rdd$k vdds$k vdd$k $rs" "Ra$k as$k a$k $rs"
                lappend d "Va$k as$k 0 pwl(0 0 [num $t0] 0 [num [expr {$t0 + $r}]] $vdd [num $tf] $vdd [num [expr {$tf + $r}]] 0)"
                lappend d "X$k [inst $ports $pins $map vdd$k] $cell"
                lappend d "Fq$k 0 q$k Va$k 1" "Cq$k q$k 0 [num $cq]" "Rq$k q$k 0 [num [expr {1e-3 / $cq}]]"
                lappend sv v(q$k)
                foreach e {0 1 2} at [list $t0 $tf $tend] {
                    lappend ms "meas tran qt${e}_$k find v(q$k) at=[num $at]"
                }
                foreach o $outs {
                    lappend sv v(z${k}_$o)
                    lappend ms "meas tran zh_${k}_$o max v(z${k}_$o) from=[num $t0] to=[num $tend]"
                    lappend ms "meas tran zl_${k}_$o min v(z${k}_$o) from=[num $t0] to=[num $tend]"
                }
                incr b
            }
            lappend d {*}[pacer "" $tmax $wins]
            lappend d ".end"
            setro::write_atomic [file join $rd c$c.cir] [join $d \n]\n
            lappend ctl "source c$c.cir"
            lappend ctl "save [lsort -unique $sv]"
            lappend ctl "tran [num $tmax] [num $tstop] 0 [num $tquiet]"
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
proc setro::char::ngspice {rd tag {deck char.spice} {measfail 0}} {
    set here [pwd]
    cd $rd
    set log [file join $rd [expr {$deck eq "char.spice" ? "ngspice.log" : "[file rootname $deck].log"}]]
    set lf [open $log w]
    set rc [catch {
        set f [open "|ngspice -b $deck 2>@1" r]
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
    # A timing-check try may miss a crossing on purpose (measfail 1).
    set pats {{*rror on line*} {*could not find*} {*simulation(s) aborted*} {*Timestep too small*} {*doAnalyses:*}}
    if {!$measfail} { lappend pats {*failed!*} }
    foreach pat $pats {
        if {[string match $pat $text]} {
            setro::die "char: ngspice reported an error ([string trim $pat *]); see [relpath $log]"
        }
    }
    set res {}
    foreach line [split $text \n] {
        if {[regexp {^SETRO dc (\d+) (.*)$} $line -> s vals]} {
            dict set res i_dc$s [lindex $vals 0]
            dict set res v_dc$s [lrange $vals 1 end]
        } elseif {[regexp {^(\w+)\s*=\s+([-+0-9.eE]+)} $line -> k v]} {
            # (a long name meets its "=": ngspice pads names to a width)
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
proc setro::char::measure {res vdd pins arcs caps plan rd tag} {
    variable slews; variable loads; variable settle; variable level; variable still; variable cq; variable re
    set log [relpath [file join $rd ngspice.log]]
    set ins [dict get $pins in]; set outs [dict get $pins out]
    # DC: every output at the level its function gives, and the leakage.
    set dcs [dcstates $pins]
    set leak {}; set icur {}
    set s 0
    foreach st $dcs {
        set i [expr {-[get $res i_dc$s $log]}]   ;# supply current flows out of the source
        lappend icur $i
        lappend leak [expr {$i * $vdd * 1e12}]
        if {![dict exists $res v_dc$s] || [llength [dict get $res v_dc$s]] != [llength $outs]} {
            setro::die "char: DC levels of state $s missing; see $log"
        }
        foreach o $outs v [dict get $res v_dc$s] {
            if {![string is double -strict $v]} { setro::die "char: DC level of $o in state $s missing; see $log" }
            set want [oval $pins $o [dict get $st vin] [dict get $st q]]
            set got [expr {$v > (1 - $level) * $vdd ? 1 : ($v < $level * $vdd ? 0 : "none")}]
            if {$got ne $want} {
                setro::die "char: $tag: at [dcwhen $pins $st] output $o is [format %.3g $v] V, but its spec function '[dict get $pins text $o]' gives $want"
            }
        }
        incr s
    }
    set m [dict create leak $leak arcs {} caps {}]
    set tabs {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    foreach arc $arcs a [lsearch -all $arcs *] {
        set what "arc [dict get $arc in] -> [dict get $arc out]"
        set p [dict get $arc in]
        lassign [dict get $arc levels] lv(0) lv(1) lv(2)
        # The phase of the output's rise and of its fall ("" where p never
        # moves it that way: a state cell's arc may have one edge).
        set ph(rise) ""; set ph(fall) ""
        foreach e [dict get $arc edges] {
            set ph([expr {$lv($e) > $lv([expr {$e - 1}]) ? "rise" : "fall"}]) $e
        }
        set q0 [dict get $arc q]; set q1 [dict get $arc q1]
        set s0 [dict merge [dict get $arc side] [list $p 0]]
        set s1 [dict merge [dict get $arc side] [list $p 1]]
        set q2 [next $pins $s0 $q1]
        foreach e {0 1 2} vin [list $s0 $s1 $s0] q [list $q0 $q1 $q2] {
            set ix [dcindex $dcs $vin $q]
            if {$ix < 0} { setro::die "char: $tag: $what: no DC state [when [dict merge $vin $q]]" }
            set ic($e) [lindex $icur $ix]
        }
        foreach t $tabs { set tab($t) {} }
        set crise {}; set cfall {}
        foreach pl $plan {
            lassign $pl c i j ph_ aft
            set s [lindex $slews $i]; set l [lindex $loads $j]
            if {$j == 0} { foreach t $tabs { set row($t) {} } }
            set r [ramp $s]
            set k ${a}_$c
            # Settled before the next edge, else the phase is too short.
            foreach e {0 1 2} { set y($e) [get $res yt${e}_$k $log] }
            foreach e {1 2} {
                if {abs($y($e) - $lv($e) * $vdd) > $settle * $vdd} {
                    setro::die "char: $tag: $what, slew $s ns, load $l pF: output not settled to [expr {$settle * 100}] % within [format %g [expr {$ph_ * 1e9}]] ns ([format %.4g $y(1)] V, [format %.4g $y(2)] V; raise setro::char::quiet); see $log"
                }
                # its 20-80 % edge through before the steps grow
                set yf [get $res yf${e}_$k $log]
                if {abs($yf - $lv($e) * $vdd) > 0.2 * $vdd} {
                    setro::die "char: $tag: $what, slew $s ns, load $l pF: output at [format %.3g $yf] V [format %g [expr {$aft * 1e9}]] ns after input ramp $e, its edge not through where the fine stepping ends (raise setro::char::fine); see $log"
                }
            }
            # The other outputs must hold: the energy is then the arc's own.
            dict for {o2 hv} [dict get $arc hold] {
                set o2l [string tolower $o2]
                foreach e {1 2} {
                    foreach x [list [get $res zh${e}_${k}_$o2l $log] [get $res zl${e}_${k}_$o2l $log]] {
                        if {abs($x - $hv * $vdd) > $still * $vdd} {
                            setro::die "char: $tag: $what, slew $s ns, load $l pF: output $o2 should hold at $hv but reaches [format %.3g $x] V; the arc's energy would not be its own"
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
            foreach e {1 2} { set el($e) [expr {$vdd * ($ic([expr {$e - 1}]) * $r / 2 + $ic($e) * ($ew - $r / 2))}] }
            foreach e {0 1 2} { set qs($e) [expr {[get $res et${e}_$k $log] * $cq}] }
            foreach dir {rise fall} {
                set e $ph($dir)
                if {$e eq ""} continue
                # what the integrator holds, and what went through its RE meanwhile
                set ev [expr {-([get $res ew${e}_$k $log] * $cq - $qs([expr {$e - 1}]) + [get $res re${e}_$k $log] * $cq / $re) * $vdd}]
                set yw [get $res yw${e}_$k $log]
                set ec [expr {$dir eq "rise" ? $l * 1e-12 * $vdd * ($yw - $y([expr {$e - 1}])) : 0.0}]
                lappend row(${dir}_power) [expr {($ev - $el($e) - $ec) * 1e12}]
                lappend row(cell_$dir) [expr {[get $res d${e}_$k $log] * 1e9}]
                lappend row(${dir}_transition) [expr {abs([get $res s${e}_$k $log]) * 1e9}]
            }
            # Input charge drawn on the rise, returned on the fall (V on CQ).
            foreach e {0 1 2} { set qc($e) [expr {[get $res qt${e}_$k $log] * $cq}] }
            lappend crise [expr {-($qc(1) - $qc(0)) / $vdd * 1e12}]
            lappend cfall [expr {($qc(2) - $qc(1)) / $vdd * 1e12}]
            if {$j == [llength $loads] - 1} {
                foreach t $tabs { if {$row($t) ne ""} { lappend tab($t) $row($t) } }
            }
        }
        set am [dict create crise $crise cfall $cfall]
        foreach t $tabs { if {$tab($t) ne ""} { dict set am $t $tab($t) } }
        dict lappend m arcs $am
        set msg "char $tag: arc [expr {$a + 1}] of [llength $arcs], $what:"
        foreach dir {rise fall} {
            if {[dict exists $am cell_$dir]} {
                append msg [format " cell_$dir %.4f..%.4f ns" [lindex [dict get $am cell_$dir] 0 0] [lindex [dict get $am cell_$dir] end end]]
            }
        }
        setro::progress $msg
    }
    # A constrained pin's own charge; no output may move meanwhile.
    foreach cp $caps b [lsearch -all $caps *] {
        set crise {}; set cfall {}
        foreach pl $plan {
            lassign $pl c i j ph_
            set k cap${b}_$c
            foreach o $outs {
                set ol [string tolower $o]
                if {[get $res zh_${k}_$ol $log] - [get $res zl_${k}_$ol $log] > $still * $vdd} {
                    setro::die "char: $tag: output $o moves while [dict get $cp in] toggles at [when [dict get $cp side]]; its capacitance would not be its own"
                }
            }
            foreach e {0 1 2} { set qc($e) [expr {[get $res qt${e}_$k $log] * $cq}] }
            lappend crise [expr {-($qc(1) - $qc(0)) / $vdd * 1e12}]
            lappend cfall [expr {($qc(2) - $qc(1)) / $vdd * 1e12}]
        }
        dict lappend m caps [dict create in [dict get $cp in] crise $crise cfall $cfall]
    }
    return $m
}

# --- timing checks (non_seq_setup_rising, non_seq_hold_falling) ---
#
# PIN makes its edge at a distance from RELATED's edge (50 % points; ramps
# as for the delay tables): setup, RELATED rises S after PIN's edge; hold,
# PIN's edge comes H after RELATED falls. A try passes iff every output, over
# one window per point, crosses 50 % VDD as often as the reference (PIN's
# edge far away: before the window for setup, after it for hold), each
# crossing within 10 % of the reference's delay from the start of RELATED's
# ramp (from its 50 % point a slow ramp's delay can be near 0, and 10 % of it
# below the simulator's resolution), and
# its max and its min within 10 % VDD of the reference's. The value is the
# smallest passing S (H) on a lattice of `cres` steps: bisection of a bracket
# of lattice points that fails at one end and passes at the other, until
# the two are neighbours; the passing one is written. Each try is a
# transient of its own (crun: its steps do not depend on the other tries), so
# a point's value depends on its own tries only: with -hints (a Liberty holding the
# cell's tables) the hinted lattice point and the one below are tried
# beside the bracket's ends, and the bisection goes on from the tightest
# consistent bracket; where passing is monotonic in the distance (one
# boundary), that is the same value as the bisection without hints, in 1
# step instead of 13 when the hint is right. Each step is one ngspice run.
namespace eval setro::char {
    variable cres 1e-12     ;# the lattice of distances a value is a multiple of, s
    variable cspan 0.3e-9   ;# the bracket: +-(half of both ramps + cspan), s
    variable cwait 0.4e-9   ;# the window ends this long after the latest edge's ramp, s
    variable cstep 20e-12   ;# transient step bound of a try, s, and at most ...
    variable cfrac 0.0625   ;# ... this part of the faster ramp (a 31 ps ramp at 20 ps moved fast-clock checks by up to 37 ps, a 161 ps one at 20 ps by 3 ps)
    variable ctol 0.1       ;# crossing shift (of the reference delay) and level (of VDD) a try may have
    variable cxmax 3        ;# crossings counted per output and window
}

# The geometry of one check point (times in s): ramps, bracket, RELATED's
# 50 % time, the window and the reference's PIN edge.
proc setro::char::cgeom {corner type sp sr} {
    variable cspan; variable cwait; variable quiet; variable loads
    lassign [dict get $quiet $corner] qa qb
    set rp [ramp $sp]; set rr [ramp $sr]
    set b [expr {$rp / 2 + $rr / 2 + $cspan}]
    set w [expr {$rr / 2 + $cwait + $qb * [lindex $loads 0]}]
    if {$type eq "non_seq_setup_rising"} {
        set tr [expr {0.3e-9 + $rp + $b + $rp / 2 + $rr / 2}]
    } else {
        set tr [expr {0.2e-9 + $b + $rp / 2 + $rr / 2}]
    }
    set ws [expr {$tr - $b - $rp / 2 - $rr / 2}]
    set we [expr {$tr + $b + $rp / 2 + $w}]
    # the reference: PIN's edge done before the window, or begun after it
    set tref [expr {$type eq "non_seq_setup_rising" ? $ws - 0.1e-9 - $rp / 2 : $we + 0.1e-9 + $rp / 2}]
    set tend [expr {max($we, $tref + $rp / 2) + 0.1e-9}]
    return [dict create rp $rp rr $rr b $b tr $tr ws $ws we $we tref $tref tend $tend]
}

# PIN's edge time (50 %) of a try at distance X (s) from RELATED's edge.
proc setro::char::ctime {type g x} {
    return [expr {$type eq "non_seq_setup_rising" ? [dict get $g tr] - $x : [dict get $g tr] + $x}]
}

# Runs one bisection step: TRIES is a list of {key cons dir i j tp}; returns
# dict key -> {OUT {n crossings... max min}} from one ngspice run. The tries
# of one slew pair and one pin, related pin and side vector share a circuit
# (one instance) and each is its own transient: its PIN and RELATED sources
# are altered to its edges, so its time steps, and its outcome, depend on it
# alone, not on which other tries share the run.
proc setro::char::crun {rd head step corner cc cell ports pins cons tries tag} {
    variable slews; variable loads; variable cxmax
    variable cstep; variable cfrac; variable tquiet
    set rs 0.01
    set vdd [dict get $cc vdd]
    set mid [expr {0.5 * $vdd}]
    set outs [dict get $pins out]
    set ctl [list "* setro char $cell: timing checks, step $step" ".control" "set num_threads=1"]
    set groups {}
    set fw {}
    foreach tr $tries {
        lassign $tr key ci dir i j tp
        set cn [lindex $cons $ci]
        dict lappend groups [list $i $j [dict get $cn pin] [dict get $cn rel] [dict get $cn side]] $tr
    }
    set c 0
    dict for {gk group} $groups {
        lassign $gk i j pin rel side
        set sp [lindex $slews $i]; set sr [lindex $slews $j]
        set tmax [expr {min($cstep, $cfrac * min([ramp $sp], [ramp $sr]))}]
        set d [list "* setro char $cell: timing checks, step $step, slews $sp $sr ns, $pin against $rel" {*}$head]
        set map {}
        dict for {pn b} $side { dict set map $pn [expr {$b ? "hi" : 0}] }
        dict set map $pin p
        dict set map $rel r
        foreach o $outs { dict set map $o y_$o }
        lappend d "Vdd vdds 0 $vdd" "Rdd vdds vdd $rs"
        lappend d "Vp$c ps 0 pwl(0 0 1 0)" "Rp ps p $rs" "Vr$c rs 0 pwl(0 0 1 0)" "Rr rs r $rs"
        lappend d "X [inst $ports $pins $map vdd] $cell"
        foreach o $outs { lappend d "Cl_$o y_$o 0 [num [expr {[lindex $loads 0] * 1e-12}]]" }
        lappend d {*}[pacer $c $tmax {{1e-9 2e-9}}]
        lappend d ".end"
        setro::write_atomic [file join $rd k${step}_$c.cir] [join $d \n]\n
        lappend ctl "source k${step}_$c.cir" "save [lmap o $outs {string cat v(y_ $o )}]"
        foreach tr $group {
            lassign $tr key ci dir -> -> tp
            set type [dict get [lindex $cons $ci] type]
            set g [cgeom $corner $type $sp $sr]
            set rp [dict get $g rp]; set rr [dict get $g rr]; set trel [dict get $g tr]
            set p0 [expr {$dir eq "rise" ? 0 : $vdd}]; set p1 [expr {$vdd - $p0}]
            set r0 [expr {$type eq "non_seq_setup_rising" ? 0 : $vdd}]; set r1 [expr {$vdd - $r0}]
            set k $key
            # fine from before each ramp until the outputs' edges are through
            set tstop [expr {[dict get $g tend] + 4 * $tmax}]
            lassign [finewin $corner [lindex $loads 0]] pre aft
            set wins [windows [list [list [expr {$tp - $rp / 2 - $pre}] [expr {$tp + $rp / 2 + $aft}]] \
                [list [expr {$trel - $rr / 2 - $pre}] [expr {$trel + $rr / 2 + $aft}]]] $tstop]
            dict set fw $key $wins
            lappend ctl "alter @vp$c\[pwl\] = \[ 0 $p0 [num [expr {$tp - $rp / 2}]] $p0 [num [expr {$tp + $rp / 2}]] $p1 \]" \
                "alter @vr$c\[pwl\] = \[ 0 $r0 [num [expr {$trel - $rr / 2}]] $r0 [num [expr {$trel + $rr / 2}]] $r1 \]" \
                "alter @vgx$c\[pwl\] = \[ [pacepwl $wins] \]" \
                "tran [num $tmax] [num $tstop] 0 [num $tquiet]"
            set f [num [dict get $g ws]]; set t [num [dict get $g we]]
            foreach o $outs {
                lappend ctl "meas tran mx_${k}_$o max v(y_$o) from=$f to=$t" "meas tran mn_${k}_$o min v(y_$o) from=$f to=$t"
                for {set n 1} {$n <= $cxmax} {incr n} {
                    lappend ctl "meas tran x${n}_${k}_$o when v(y_$o)=[num $mid] cross=$n from=$f to=$t"
                }
            }
        }
        lappend ctl "destroy all" "remcirc"
        incr c
    }
    lappend ctl "quit" ".endc" ".end"
    setro::write_atomic [file join $rd k$step.spice] [join $ctl \n]\n
    set res [ngspice $rd $tag k$step.spice 1]
    set out {}
    foreach tr $tries {
        set k [string tolower [lindex $tr 0]]
        set m {}
        foreach o $outs {
            set ol [string tolower $o]
            set log [relpath [file join $rd k$step.log]]
            set xs {}
            for {set n 1} {$n <= $cxmax} {incr n} {
                if {[dict exists $res x${n}_${k}_$ol]} { lappend xs [dict get $res x${n}_${k}_$ol] }
            }
            # every crossing where the steps are fine
            foreach x $xs {
                set in 0
                foreach w [dict get $fw [lindex $tr 0]] {
                    if {$x >= [lindex $w 0] && $x <= [lindex $w 1]} { set in 1 }
                }
                if {!$in} {
                    setro::die "char: $tag: timing-check try [lindex $tr 0]: $o crosses 50 % at [format %.4g [expr {$x * 1e9}]] ns, where the fine stepping has ended (raise setro::char::fine); see $log"
                }
            }
            dict set m $o [dict create x $xs max [get $res mx_${k}_$ol $log] min [get $res mn_${k}_$ol $log]]
        }
        dict set out [lindex $tr 0] $m
    }
    return $out
}

# 1 iff a try's outputs (crun) match the reference's (see above); T0 is the
# start of RELATED's ramp.
proc setro::char::cpass {try ref t0 vdd} {
    variable ctol; variable cxmax
    dict for {o r} $ref {
        set c [dict get $try $o]
        set xr [dict get $r x]; set xc [dict get $c x]
        if {[llength $xr] >= $cxmax} { return 0 }
        if {[llength $xr] != [llength $xc]} { return 0 }
        foreach a $xr b $xc {
            if {abs($b - $a) > $ctol * abs($a - $t0)} { return 0 }
        }
        foreach k {max min} {
            if {abs([dict get $c $k] - [dict get $r $k]) > $ctol * $vdd} { return 0 }
        }
    }
    return 1
}

# A lattice point as part of a try's name (ngspice vector names: letters, digits, _).
proc setro::char::lkey {k} { return [expr {$k < 0 ? "m[expr {-$k}]" : "p$k"}] }

# Every table of every check: dict {ci dir} -> rows (ns), index_1 PIN's
# slew, index_2 RELATED's. HINTS: the same dict from a Liberty (or empty).
proc setro::char::checks {rd head corner cc cell ports pins cons tag {hints {}}} {
    variable slews; variable cres
    set vdd [dict get $cc vdd]
    # step 0: the reference and, per point, its hint's two lattice points (k - 1, k)
    # or, without a hint, the bracket's two ends; a hint that does not bound a
    # boundary brings in the ends (step e)
    set tries {}
    set pts {}
    set nh 0
    foreach cn $cons ci [lsearch -all $cons *] {
        set type [dict get $cn type]
        foreach dir {rise fall} {
            for {set i 0} {$i < [llength $slews]} {incr i} {
                for {set j 0} {$j < [llength $slews]} {incr j} {
                    set key c${ci}${dir}_${i}_$j
                    set g [cgeom $corner $type [lindex $slews $i] [lindex $slews $j]]
                    # lattice points k (distance k * cres)
                    set hi [expr {int(ceil([dict get $g b] / $cres - 1e-9))}]
                    set pt [dict create ci $ci dir $dir i $i j $j g $g type $type end $hi ok {}]
                    set try [list [expr {-$hi}] $hi]
                    if {[dict exists $hints [list $ci $dir]]} {
                        set k [expr {int(round([lindex [dict get $hints [list $ci $dir]] $i $j] * 1e-9 / $cres))}]
                        if {$k - 1 > -$hi && $k < $hi} {
                            set try [list [expr {$k - 1}] $k]
                            incr nh
                        }
                    }
                    lappend tries [list ${key}r $ci $dir $i $j [dict get $g tref]]
                    foreach k $try {
                        lappend tries [list ${key}[lkey $k] $ci $dir $i $j [ctime $type $g [expr {$k * $cres}]]]
                    }
                    dict set pt try $try
                    dict set pts $key $pt
                }
            }
        }
    }
    set hs [expr {$nh ? "hints for $nh points" : "bracket ends"}]
    setro::progress "char $tag: timing checks: [dict size $pts] points, step 0 (reference, $hs)"
    set res [crun $rd $head 0 $corner $cc $cell $ports $pins $cons $tries $tag]
    set ref {}
    set ends {}
    set endof {}
    dict for {key pt} $pts {
        dict set ref $key [dict get $res ${key}r]
        set trel [expr {[dict get $pt g tr] - [dict get $pt g rr] / 2}]
        foreach k [dict get $pt try] {
            dict set pts $key ok $k [cpass [dict get $res ${key}[lkey $k]] [dict get $ref $key] $trel $vdd]
        }
        lassign [dict get $pt try] a b
        set hi [dict get $pt end]
        if {$a != -$hi && !([dict get $pts $key ok $b] && ![dict get $pts $key ok $a])} {
            foreach k [list [expr {-$hi}] $hi] {
                lappend ends [list ${key}[lkey $k] [dict get $pt ci] [dict get $pt dir] [dict get $pt i] \
                    [dict get $pt j] [ctime [dict get $pt type] [dict get $pt g] [expr {$k * $cres}]]]
                dict set endof ${key}[lkey $k] [list $key $k]
            }
        }
    }
    if {[llength $ends]} {
        setro::progress "char $tag: timing checks, step e: bracket ends of [expr {[llength $ends] / 2}] points whose hint bounds no boundary"
        set res [crun $rd $head e $corner $cc $cell $ports $pins $cons $ends $tag]
        foreach tr $ends {
            lassign [dict get $endof [lindex $tr 0]] key k
            set pt [dict get $pts $key]
            set trel [expr {[dict get $pt g tr] - [dict get $pt g rr] / 2}]
            dict set pts $key ok $k [cpass [dict get $res [lindex $tr 0]] [dict get $ref $key] $trel $vdd]
        }
    }
    set nmax 0
    dict for {key pt} $pts {
        set cn [lindex $cons [dict get $pt ci]]
        set hi [dict get $pt end]
        set what "[dict get $cn type] of [dict get $cn pin] ([dict get $pt dir])"
        set ok [dict get $pt ok]
        foreach {k v} [list [expr {-$hi}] 1 $hi 0] {
            if {[dict exists $ok $k] && [dict get $ok $k] == $v} {
                setro::die "char: $tag: $what [expr {$v ? "passes even at the far" : "fails even at the safe"}] end of its bracket ([format %.3g [expr {$k * $cres * 1e9}]] ns); raise setro::char::cspan"
            }
        }
        # the tightest bracket: the highest failing point below the lowest passing one
        set lo [expr {-$hi}]; set top $hi
        foreach k [lsort -integer [dict keys $ok]] {
            if {[dict get $ok $k] && $k < $top} { set top $k }
        }
        foreach k [dict keys $ok] {
            if {![dict get $ok $k] && $k > $lo && $k < $top} { set lo $k }
        }
        dict set pts $key lo $lo
        dict set pts $key hi $top
        set n [expr {$top - $lo > 1 ? int(ceil(log($top - $lo) / log(2) - 1e-9)) : 0}]
        set nmax [expr {max($nmax, $n)}]
    }
    for {set step 1} {$step <= $nmax} {incr step} {
        set tries {}
        dict for {key pt} $pts {
            if {[dict get $pt hi] - [dict get $pt lo] <= 1} continue
            set x [expr {([dict get $pt lo] + [dict get $pt hi]) / 2}]
            lappend tries [list $key [dict get $pt ci] [dict get $pt dir] [dict get $pt i] [dict get $pt j] \
                [ctime [dict get $pt type] [dict get $pt g] [expr {$x * $cres}]]]
            dict set pts $key x $x
        }
        if {![llength $tries]} break
        setro::progress "char $tag: timing checks, step $step of at most $nmax: [llength $tries] points"
        set res [crun $rd $head $step $corner $cc $cell $ports $pins $cons $tries $tag]
        foreach tr $tries {
            set key [lindex $tr 0]
            set pt [dict get $pts $key]
            set t0 [expr {[dict get $pt g tr] - [dict get $pt g rr] / 2}]
            set side [expr {[cpass [dict get $res $key] [dict get $ref $key] $t0 $vdd] ? "hi" : "lo"}]
            dict set pts $key $side [dict get $pt x]
        }
    }
    set tabs {}
    dict for {key pt} $pts {
        dict set tabs [list [dict get $pt ci] [dict get $pt dir]] [dict get $pt i] [dict get $pt j] \
            [expr {[dict get $pt hi] * $cres * 1e9}]
    }
    set out {}
    dict for {cd t} $tabs {
        set rows {}
        for {set i 0} {$i < [llength $slews]} {incr i} {
            lappend rows [lmap j [lsearch -all $slews *] {dict get $t $i $j}]
        }
        dict set out $cd $rows
    }
    return $out
}

# The check tables of CELL in a Liberty file (hints for checks): dict
# {ci dir} -> rows (ns) for each constraint of CONS the file has, else empty.
proc setro::char::hints {path cell cons} {
    set text [setro::readfile $path]
    set out {}
    # (no brace in the patterns: they sit in this proc's body)
    if {![regexp -indices "\n  cell\\s*\\(\\s*\"?$cell\"?\\s*\\)" $text all]} { return $out }
    set open [string first "\x7b" $text [lindex $all 1]]
    set body [string range $text $open [groupend $text $open [relpath $path]]]
    foreach cn $cons ci [lsearch -all $cons *] {
        set pin [dict get $cn pin]; set rel [dict get $cn rel]; set type [dict get $cn type]
        set pos 0
        while {[regexp -indices -start $pos {timing\s*\(\s*\)\s*\{} $body t]} {
            set end [groupend $body [lindex $t 1] [relpath $path]]
            set tg [string range $body [lindex $t 0] $end]
            set pos $end
            # the timing group must sit in pin (PIN): the last pin group opened before it
            set before [string range $body 0 [lindex $t 0]]
            if {![regexp {.*pin\s*\(\s*"?([^")\s]+)"?\s*\)} $before -> p] || $p ne $pin} continue
            if {![regexp "related_pin\\s*:\\s*\"?$rel\"?\\s*;" $tg] || ![regexp "timing_type\\s*:\\s*$type\\s*;" $tg]} continue
            foreach dir {rise fall} {
                if {![regexp -indices "${dir}_constraint\\s*\\(\[^)\]*\\)" $tg g]} continue
                set open [string first "\x7b" $tg [lindex $g 1]]
                set tab [string range $tg $open [groupend $tg $open [relpath $path]]]
                if {![regexp {values\s*\(([^()]*)\)} $tab -> vals]} continue
                set rows {}
                foreach r [regexp -all -inline {"[^"]*"} $vals] {
                    lappend rows [lmap x [split [string trim $r \"] ,] {string trim $x}]
                }
                dict set out [list $ci $dir] $rows
            }
        }
    }
    return $out
}

# --- Liberty text ---

proc setro::char::mean {l} { return [expr {[tcl::mathop::+ {*}$l] / double([llength $l])}] }

# A table over the grid: index_1 the slews, index_2 the loads (a timing
# check, CONSTRAINT_4x4: the constrained pin's slews, then the related pin's).
proc setro::char::table {name tmpl rows ind} {
    variable slews; variable loads
    set i2 [expr {$tmpl eq "CONSTRAINT_4x4" ? $slews : $loads}]
    set t {}
    lappend t "$ind$name ($tmpl) \{"
    lappend t "$ind  index_1 (\"[join [lmap v $slews {num $v}] {, }]\");"
    lappend t "$ind  index_2 (\"[join [lmap v $i2 {num $v}] {, }]\");"
    lappend t "$ind  values ( \\"
    set rs {}
    foreach row $rows { lappend rs "$ind    \"[join [lmap v $row {num $v}] {, }]\"" }
    lappend t "[join $rs ", \\\n"] \\"
    lappend t "$ind  );"
    lappend t "$ind\}"
    return [join $t \n]
}

proc setro::char::cellgroup {cell m pins arcs cons spec bbox netlist cc temp prov} {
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
    foreach v $leak d [dcstates $pins] {
        lappend g "    leakage_power () \{"
        lappend g "      value : [num $v];"
        lappend g "      when : \"[dcwhen $pins $d]\";"
        lappend g "    \}"
    }
    # A state cell: its state table from the spec's set and reset.
    dict for {var sr} [dict get $pins state] {
        set rows {}
        for {set s 0} {$s < (1 << [llength $ins])} {incr s} {
            set v [vec $ins $s]
            set lv [join [lmap x [dict values $v] {expr {$x ? "H" : "L"}}]]
            set nx [expr {[setro::bool_eval [dict get $sr set] $v] ? "H" : ([setro::bool_eval [dict get $sr reset] $v] ? "L" : "N")}]
            lappend rows "$lv : - : $nx"
        }
        lappend g "    statetable (\"[join $ins]\", \"$var\") \{"
        lappend g "      table : \"[join $rows ", \\\n               "]\";"
        lappend g "    \}"
    }
    set am [dict get $m arcs]
    foreach p [dict get $pins all] {
        if {$p in $ins} {
            # Mean and range over every point of every arc from this input
            # (a constrained pin: of its own toggling).
            set cr {}; set cf {}
            foreach arc $arcs x $am {
                if {[dict get $arc in] ne $p} continue
                lappend cr {*}[dict get $x crise]
                lappend cf {*}[dict get $x cfall]
            }
            foreach x [dict get $m caps] {
                if {[dict get $x in] ne $p} continue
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
            foreach cn $cons ci [lsearch -all $cons *] {
                if {[dict get $cn pin] ne $p} continue
                lappend g "      timing () \{"
                lappend g "        related_pin : \"[dict get $cn rel]\";"
                lappend g "        timing_type : [dict get $cn type];"
                if {[dict get $cn when] ne ""} {
                    lappend g "        when : \"[dict get $cn when]\";"
                    lappend g "        sdf_cond : \"[dict get $cn sdf]\";"
                }
                foreach dir {rise fall} {
                    lappend g [table ${dir}_constraint CONSTRAINT_4x4 [dict get $m cons [list $ci $dir]] "        "]
                }
                lappend g "      \}"
            }
            lappend g "    \}"
        } elseif {$p in [dict get $pins out]} {
            lappend g "    pin ($p) \{"
            lappend g "      direction : \"output\";"
            set f [string trim [dict get $pins text $p]]
            lappend g "      [expr {[dict exists $pins state $f] ? "state_function" : "function"}] : \"$f\";"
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
                    if {[dict exists $x $t]} { lappend g [table $t TIMING_DELAY_4x4 [dict get $x $t] "        "] }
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
                    if {[dict exists $x $t]} { lappend g [table $t POWER_4x4 [dict get $x $t] "        "] }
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
    lappend h "  lu_table_template (CONSTRAINT_4x4) \{"
    lappend h "    variable_1 : constrained_pin_transition;"
    lappend h "    variable_2 : related_pin_transition;"
    lappend h "    index_1 (\"$i1\");"
    lappend h "    index_2 (\"$i1\");"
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
        # an arc of one edge (a state cell) gives that edge's delay for both
        set r [lindex [dict get $x [expr {[dict exists $x cell_rise] ? "cell_rise" : "cell_fall"}]] 0 0]
        set f [lindex [dict get $x [expr {[dict exists $x cell_fall] ? "cell_fall" : "cell_rise"}]] 0 0]
        set r [format %.3f $r]; set f [format %.3f $f]
        regsub [specify_re [dict get $arc in] [dict get $arc out]] $t "\\1$r, $f\\2" t
    }
    setro::write_atomic $vfile $t
}
