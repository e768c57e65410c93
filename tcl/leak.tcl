# setro leak: energy per TEL cycle of a TEL gate for every datum and every pair
# of consecutive data, with its two output rails loaded unequally, the bench of
# the SC-DDPL paper (Sec. V-A): CL1 = 1 fF on the true output, CL2 =
# MF x CL1 on the false one, a 10 ps time step, the gate on a supply of its own,
# E = VDD x the integral of its supply current over one clock cycle, and per MF
#   NED = (max E - min E) / max E,   NSD = sigma(E) / mean(E)  (sigma over N).
# The references are the spec's kit_netlists (the same netlist in kit cells,
# the WDDL gate of kit cells), each kit cell extracted by `views -kit`; they run
# in the same deck as the cell (`leak CELL`) or alone (`leak CELL:NETLIST`).
#
# TEL inputs are ideal sources: each datum's rails rise at the cycle's clock
# edge, the partner rails t_eval later, all fall together half a period after
# the clock edge (as the encoder's outputs do). t_eval is the delay cell's
# rising delay (its parasitic netlist driving the encoders that load it in the
# TEL chain, chain/tel_chain.v) at the same corner and temperature, or -teval.
namespace eval setro::leak {
    variable period  4e-9     ;# clock cycle: evaluation and precharge half each, s
    variable tclk    0.5e-9   ;# clock edge within a cycle (rails still low before it), s
    variable slew    18.6e-12 ;# input rail slew 20-80 %: the first point of lib/grid.tcl
    variable cl1     1e-15    ;# CL1, on the true output
    variable tstep   10e-12   ;# the transient step bound (10 ps, the SC-DDPL paper, Sec. V-A)
    variable options {abstol=1e-15}
    variable chain   [file join $setro::root chain tel_chain.v]
    variable views   ""   ;# the views folder (-views), set by step_leak
    variable usage "tclsh setro.tcl leak CELL\[:NETLIST\] -mf 1,2,3,4 \[-corner typ|slow|fast\] \[-temp -40|27|125|150\] \[-teval PS\] \[-refs 1|0\] \[-raw F\] \[-report F|-\] \[-json F\] \[-views DIR\]"
}

