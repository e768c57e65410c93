# char: characterize one cell at one corner with ngspice into Liberty (NLDM).
#   tclsh setro.tcl char CELL -corner typ|slow|fast -temp -40|27|125|150 [-netlist F] [-out LIB]
# One ngspice run per call: every table point is its own instance with its own
# supply and input source, so delay, slew, supply energy and input charge of all
# points come out of a single transient; two more instances held at A=0 / A=1
# give the leakage. Results depend on the step bound, never on machine speed.
namespace eval setro::char {
    # The grid (input slew ns, output load pF) is data in lib/grid.tcl, which
    # the independent bench reads too.
    source [file join $setro::root lib grid.tcl]
    variable slews $grid(slews)
    variable loads $grid(loads)
    variable tmax  5e-12   ;# transient step bound, s
    variable t0    0.2e-9  ;# first input edge, s
    variable phase 10e-9   ;# time from each input edge to the next, s (slow 150 C settles)
    variable options {abstol=1e-15}
    variable settle 0.001  ;# output must be within 0.1 % of its rail before the next edge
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
    set deflib [file join $setro::root lib $libname.lib]
    set out [dict get $opt -out]
    set out [expr {$out eq "" ? $deflib : [file normalize $out]}]
    setro::writable $out "char: -out"

    set pins [setro::char::pins $cell $spec]
    set ports [setro::char::subckt $netlist $cell [dict get $pins all]]
    # The committed Liberty and specify delays come only from the committed layout.
    set mag [file join $celldir $cell.mag]
    set prov [setro::char::provenance $netlist $cell $mag [expr {$out eq $deflib}]]
    set bbox [setro::char::bbox $kit [file join $celldir $cell.mag]]
    # Other cells already in -out are kept; the file must be this library.
    set others {}
    if {[file exists $out]} {
        set others [setro::char::libcells [setro::readfile $out] $libname $out]
        dict unset others $cell
    }
    set vfile ""
    if {$corner eq "typ" && $temp == 27 && $out eq $deflib} {
        set vfile [file join $celldir $cell.v]
        setro::char::specify_check $vfile $pins
        setro::writable $vfile "char: the Verilog model"
    }
    set rd [setro::rundir char ${cell}_$libname]

    # --- simulate ---
    set vdd [dict get $cc vdd]
    set n [expr {[llength $char::slews] * [llength $char::loads]}]
    setro::progress "char $cell $corner ${temp}C ([dict get $cc models], $vdd V): $n points + 2 leakage states in one ngspice run, netlist [file tail $netlist]"
    setro::char::deck $rd $kit $cc $temp $netlist $cell $ports $pins
    set t [::tcl::clock::milliseconds]
    set res [setro::char::ngspice $rd]
    setro::progress "char $cell $corner ${temp}C: ngspice [format %.1f [expr {([::tcl::clock::milliseconds] - $t) / 1000.0}]] s"
    set m [setro::char::measure $res $vdd $pins $spec $rd "$cell $corner ${temp}C"]

    # --- Liberty and Verilog ---
    set group [setro::char::cellgroup $cell $m $pins $spec $bbox $netlist $cc $temp $prov]
    dict set others $cell $group
    set text [setro::char::library $libname $vdd $temp $others]
    setro::write_atomic $out $text
    setro::progress "char $cell $corner ${temp}C: wrote [setro::char::relpath $out]"
    if {$vfile ne ""} {
        setro::char::specify_update $vfile $pins $m
        setro::progress "char $cell: specify delays in [setro::char::relpath $vfile] from the first table point"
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

# Signal pins from the spec: one input and one output (single-stage arcs).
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
        }
    }
    if {[llength $in] != 1 || [llength $outp] != 1 || ![info exists pwr] || ![info exists gnd]} {
        setro::die "char: $cell spec must have one input, one output, a power and a ground pin (has inputs '$in', outputs '$outp')"
    }
    return [dict create in [lindex $in 0] out [lindex $outp 0] vdd $pwr vss $gnd all $all]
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

# Nodes of instance k in .subckt port order (ports mapped by name).
proc setro::char::inst {k ports pins} {
    set m [dict create [dict get $pins in] a$k [dict get $pins out] y$k \
               [dict get $pins vdd] vdd$k [dict get $pins vss] 0]
    return [lmap p $ports {dict get $m $p}]
}