proc setro::step_leak {args} {
    variable leak::usage
    # --- arguments: all checked before anything is read or written ---
    lassign [setro::parse_args leak $usage {-mf {} -corner typ -temp 27 -teval {} -refs 1 -raw {} -report {} -json {} -views {}} $args] name opt
    # NAME is a cell, or CELL:NETLIST for one of its spec's kit netlists.
    set ref ""
    if {[regexp {^([^:]*):(.*)$} $name -> cell ref]} {
        if {$ref eq ""} { setro::die "leak: '$name' names no netlist after ':' (usage: $usage)" }
    } else {
        set cell $name
    }
    setro::cell $cell
    set spec [setro::spec $cell]
    set tel [expr {[dict exists $spec tel] ? [dict get $spec tel] : {}}]
    if {![dict exists $tel inputs] || ![dict exists $tel outputs] || [dict exists $tel clocks]} {
        setro::die "leak: $cell has no TEL input and output pairs (spec tel inputs and outputs): leak measures TEL gates"
    }
    set kits [expr {[dict exists $spec kit_netlists] ? [dict get $spec kit_netlists] : {}}]
    if {$ref ne "" && ![dict exists $kits $ref]} {
        setro::die "leak: $cell has no kit netlist '$ref' (its kit_netlists: [join [dict keys $kits] {, }])"
    }
    set mfs [leak::mflist [dict get $opt -mf]]
    set corner [dict get $opt -corner]
    set cc [setro::corner $corner]
    set temp [setro::temp [dict get $opt -temp]]
    set teval [dict get $opt -teval]
    if {$teval ne "" && (![string is double -strict $teval] || $teval <= 0 || $teval >= 1000)} {
        setro::die "leak: -teval '$teval' is not a delay in ps above 0 and below 1000"
    }
    set refs [dict get $opt -refs]
    if {$refs ni {0 1}} { setro::die "leak: -refs '$refs' is neither 1 nor 0" }
    set tag [string map {: _} $name]
    set raw [dict get $opt -raw]
    set raw [file normalize [expr {$raw eq "" ? [file join $setro::root run leak $tag.raw] : $raw}]]
    setro::writable $raw "leak: -raw"
    # The report goes with a cell (it sets the cell beside its references).
    set report [dict get $opt -report]
    if {$report eq "" && $ref eq ""} {
        set report [file join $setro::root reports leak_$cell.md]
    } elseif {$report eq "-"} {
        set report ""
    }
    if {$report ne ""} {
        set report [file normalize $report]
        if {[file extension $report] ne ".md"} { setro::die "leak: -report '$report' must end in .md" }
        setro::writable $report "leak: -report"
        setro::writable [file rootname $report].svg "leak: the report's plot"
    }
    # Views: DIR/CELL/CELL.pex.spice and DIR/kit/KITCELL/KITCELL.pex.spice (views, views -kit).
    set views [dict get $opt -views]
    if {$views eq ""} {
        # a fresh clone has no views yet: name the command that makes them (as char does)
        set views [file join $setro::root build views]
        if {![file isdirectory $views]} {
            setro::die "leak: no views yet ([setro::relpath $views] is not a folder): run `tclsh setro.tcl views $cell` first (`make views` makes the views of every cell and of the kit cells its references use)"
        }
    }
    if {![file isdirectory $views]} { setro::die "leak: -views '[setro::relpath $views]' is not a folder" }
    set leak::views [file normalize $views]
    set json [dict get $opt -json]
    if {$json ne ""} { set json [file normalize $json]; setro::writable $json "leak: -json" }
    set kit [setro::kit]
    # The report's run line (checks/runline.py: the command, with what sets its
    # figures, and the commit), taken before the run: the commit the figures are of.
    set runline ""
    if {$report ne ""} {
        set cmd "tclsh setro.tcl leak $name -mf [join $mfs ,] -corner $corner -temp $temp"
        if {[dict get $opt -teval] ne ""} { append cmd " -teval [dict get $opt -teval]" }
        if {!$refs} { append cmd " -refs 0" }
        set py python3
        if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { set py $::env(PYTHON_EXE) }
        if {[catch {exec $py [file join $setro::root checks runline.py] $cmd 2>@1} runline]
                || ![regexp {^Run: `[^`]+` on commit [^\n]+\.$} $runline]} {
            setro::die "leak: no run line for the report (checks/runline.py: $runline); nothing simulated or written"
        }
    }

    # The netlists under test: the cell's (unless a reference is named) and its references.
    set nets {}
    if {$ref eq ""} { dict set nets ours [leak::ournet $cell] }
    foreach k [dict keys $kits] {
        if {($ref eq "" && $refs) || $k eq $ref} { dict set nets $k [leak::kitnet $kit $cell $k [dict get $kits $k]] }
    }
    set rd [setro::rundir leak ${tag}_${corner}_${temp}_[pid]]
    set what "$name $corner ${temp}C"
    set steps [expr {$teval eq "" ? 3 : 2}]
    set step 0

    # --- t_eval ---
    if {$teval eq ""} {
        setro::progress "leak $what: step [incr step] of $steps: t_eval, the delay cell in the TEL chain's place"
        lassign [leak::teval $rd $kit $cc $temp] teval tsrc
    } else {
        set tsrc "given on the command line (-teval)"
        set teval [expr {$teval * 1e-12}]
    }
    setro::progress "leak $what: t_eval [format %.1f [expr {$teval * 1e12}]] ps, $tsrc"

    # --- the bench: one copy per netlist and MF ---
    set pairs [dict get $tel inputs]
    set opair [lindex [dict get $tel outputs] 0]
    set seq [leak::sequence [expr {1 << [llength $pairs]}]]
    set ncopy [expr {[dict size $nets] * [llength $mfs]}]
    setro::progress "leak $what: step [incr step] of $steps: ngspice, $ncopy copies ([join [dict keys $nets] {, }] x MF [join $mfs {, }]), [llength $seq] cycles of [format %g [expr {$leak::period * 1e9}]] ns"
    set copies [leak::deck $rd $cc $temp $cell $spec $nets $mfs $pairs $opair $seq $teval]
    leak::ngspice $rd $what
    setro::progress "leak $what: step [incr step] of $steps: energy per cycle, NED, NSD and rail skew from the raw file"
    set wave [leak::readraw [file join $rd leak.raw]]
    set vdd [dict get $cc vdd]
    set res [leak::measure $wave $copies $seq $pairs $opair $spec $vdd $teval]

    # --- outputs: the raw file, the table, the report ---
    setro::install_atomic [file join $rd leak.raw] $raw
    set text [leak::table $name $corner $cc $temp $teval $tsrc $nets $mfs $seq $pairs $copies $res [setro::relpath $raw]]
    puts $text
    if {$json ne ""} {
        setro::write_atomic $json [leak::tojson $name $corner $cc $temp $teval $tsrc $mfs $seq $copies $res]
        setro::progress "leak $what: wrote [setro::relpath $json]"
    }
    if {$report ne ""} {
        set svg [file rootname $report].svg
        setro::write_atomic $svg [leak::plot $name $nets $mfs $res]
        setro::write_atomic $report [leak::report $runline $cell $name $corner $cc $temp $teval $tsrc $nets $mfs $seq $pairs $copies $res [file tail $svg]]
        setro::progress "leak $what: wrote [setro::relpath $report] and [setro::relpath $svg]"
    }
    # the run folder is kept only when a step failed (setro::die leaves it for the log)
    file delete -force $rd
}

# "1,2,3,4" -> {1 2 3 4}: each a number above 0, none twice.
proc setro::leak::mflist {text} {
    if {[string trim $text] eq ""} { setro::die "leak: -mf is required: MF values, e.g. -mf 1,2,3,4" }
    set out {}
    foreach m [split $text ,] {
        set m [string trim $m]
        if {![string is double -strict $m] || $m <= 0 || $m > 100} {
            setro::die "leak: MF '$m' is not a number above 0 (and at most 100): MF = CL2 / CL1"
        }
        if {[lsearch -real $out $m] >= 0} { setro::die "leak: MF $m is given twice" }
        lappend out $m
    }
    return $out
}

proc setro::leak::mftag {m} { return mf[string map {. p} [format %g $m]] }

# Our parasitic netlist, from the committed layout.
proc setro::leak::ournet {cell} {
    variable views
    set net [file join $views $cell $cell.pex.spice]
    if {![file readable $net]} {
        setro::die "leak: no parasitic netlist [setro::relpath $net]: run `tclsh setro.tcl views $cell` first"
    }
    set mag [file join $setro::root cells $cell $cell.mag]
    set p [setro::provenance $net]
    if {$p eq "" || [dict get $p layout] ne "cells/$cell/$cell.mag" || [dict get $p sha256] ne [setro::sha256 $mag]} {
        setro::die "leak: [setro::relpath $net] is not extracted from the committed cells/$cell/$cell.mag: run `tclsh setro.tcl views $cell`"
    }
    return [dict create title "$cell, Magic-extracted parasitic netlist" subckt $cell files [list $net] text "" protocol tel]
}

# A kit netlist of the spec as a subckt of extracted kit cells, with the cell's pins.
proc setro::leak::kitnet {kit cell name def} {
    variable views
    set gds [file join $kit libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    set hash [setro::sha256 $gds]
    set spec [setro::spec $cell]
    set pins {}
    dict for {p d} [dict get $spec pins] {
        if {[dict get $d use] eq "signal"} { lappend pins $p }
    }
    set lines [list "* kit netlist $name: [dict get $def title]" ".subckt kit_$name [join $pins] VDD VSS"]
    set files {}
    set n 0
    foreach ins [dict get $def insts] {
        lassign $ins kc map
        set f [file join $views kit $kc $kc.pex.spice]
        if {![file readable $f]} {
            setro::die "leak: no extracted kit cell [setro::relpath $f]: run `tclsh setro.tcl views -kit $kc` first"
        }
        set p [setro::provenance $f]
        if {$p eq "" || [dict get $p sha256] ne $hash} {
            setro::die "leak: [setro::relpath $f] is not extracted from the kit's sg13g2_stdcell.gds: run `tclsh setro.tcl views -kit $kc`"
        }
        if {$f ni $files} { lappend files $f }
        set ports [ports $f $kc]
        set nodes {}
        foreach port $ports {
            if {[dict exists $map $port]} {
                lappend nodes [dict get $map $port]
            } elseif {$port in {VDD VSS}} {
                lappend nodes $port
            } else {
                setro::die "leak: kit netlist $name: $kc pin $port is not connected in cells/$cell/spec.tcl"
            }
        }
        lappend lines "X[incr n] [join $nodes] $kc"
    }
    lappend lines ".ends"
    set proto [expr {[dict exists $def protocol] ? [dict get $def protocol] : "tel"}]
    if {$proto ni {tel rtz}} { setro::die "leak: kit netlist $name: protocol '$proto' is neither tel nor rtz" }
    return [dict create title [dict get $def title] subckt kit_$name files $files text [join $lines \n] \
        pins [concat $pins VDD VSS] protocol $proto]
}

proc setro::leak::ports {netlist sub} {
    set text [string map {"\r" ""} [setro::readfile $netlist]]
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $sub} {
            return [lrange $w 2 end]
        }
    }
    setro::die "leak: no .subckt $sub in [setro::relpath $netlist]"
}

proc setro::leak::head {kit cc temp rd} {
    variable options
    set osdi [file join $kit libs.tech ngspice osdi psp103.osdi]
    setro::write_atomic [file join $rd .spiceinit] \
        "* setro leak: one thread, PSP103 by absolute path (PDK may name another kit)\nset num_threads=1\nosdi '$osdi'\n"
    return [list ".lib '[file join $kit libs.tech ngspice models cornerMOSlv.lib]' [dict get $cc models]" \
                ".temp $temp" ".option $options"]
}

# t_eval: the chain's delay cell (the driver of the encoders' delayed clock in
# chain/tel_chain.v) driven by an ideal clock, loaded by the chain's instances
# on its output (their parasitic netlists, other inputs low, outputs 1 fF);
# its rising delay at 50 %. Returns {seconds source}.
proc setro::leak::teval {rd kit cc temp} {
    variable chain; variable slew
    if {![file readable $chain]} { setro::die "leak: no TEL chain [setro::relpath $chain] (it names the delay cell)" }
    set insts {}
    foreach {- type inst conns} [regexp -all -inline {(\w+)\s+(\w+)\s*\(((?:\s*\.\w+\s*\(\s*\w+\s*\)\s*,?)+)\)\s*;} [setro::readfile $chain]] {
        if {$type ni [setro::cells]} continue
        set map {}
        foreach {- p n} [regexp -all -inline {\.(\w+)\s*\(\s*(\w+)\s*\)} $conns] { dict set map $p $n }
        lappend insts [list $type $inst $map]
    }
    # the delayed clock: the second clock of an encoder; its driver: the instance with an output on it
    set ckd ""
    foreach i $insts {
        lassign $i type inst map
        set s [setro::spec $type]
        if {[dict exists $s tel clocks]} { set ckd [dict get $map [lindex [dict get $s tel clocks] 1]]; break }
    }
    if {$ckd eq ""} { setro::die "leak: [setro::relpath $chain] has no encoder (a cell whose spec has tel clocks)" }
    set dly ""; set loads {}
    foreach i $insts {
        lassign $i type inst map
        set s [setro::spec $type]
        dict for {p n} $map {
            if {$n ne $ckd} continue
            if {[dict get $s pins $p dir] eq "output"} { set dly $i } else { lappend loads $i }
        }
    }
    if {$dly eq ""} { setro::die "leak: nothing in [setro::relpath $chain] drives the delayed clock $ckd" }
    set vdd [dict get $cc vdd]
    set ramp [expr {$slew / 0.6}]
    set lines [list "* setro leak: t_eval" {*}[head $kit $cc $temp $rd]]
    set types [lsort -unique [concat [list [lindex $dly 0]] [lmap l $loads {lindex $l 0}]]]
    foreach t $types { lappend lines ".include '[lindex [dict get [ournet $t] files] 0]'" }
    lappend lines "Vdd vdd 0 $vdd" "Vck ck 0 pwl(0 0 0.2n 0 [expr {0.2e-9 + $ramp}] $vdd 2.2n $vdd [expr {2.2e-9 + $ramp}] 0)"
    set k 0
    foreach i [concat [list $dly] $loads] {
        lassign $i type inst map
        set s [setro::spec $type]
        set nodes {}
        foreach p [ports [lindex [dict get [ournet $type] files] 0] $type] {
            set d [dict get $s pins $p]
            if {[dict get $d use] eq "power"} { lappend nodes vdd; continue }
            if {[dict get $d use] eq "ground"} { lappend nodes 0; continue }
            set n [dict get $map $p]
            if {$n eq $ckd} { lappend nodes ckd } elseif {$i eq $dly} { lappend nodes ck
            } elseif {[dict get $d dir] eq "output"} { lappend nodes o[incr k]; lappend lines "Co$k o$k 0 1f"
            } else { lappend nodes 0 }
        }
        lappend lines "X$inst [join $nodes] $type"
    }
    set h [expr {$vdd / 2}]
    lappend lines ".control" "set num_threads=1" "tran 1p 4n 0 5p" \
        "meas tran teval trig v(ck) val=$h rise=1 targ v(ckd) val=$h rise=1" "quit" ".endc" ".end"
    setro::write_atomic [file join $rd teval.sp] [join $lines \n]\n
    set res [ngspice $rd "t_eval" teval.sp]
    if {![dict exists $res teval] || [dict get $res teval] <= 0} {
        setro::die "leak: the delay cell's delay was not measured; see [setro::relpath [file join $rd teval.log]]"
    }
    set names [lmap l $loads {lindex $l 1}]
    return [list [dict get $res teval] "the rising delay of [lindex $dly 0] ([lindex $dly 1] of [file tail $chain], loaded by [join $names {, }]; its parasitic netlist)"]
}

# A de Bruijn sequence of order 2 over n data, preceded by its last datum: the
# cycles after the first hold every ordered pair of consecutive data once.
proc setro::leak::sequence {n} {
    set a [lrepeat [expr {2 * $n + 1}] 0]
    set out {}
    db 1 1 $n a out
    set out [lrange $out 0 end]
    return [concat [lindex $out end] $out]
}
proc setro::leak::db {t p n av outv} {
    upvar $av a $outv out
    if {$t > 2} {
        if {2 % $p == 0} { foreach x [lrange $a 1 $p] { lappend out $x } }
        return
    }
    lset a $t [lindex $a [expr {$t - $p}]]
    db [expr {$t + 1}] $p $n a out
    for {set j [expr {[lindex $a [expr {$t - $p}]] + 1}]} {$j < $n} {incr j} {
        lset a $t $j
        db [expr {$t + 1}] $t $n a out
    }
}

# Datum d (0 .. 2^pairs - 1, the first pair the MSB) -> {rail level ...}: the rails
# that rise first (the true rail of a pair whose bit is 1, else its false rail).
proc setro::leak::bits {d np} {
    set out {}
    for {set i [expr {$np - 1}]} {$i >= 0} {incr i -1} { lappend out [expr {($d >> $i) & 1}] }
    return $out
}
proc setro::leak::label {d np} { return [join [bits $d $np] ""] }
proc setro::leak::early {d pairs} {
    set out {}
    foreach b [bits $d [llength $pairs]] p $pairs {
        lassign $p x xn
        dict set out $x $b
        dict set out $xn [expr {!$b}]
    }
    return $out
}

proc setro::leak::deck {rd cc temp cell spec nets mfs pairs opair seq teval} {
    variable period; variable tclk; variable slew; variable cl1; variable tstep
    set kit [setro::kit]
    set vdd [dict get $cc vdd]
    set ramp [expr {$slew / 0.6}]
    set lines [list "* setro leak $cell [dict get $cc models] $vdd V $temp C" {*}[head $kit $cc $temp $rd]]
    set files {}
    dict for {k n} $nets { foreach f [dict get $n files] { if {$f ni $files} { lappend files $f } } }
    foreach f $files { lappend lines ".include '$f'" }
    dict for {k n} $nets { if {[dict get $n text] ne ""} { lappend lines [dict get $n text] } }
    # The rails, per protocol: tel (the datum's rails at the clock edge, their
    # partners t_eval later) and rtz (WDDL: the datum's rails only); all fall
    # together half a period after the clock edge.
    set np [llength $pairs]
    set rails [concat {*}$pairs]
    set tend [expr {[llength $seq] * $period}]
    set protos [lsort -unique [lmap {k n} $nets {dict get $n protocol}]]
    foreach pr $protos {
        foreach r $rails { set pts($r) [list 0 0] }
        set k 0
        foreach d $seq {
            set t0 [expr {$k * $period}]
            set e [early $d $pairs]
            set dn [expr {$t0 + $tclk + $period / 2}]
            foreach r $rails {
                if {$pr eq "rtz" && ![dict get $e $r]} continue
                set up [expr {$t0 + $tclk + ([dict get $e $r] ? 0 : $teval)}]
                lappend pts($r) [num $t0] 0 [num $up] 0 [num [expr {$up + $ramp}]] $vdd [num $dn] $vdd [num [expr {$dn + $ramp}]] 0
            }
            incr k
        }
        foreach r $rails { lappend lines "V${pr}_$r ${pr}_$r 0 pwl([join $pts($r)] [num $tend] 0)" }
    }
    set copies {}
    set save {}
    dict for {k n} $nets {
        set sub [dict get $n subckt]
        set ports [expr {$k eq "ours" ? [ports [lindex [dict get $n files] 0] $cell] : [dict get $n pins]}]
        foreach m $mfs {
            set c ${k}_[mftag $m]
            set map {}
            foreach r $rails { dict set map $r [dict get $n protocol]_$r }
            lassign $opair ot of
            dict set map $ot ${c}_t
            dict set map $of ${c}_f
            set nodes {}
            foreach p $ports {
                if {[dict exists $map $p]} { lappend nodes [dict get $map $p]; continue }
                set u [expr {[dict exists $spec pins $p] ? [dict get $spec pins $p use] : [string map {VDD power VSS ground} $p]}]
                if {$u eq "power"} { lappend nodes vdd_$c } elseif {$u eq "ground"} { lappend nodes 0 } else {
                    setro::die "leak: port $p of $sub is neither a TEL rail nor a supply"
                }
            }
            lappend lines "Vdd_$c vdd_$c 0 $vdd" "X$c [join $nodes] $sub" \
                "Ccl1_$c ${c}_t 0 [num $cl1]" "Ccl2_$c ${c}_f 0 [num [expr {$m * $cl1}]]"
            lappend save "vdd_$c#branch" "v(${c}_t)" "v(${c}_f)"
            dict set copies $c [dict create netlist $k mf $m protocol [dict get $n protocol]]
        }
    }
    lappend lines ".control" "set num_threads=1" "set filetype=ascii" "save [join $save]" \
        "tran [num $tstep] [num $tend] 0 [num $tstep]" "write leak.raw" "quit" ".endc" ".end"
    setro::write_atomic [file join $rd leak.sp] [join $lines \n]\n
    return $copies
}

proc setro::leak::num {x} { return [format %.6g $x] }

proc setro::leak::ngspice {rd what {deck leak.sp}} {
    set here [pwd]
    cd $rd
    set log [file rootname $deck].log
    set rc [catch {exec ngspice -b $deck > $log 2>@1} err]
    cd $here
    set text [setro::readfile [file join $rd $log]]
    if {$rc} { setro::die "leak $what: ngspice failed ([string trim [lindex [split $err \n] 0]]); see [setro::relpath [file join $rd $log]]" }
    foreach pat {{*rror on line*} {*could not find*} {*simulation(s) aborted*} {*Timestep too small*} {*doAnalyses:*} {*failed!*}} {
        if {[string match $pat $text]} {
            setro::die "leak $what: ngspice reported an error ([string trim $pat *]); see [setro::relpath [file join $rd $log]]"
        }
    }
    set res {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)} $line -> k v]} { dict set res $k $v }
    }
    return $res
}

# An ascii raw file -> dict NAME -> list of values (NAME as ngspice wrote it, lower case).
proc setro::leak::readraw {path} {
    set text [setro::readfile $path]
    if {![regexp {No\. Variables:\s*(\d+)} $text -> nv] || ![regexp {No\. Points:\s*(\d+)} $text -> np]} {
        setro::die "leak: [setro::relpath $path] is not an ascii raw file"
    }
    set vi [string first "Variables:\n" $text]
    set vv [string first "Values:\n" $text]
    set names {}
    foreach line [lrange [split [string range $text [expr {$vi + 11}] [expr {$vv - 1}]] \n] 0 [expr {$nv - 1}]] {
        lappend names [string tolower [lindex $line 1]]
    }
    set vals [regexp -all -inline {\S+} [string range $text [expr {$vv + 8}] end]]
    if {[llength $vals] != $np * ($nv + 1)} {
        setro::die "leak: [setro::relpath $path] holds [llength $vals] numbers, not $np points of $nv variables"
    }
    set out {}
    set i 0
    foreach n $names {
        set l {}
        for {set j [expr {$i + 1}]} {$j < [llength $vals]} {incr j [expr {$nv + 1}]} { lappend l [lindex $vals $j] }
        dict set out $n $l
        incr i
    }
    return $out
}

proc setro::leak::vec {wave name} {
    foreach n [list $name [string map {# _} $name]] {
        if {[dict exists $wave $n]} { return [dict get $wave $n] }
    }
    if {[regexp {^(.*)#branch$} $name -> src] && [dict exists $wave i($src)]} { return [dict get $wave i($src)] }
    setro::die "leak: the raw file has no vector $name"
}

# The integral of y over [a, b] by trapezoids on the simulator's own points,
# each end interpolated.
proc setro::leak::integ {t y a b} {
    set s 0.0
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $t $i]
        if {$t1 <= $a} continue
        set t0 [lindex $t [expr {$i - 1}]]
        if {$t0 >= $b} break
        set y0 [lindex $y [expr {$i - 1}]]; set y1 [lindex $y $i]
        set lo [expr {max($t0, $a)}]; set hi [expr {min($t1, $b)}]
        set ylo [expr {$y0 + ($y1 - $y0) * ($lo - $t0) / ($t1 - $t0)}]
        set yhi [expr {$y0 + ($y1 - $y0) * ($hi - $t0) / ($t1 - $t0)}]
        set s [expr {$s + 0.5 * ($ylo + $yhi) * ($hi - $lo)}]
    }
    return $s
}

# The first rising crossing of level h in [a, b], interpolated; "" if none.
proc setro::leak::cross {t y h a b} {
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $t $i]
        if {$t1 <= $a} continue
        set t0 [lindex $t [expr {$i - 1}]]
        if {$t0 >= $b} break
        set y0 [lindex $y [expr {$i - 1}]]; set y1 [lindex $y $i]
        if {$y0 < $h && $y1 >= $h} { return [expr {$t0 + ($h - $y0) * ($t1 - $t0) / ($y1 - $y0)}] }
    }
    return ""
}

# Per copy: E (fJ) per cycle after the first, keyed "prev>datum"; NED and NSD
# (%); the output rails' delays from their own input edges per cycle and their
# skew (ps). A cycle whose first output rail is not the function's fails.
proc setro::leak::measure {wave copies seq pairs opair spec vdd teval} {
    variable period; variable tclk; variable slew
    set t [vec $wave time]
    set np [llength $pairs]
    set ramp [expr {$slew / 0.6}]
    set h [expr {$vdd / 2}]
    lassign $opair ot of
    set rails [concat {*}$pairs]
    set code [setro::bool_compile [dict get $spec pins $ot function] $rails "function of $ot"]
    # a raw file that stops before the last cycle's end (ngspice ended early) gives no figures
    set tend [expr {[llength $seq] * $period}]
    if {[llength $t] < 2 || [lindex $t end] < $tend * (1 - 1e-9)} {
        setro::die "leak: the raw file ends at [format %.3f [expr {([llength $t] ? [lindex $t end] : 0) * 1e9}]] ns, before the last cycle's end at [format %.3f [expr {$tend * 1e9}]] ns"
    }
    set res {}
    dict for {c info} $copies {
        set i [vec $wave vdd_$c#branch]
        set yt [vec $wave v(${c}_t)]; set yf [vec $wave v(${c}_f)]
        set es {}; set skews {}; set rows {}
        for {set k 1} {$k < [llength $seq]} {incr k} {
            set d [lindex $seq $k]; set p [lindex $seq [expr {$k - 1}]]
            set a [expr {$k * $period}]; set b [expr {$a + $period}]
            set e [expr {-$vdd * [integ $t $i $a $b] * 1e15}]
            set key "[label $p $np]>[label $d $np]"
            dict set rows $key e $e
            lappend es $e
            # rail delays: the true output rises first when the function is 1
            set tin [expr {$a + $tclk + $ramp / 2}]
            set v1 [setro::bool_eval $code [early $d $pairs]]
            set end [expr {$a + $tclk + $period / 2}]
            set tt [cross $t $yt $h $a $end]; set tf [cross $t $yf $h $a $end]
            if {[dict get $info protocol] eq "rtz"} {
                # one output rail rises, the function's; no rail skew
                if {($v1 && ($tt eq "" || $tf ne "")) || (!$v1 && ($tf eq "" || $tt ne ""))} {
                    setro::die "leak: copy $c, cycle $k (datum [label $d $np]): not the [expr {$v1 ? $ot : $of}] rail alone rose"
                }
                continue
            }
            if {$tt eq "" || $tf eq ""} {
                setro::die "leak: copy $c, cycle $k (datum [label $d $np]): an output rail did not rise before precharge"
            }
            lassign [expr {$v1 ? [list $tt $tf] : [list $tf $tt]}] te tl
            if {$te >= $tl} {
                setro::die "leak: copy $c, cycle $k (datum [label $d $np]): the [expr {$v1 ? $ot : $of}] rail did not rise first"
            }
            set de [expr {($te - $tin) * 1e12}]
            set dl [expr {($tl - $tin - $teval) * 1e12}]
            dict set rows $key early $de
            dict set rows $key late $dl
            dict set rows $key gap [expr {($tl - $te) * 1e12}]
            lappend skews [expr {abs($dl - $de)}]
        }
        set mx [tcl::mathfunc::max {*}$es]; set mn [tcl::mathfunc::min {*}$es]
        set mean [expr {[tcl::mathop::+ {*}$es] / double([llength $es])}]
        set var 0.0
        foreach e $es { set var [expr {$var + ($e - $mean) ** 2}] }
        set sd [expr {sqrt($var / [llength $es])}]
        set gaps [lmap r [dict values $rows] {expr {[dict exists $r gap] ? [dict get $r gap] : [continue]}}]
        dict set res $c [dict create rows $rows emax $mx emin $mn emean $mean \
            ned [expr {100.0 * ($mx - $mn) / $mx}] nsd [expr {100.0 * $sd / $mean}] \
            skew [expr {$skews eq "" ? "" : [tcl::mathfunc::max {*}$skews]}] \
            gap [expr {$gaps eq "" ? "" : [tcl::mathfunc::min {*}$gaps]}]]
    }
    return $res
}

proc setro::leak::f {x {d 4}} {
    if {$x eq ""} { return - }
    return [format %.${d}f $x]
}

# The printed table (what the raw-file recomputation compares with).
proc setro::leak::table {name corner cc temp teval tsrc nets mfs seq pairs copies res raw} {
    variable period
    set np [llength $pairs]
    set o {}
    lappend o "setro leak $name: $corner ([dict get $cc models], [dict get $cc vdd] V), $temp C"
    lappend o "bench: t_eval [f [expr {$teval * 1e12}] 1] ps ($tsrc); period [format %g [expr {$period * 1e9}]] ns; [llength $seq] cycles, the first to settle"
    lappend o "data (pairs [join [lmap p $pairs {join $p /}] {, }], MSB first): [join [lmap d $seq {label $d $np}]]"
    lappend o "raw: $raw (supply current vdd_COPY#branch, outputs v(COPY_t) v(COPY_f); COPY = NETLIST_mfMF)"
    lappend o "inputs: [join [lmap {k n} $nets {expr {"$k [dict get $n protocol]"}}] {, }] (tel: the partner rails rise t_eval after the datum's; rtz: they stay low)"
    lappend o ""
    lappend o [format "%-10s %5s %10s %10s %10s %8s %8s %9s %9s" netlist MF "E min fJ" "E max fJ" "E mean fJ" "NED %" "NSD %" "skew ps" "gap ps"]
    dict for {c info} $copies {
        set r [dict get $res $c]
        lappend o [format "%-10s %5s %10s %10s %10s %8s %8s %9s %9s" [dict get $info netlist] [format %g [dict get $info mf]] \
            [f [dict get $r emin]] [f [dict get $r emax]] [f [dict get $r emean]] [f [dict get $r ned] 3] [f [dict get $r nsd] 3] \
            [f [dict get $r skew] 2] [f [dict get $r gap] 2]]
    }
    lappend o ""
    lappend o "E per cycle (fJ), previous datum > datum:"
    dict for {k n} $nets {
        set cs [lmap m $mfs {expr {"${k}_[mftag $m]"}}]
        lappend o [format "%-10s %-7s %s" $k "MF" [join [lmap m $mfs {format %10s [format %g $m]}] ""]]
        foreach key [dict keys [dict get $res [lindex $cs 0] rows]] {
            lappend o [format "%-10s %-7s %s" "" $key [join [lmap c $cs {format %10s [f [dict get $res $c rows $key e]]}] ""]]
        }
    }
    return [join $o \n]
}

proc setro::leak::null {x} { return [expr {$x eq "" ? "null" : $x}] }

proc setro::leak::tojson {name corner cc temp teval tsrc mfs seq copies res} {
    package require json::write
    set cs {}
    dict for {c info} $copies {
        set r [dict get $res $c]
        set rows {}
        dict for {k v} [dict get $r rows] {
            lappend rows $k [json::write object {*}[concat {*}[lmap {a b} $v {list $a $b}]]]
        }
        lappend cs $c [json::write object netlist [json::write string [dict get $info netlist]] mf [dict get $info mf] \
            emin [dict get $r emin] emax [dict get $r emax] emean [dict get $r emean] ned_pct [dict get $r ned] \
            nsd_pct [dict get $r nsd] skew_ps [null [dict get $r skew]] gap_ps [null [dict get $r gap]] \
            protocol [json::write string [dict get $info protocol]] rows [json::write object {*}$rows]]
    }
    return [json::write object name [json::write string $name] corner [json::write string $corner] \
        vdd [dict get $cc vdd] temp $temp teval_ps [expr {$teval * 1e12}] teval_source [json::write string $tsrc] \
        seq [json::write array {*}$seq] copies [json::write object {*}$cs]]\n
}

# NED and NSD against MF, one line per netlist, as SVG (two panels).
proc setro::leak::plot {name nets mfs res} {
    set w 360; set h 240; set ml 50; set mb 40; set mt 30; set mr 15
    set colors {#1f77b4 #d62728 #2ca02c #9467bd}
    set o [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"[expr {2 * $w}]\" height=\"[expr {$h + 30}]\" font-family=\"sans-serif\" font-size=\"11\">" \
        "<rect width=\"100%\" height=\"100%\" fill=\"white\"/>"]
    set x0 [tcl::mathfunc::min {*}$mfs]; set x1 [tcl::mathfunc::max {*}$mfs]
    if {$x1 == $x0} { set x0 [expr {$x0 - 1}]; set x1 [expr {$x1 + 1}] }
    foreach metric {ned nsd} panel {0 1} title {"NED %" "NSD %"} {
        set ox [expr {$panel * $w}]
        set ymax 0
        dict for {k n} $nets { foreach m $mfs { set ymax [expr {max($ymax, [dict get $res ${k}_[mftag $m] $metric])}] } }
        set ymax [expr {$ymax <= 0 ? 1 : $ymax * 1.1}]
        set pw [expr {$w - $ml - $mr}]; set ph [expr {$h - $mt - $mb}]
        lappend o "<text x=\"[expr {$ox + $w / 2}]\" y=\"18\" text-anchor=\"middle\">$title against MF ([xml $name])</text>" \
            "<rect x=\"[expr {$ox + $ml}]\" y=\"$mt\" width=\"$pw\" height=\"$ph\" fill=\"none\" stroke=\"black\"/>"
        foreach m $mfs {
            set x [expr {$ox + $ml + ($m - $x0) / double($x1 - $x0) * $pw}]
            lappend o "<text x=\"[f $x 1]\" y=\"[expr {$mt + $ph + 15}]\" text-anchor=\"middle\">[format %g $m]</text>"
        }
        for {set j 0} {$j <= 4} {incr j} {
            set v [expr {$ymax * $j / 4.0}]
            set y [expr {$mt + $ph - $ph * $j / 4.0}]
            lappend o "<text x=\"[expr {$ox + $ml - 4}]\" y=\"[f [expr {$y + 4}] 1]\" text-anchor=\"end\">[format %.2f $v]</text>"
        }
        lappend o "<text x=\"[expr {$ox + $ml + $pw / 2}]\" y=\"[expr {$h - 5}]\" text-anchor=\"middle\">MF = CL2 / CL1</text>"
        set ci 0
        dict for {k n} $nets {
            set col [lindex $colors [expr {$ci % [llength $colors]}]]
            set pts {}
            foreach m $mfs {
                set x [expr {$ox + $ml + ($m - $x0) / double($x1 - $x0) * $pw}]
                set y [expr {$mt + $ph - [dict get $res ${k}_[mftag $m] $metric] / $ymax * $ph}]
                lappend pts "[f $x 1],[f $y 1]"
                lappend o "<circle cx=\"[f $x 1]\" cy=\"[f $y 1]\" r=\"3\" fill=\"$col\"/>"
            }
            lappend o "<polyline points=\"[join $pts]\" fill=\"none\" stroke=\"$col\" stroke-width=\"1.5\"/>"
            lappend o "<text x=\"[expr {$ox + $ml + 8}]\" y=\"[expr {$mt + 14 + 13 * $ci}]\" fill=\"$col\">[xml $k]</text>"
            incr ci
        }
    }
    lappend o "</svg>"
    return [join $o \n]\n
}

proc setro::leak::xml {s} { return [string map {& &amp; < &lt; > &gt; \" &quot;} $s] }

proc setro::leak::report {runline cell name corner cc temp teval tsrc nets mfs seq pairs copies res svg} {
    variable period; variable slew; variable cl1; variable tstep
    set np [llength $pairs]
    set o [list "# Data dependence of the energy per cycle: $name" ""]
    lappend o $runline "" "The bench is tcl/leak.tcl;" \
        "the raw file it simulates is not committed; `tests/test_leak.py` recomputes every figure from it." ""
    lappend o "- Corner: $corner ([dict get $cc models], [dict get $cc vdd] V), $temp C." \
        "- Bench (the SC-DDPL paper, Sec. V-A): CL1 = [format %g [expr {$cl1 * 1e15}]] fF on the true output, CL2 = MF x CL1 on the false one;" \
        "  time step at most [format %g [expr {$tstep * 1e12}]] ps; each netlist on a supply of its own; E = VDD x the integral of its" \
        "  supply current over one clock cycle of [format %g [expr {$period * 1e9}]] ns; NED = (max E - min E) / max E and NSD = sigma(E) / mean(E)" \
        "  over the [expr {[llength $seq] - 1}] cycles after the first, which hold every pair of consecutive data once (a de Bruijn sequence)." \
        "- Inputs: ideal sources, slew [format %g [expr {$slew * 1e12}]] ps (20-80 %); each datum's rails rise at the clock edge; TEL" \
        "  netlists get the partner rails t_eval later, the WDDL (return-to-zero) netlist keeps them low (its own protocol);" \
        "  all rails fall together half a period after the clock edge." \
        "- t_eval: [f [expr {$teval * 1e12}] 1] ps, $tsrc." \
        "- Netlists: [join [lmap {k n} $nets {expr {"`$k` ([dict get $n title])"}}] {; }]." \
        "- Rail skew: |late rail's delay from the partner rails' edge - early rail's delay from the datum rails' edge|, max over the cycles;" \
        "  gap: the smallest output rail gap (late output - early output at 50 %)." ""
    lappend o "## NED and NSD against MF" ""
    set hd "| netlist | [join [lmap m $mfs {expr {"NED % MF $m"}}] { | }] | [join [lmap m $mfs {expr {"NSD % MF $m"}}] { | }] |"
    lappend o $hd "|[string repeat " --- |" [expr {1 + 2 * [llength $mfs]}]]"
    dict for {k n} $nets {
        lappend o "| $k | [join [lmap m $mfs {f [dict get $res ${k}_[mftag $m] ned] 3}] { | }] | [join [lmap m $mfs {f [dict get $res ${k}_[mftag $m] nsd] 3}] { | }] |"
    }
    lappend o "" "!\[NED and NSD against MF\]($svg)" ""
    lappend o "## Energy per cycle (fJ), previous datum > datum" "" \
        "Data: pairs [join [lmap p $pairs {join $p /}] {, }], the first the MSB; 1 = the true rail rises first." ""
    set cols {}
    dict for {k n} $nets { foreach m $mfs { lappend cols ${k}_[mftag $m] } }
    lappend o "| transition | [join [lmap c $cols {expr {"[dict get $copies $c netlist] MF [format %g [dict get $copies $c mf]]"}}] { | }] |" \
        "|[string repeat " --- |" [expr {1 + [llength $cols]}]]"
    foreach key [dict keys [dict get $res [lindex $cols 0] rows]] {
        lappend o "| $key | [join [lmap c $cols {f [dict get $res $c rows $key e] 3}] { | }] |"
    }
    # E per datum: the mean over the data before it
    for {set d 0} {$d < (1 << $np)} {incr d} {
        set l [label $d $np]
        set vals {}
        foreach c $cols {
            set es {}
            dict for {key r} [dict get $res $c rows] { if {[string match "*>$l" $key]} { lappend es [dict get $r e] } }
            lappend vals [f [expr {[tcl::mathop::+ {*}$es] / double([llength $es])}] 3]
        }
        lappend o "| datum $l, mean over the data before it | [join $vals { | }] |"
    }
    lappend o "| mean | [join [lmap c $cols {f [dict get $res $c emean] 3}] { | }] |"
    lappend o "" "## Rail skew and gap (ps)" "" \
        "| netlist | MF | rail skew, max | output rail gap, min |" "| --- | --- | --- | --- |"
    dict for {c info} $copies {
        lappend o "| [dict get $info netlist] | [format %g [dict get $info mf]] | [f [dict get $res $c skew] 2] | [f [dict get $res $c gap] 2] |"
    }
    return [join $o \n]\n
}