proc setro::char::deck {rd kit cc temp netlist cell ports pins} {
    variable slews; variable loads; variable tmax; variable t0; variable phase; variable options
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

    set in [dict get $pins in]; set o [dict get $pins out]
    set d {}
    lappend d "* setro char $cell: [dict get $cc models] ${vdd} V ${temp} C"
    lappend d ".lib '$models' [dict get $cc models]"
    lappend d ".include 'cell.spice'"
    lappend d ".temp $temp"
    lappend d ".option $options"
    set k 0
    set tf [expr {$t0 + $phase}]
    foreach s $slews {
        set r [expr {$s / 0.6 * 1e-9}]   ;# 20-80 % slew -> linear 0-100 % ramp
        foreach l $loads {
            lappend d "Vdd$k vdd$k 0 $vdd"
            lappend d "Va$k a$k 0 pwl(0 0 [num $t0] 0 [num [expr {$t0 + $r}]] $vdd [num $tf] $vdd [num [expr {$tf + $r}]] 0)"
            lappend d "X$k [inst $k $ports $pins] $cell"
            lappend d "Cl$k y$k 0 [num [expr {$l * 1e-12}]]"
            incr k
        }
    }
    set n $k
    foreach {k v} [list lk0 0 lk1 $vdd] {
        lappend d "Vdd$k vdd$k 0 $vdd"
        lappend d "Va$k a$k 0 $v"
        lappend d "X$k [inst $k $ports $pins] $cell"
    }
    set lo [expr {0.2 * $vdd}]; set mid [expr {0.5 * $vdd}]; set hi [expr {0.8 * $vdd}]
    set tend [expr {$t0 + 2 * $phase}]
    lappend d ".control"
    lappend d "set num_threads=1"
    lappend d "op"
    foreach k {lk0 lk1} {
        lappend d "let i_$k = i(vdd$k)"
        lappend d "let v_$k = v(y$k)"
        lappend d "echo SETRO $k \$&i_$k \$&v_$k"
    }
    set sv {}
    for {set k 0} {$k < $n} {incr k} { lappend sv v(a$k) v(y$k) i(vdd$k) i(va$k) }
    lappend d "save $sv"
    # A little past the last measure point: "find at=" fails on the end point.
    lappend d "tran [num $tmax] [num [expr {$tend + 4 * $tmax}]] 0 [num $tmax]"
    for {set k 0} {$k < $n} {incr k} {
        # Phase 1 holds the input rise, phase 2 the fall; in each, the
        # output's first 50 % crossing gives the delay and its 20 % and 80 %
        # crossings the slew, whichever way it goes.
        foreach {ph from to} [list 1 $t0 $tf 2 $tf $tend] {
            set f [num $from]; set t [num $to]
            lappend d "meas tran d${ph}_$k trig v(a$k) val=$mid td=$f cross=1 targ v(y$k) val=$mid td=$f cross=1"
            lappend d "meas tran s${ph}_$k trig v(y$k) val=$lo td=$f cross=1 targ v(y$k) val=$hi td=$f cross=1"
            lappend d "meas tran qv${ph}_$k integ i(vdd$k) from=$f to=$t"
            lappend d "meas tran qa${ph}_$k integ i(va$k) from=$f to=$t"
            lappend d "meas tran ym${ph}_$k max v(y$k) from=$f to=$t"
        }
        foreach j {0 1 2} at [list $t0 $tf $tend] {
            lappend d "meas tran y${j}_$k find v(y$k) at=[num $at]"
        }
    }
    lappend d "rusage time totiter traniter tranpoints"
    lappend d "quit"
    lappend d ".endc"
    lappend d ".end"
    setro::write_atomic [file join $rd char.spice] [join $d \n]\n
}

# Runs ngspice in the run folder (its .spiceinit is read from there) and
# returns the measured values as a dict name -> value (SI units).
proc setro::char::ngspice {rd} {
    set here [pwd]
    cd $rd
    set rc [catch {exec ngspice -b char.spice >& ngspice.log} err]
    cd $here
    set log [file join $rd ngspice.log]
    set text [expr {[file exists $log] ? [setro::readfile $log] : ""}]
    if {$rc} {
        setro::die "char: ngspice failed ([string trim $err]); see [relpath $log]"
    }
    foreach pat {{*rror on line*} {*could not find*} {*simulation(s) aborted*} {*Timestep too small*} {*doAnalyses:*} {*failed!*}} {
        if {[string match $pat $text]} {
            setro::die "char: ngspice reported an error ([string trim $pat *]); see [relpath $log]"
        }
    }
    set res {}
    foreach line [split $text \n] {
        if {[regexp {^SETRO (\S+) (\S+) (\S+)} $line -> k i v]} {
            dict set res i$k $i
            dict set res v$k $v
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

# Table values from the raw measurements, in Liberty units (ns, pF, pJ, pW).
proc setro::char::measure {res vdd pins spec rd tag} {
    variable slews; variable loads; variable phase; variable settle
    set log [relpath [file join $rd ngspice.log]]
    set in [dict get $pins in]
    # Logic levels of the two held states give the sense, checked against spec.
    set y0 [get $res vlk0 $log]; set y1 [get $res vlk1 $log]
    if {$y0 < 0.1 * $vdd && $y1 > 0.9 * $vdd} {
        set sense positive_unate
    } elseif {$y0 > 0.9 * $vdd && $y1 < 0.1 * $vdd} {
        set sense negative_unate
    } else {
        setro::die "char: output is [format %.3g $y0] V at $in=0 and [format %.3g $y1] V at $in=1: not a logic function of $in"
    }
    set f [string map {" " ""} [dict get $spec function]]
    set want [expr {$f eq $in ? "positive_unate" : ($f in [list "!$in" "$in'"] ? "negative_unate" : "")}]
    if {$want ne $sense} {
        setro::die "char: spec function '[dict get $spec function]' disagrees with the simulated $sense $in -> [dict get $pins out]"
    }
    # Leakage (pW) per input state; supply current flows out of the source.
    set lk0 [expr {-[get $res ilk0 $log] * $vdd * 1e12}]
    set lk1 [expr {-[get $res ilk1 $log] * $vdd * 1e12}]
    set i0 [expr {-[get $res ilk0 $log]}]; set i1 [expr {-[get $res ilk1 $log]}]
    # Phase 1 is the input rise, phase 2 the input fall.
    set orise [expr {$sense eq "positive_unate" ? 1 : 2}]
    set ofall [expr {3 - $orise}]
    set m [dict create sense $sense leak0 $lk0 leak1 $lk1]
    foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { dict set m $t {} }
    set crise {}; set cfall {}
    set k 0
    set n [expr {[llength $slews] * [llength $loads]}]
    foreach s $slews {
        set r [expr {$s / 0.6 * 1e-9}]
        foreach {t} {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { set row($t) {} }
        foreach l $loads {
            set dr [get $res d${orise}_$k $log]
            set df [get $res d${ofall}_$k $log]
            set sr [expr {abs([get $res s${orise}_$k $log])}]
            set sf [expr {abs([get $res s${ofall}_$k $log])}]
            # Settled before the next edge, else the phase is too short.
            set y(0) [get $res y0_$k $log]
            set y(1) [get $res y1_$k $log]
            set y(2) [get $res y2_$k $log]
            set want1 [expr {$orise == 1 ? $vdd : 0.0}]
            set want2 [expr {$orise == 1 ? 0.0 : $vdd}]
            if {abs($y(1) - $want1) > $settle * $vdd || abs($y(2) - $want2) > $settle * $vdd} {
                setro::die "char: output of point [expr {$k + 1}] not settled to [expr {$settle * 100}] % within [format %g [expr {$phase * 1e9}]] ns ([format %.4g $y(1)] V, [format %.4g $y(2)] V); see $log"
            }
            # Supply energy less leakage (old state until the input's 50 %
            # point, new state after), and on the output rise less what the
            # supply gave the external load, C*VDD*(highest - starting output
            # voltage), i.e. C*V^2 that Liberty adds as switching power. On the
            # fall nothing is taken off: a coupling bump on the load there is
            # charge the cell drew from VDD.
            set el(1) [expr {$vdd * ($i0 * $r / 2 + $i1 * ($phase - $r / 2))}]
            set el(2) [expr {$vdd * ($i1 * $r / 2 + $i0 * ($phase - $r / 2))}]
            foreach j {1 2} {
                set ev [expr {-[get $res qv${j}_$k $log] * $vdd}]
                set ec [expr {$j == $orise ? $l * 1e-12 * $vdd * ([get $res ym${j}_$k $log] - $y([expr {$j - 1}])) : 0.0}]
                set e($j) [expr {($ev - $el($j) - $ec) * 1e12}]
            }
            lappend row(rise_power) $e($orise)
            lappend row(fall_power) $e($ofall)
            lappend row(cell_rise) [expr {$dr * 1e9}]
            lappend row(cell_fall) [expr {$df * 1e9}]
            lappend row(rise_transition) [expr {$sr * 1e9}]
            lappend row(fall_transition) [expr {$sf * 1e9}]
            # Input charge drawn on the rise, returned on the fall.
            lappend crise [expr {-[get $res qa1_$k $log] / $vdd * 1e12}]
            lappend cfall [expr {[get $res qa2_$k $log] / $vdd * 1e12}]
            incr k
            setro::progress [format "char %s: point %d of %d: slew %s ns, load %s pF: cell_rise %.4f ns, cell_fall %.4f ns" \
                $tag $k $n $s $l [lindex $row(cell_rise) end] [lindex $row(cell_fall) end]]
        }
        foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            dict lappend m $t $row($t)
        }
    }
    dict set m crise $crise
    dict set m cfall $cfall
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

proc setro::char::cellgroup {cell m pins spec bbox netlist cc temp prov} {
    variable slews; variable loads
    lassign $bbox w h
    set in [dict get $pins in]; set o [dict get $pins out]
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
    set lk0 [dict get $m leak0]; set lk1 [dict get $m leak1]
    lappend g "    cell_leakage_power : [num [expr {($lk0 + $lk1) / 2}]];"
    foreach {v when} [list $lk0 "!$in" $lk1 $in] {
        lappend g "    leakage_power () \{"
        lappend g "      value : [num $v];"
        lappend g "      when : \"$when\";"
        lappend g "    \}"
    }
    set cr [dict get $m crise]; set cf [dict get $m cfall]
    set crm [mean $cr]; set cfm [mean $cf]
    lappend g "    pin ($in) \{"
    lappend g "      direction : \"input\";"
    lappend g "      max_transition : [num [lindex $slews end]];"
    lappend g "      capacitance : [num [expr {($crm + $cfm) / 2}]];"
    lappend g "      rise_capacitance : [num $crm];"
    lappend g "      rise_capacitance_range ([num [tcl::mathfunc::min {*}$cr]], [num [tcl::mathfunc::max {*}$cr]]);"
    lappend g "      fall_capacitance : [num $cfm];"
    lappend g "      fall_capacitance_range ([num [tcl::mathfunc::min {*}$cf]], [num [tcl::mathfunc::max {*}$cf]]);"
    lappend g "    \}"
    lappend g "    pin ($o) \{"
    lappend g "      direction : \"output\";"
    lappend g "      function : \"[dict get $spec function]\";"
    lappend g "      min_capacitance : [num [lindex $loads 0]];"
    lappend g "      max_capacitance : [num [lindex $loads end]];"
    lappend g "      timing () \{"
    lappend g "        related_pin : \"$in\";"
    lappend g "        timing_sense : [dict get $m sense];"
    lappend g "        timing_type : combinational;"
    foreach t {cell_rise rise_transition cell_fall fall_transition} {
        lappend g [table $t TIMING_DELAY_4x4 [dict get $m $t] "        "]
    }
    lappend g "      \}"
    lappend g "      internal_power () \{"
    lappend g "        related_pin : \"$in\";"
    foreach t {rise_power fall_power} {
        lappend g [table $t POWER_4x4 [dict get $m $t] "        "]
    }
    lappend g "      \}"
    lappend g "    \}"
    lappend g "  \}"
    return [join $g \n]
}

proc setro::char::library {libname vdd temp cells} {
    variable slews; variable loads
    set i1 [join [lmap v $slews {num $v}] {, }]
    set i2 [join [lmap v $loads {num $v}] {, }]
    set v [num $vdd]
    set h {}
    lappend h "/* SETRO standard cells for IHP SG13G2, $libname."
    lappend h "   Written by `tclsh setro.tcl char`: ngspice, PSP103 cornerMOSlv.lib, one run per corner."
    lappend h "   Units as the kit's Liberty: time ns, capacitance pF, leakage pW; internal power"
    lappend h "   tables are energy per transition in pF*V^2 (pJ): supply energy less leakage and"
    lappend h "   less what the supply gave the external load (C*V^2 on the output rise)."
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

proc setro::char::specify_re {pins} {
    set in [dict get $pins in]; set o [dict get $pins out]
    return "(\\(\\s*$in\\s*=>\\s*$o\\s*\\)\\s*=\\s*\\()\\s*\[-0-9.eE+]+\\s*,\\s*\[-0-9.eE+]+\\s*(\\)\\s*;)"
}

proc setro::char::specify_check {vfile pins} {
    if {![file readable $vfile]} {
        setro::die "char: no Verilog model [relpath $vfile]"
    }
    set t [setro::readfile $vfile]
    if {[regexp -all [specify_re $pins] $t] != 1} {
        setro::die "char: [relpath $vfile] needs exactly one specify path '([dict get $pins in] => [dict get $pins out]) = (rise, fall);'"
    }
    if {![regexp -line {^`timescale 1ns/1ps\s*$} $t]} {
        setro::die "char: [relpath $vfile] must set `timescale 1ns/1ps (the specify delays are ns)"
    }
}

# (A => Y) = (rise, fall): the first table point, slew 0.0186 ns, load 0.001 pF.
proc setro::char::specify_update {vfile pins m} {
    set r [format %.3f [lindex [dict get $m cell_rise] 0 0]]
    set f [format %.3f [lindex [dict get $m cell_fall] 0 0]]
    set t [setro::readfile $vfile]
    regsub [specify_re $pins] $t "\\1$r, $f\\2" t
    setro::write_atomic $vfile $t
}
