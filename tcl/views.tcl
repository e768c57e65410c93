# views: Magic batch from the hand-placed .mag to GDS, LEF, LVS netlist,
# parasitic SPICE and a Verilog stub. Everything is rebuilt every time; the
# LEF is also installed into the cell folder (it is committed).
#
# views -kit KITCELL extracts a kit cell from the kit GDS with the same Magic
# script, so our cells and their kit peers are measured on like netlists.
proc setro::step_views {args} {
    set usage "usage: views CELL \[-mag FILE\] \[-outdir DIR\] | views -kit KITCELL \[-outdir DIR\]"
    if {[llength $args] < 1} { setro::die $usage }
    if {[lindex $args 0] eq "-kit"} {
        if {[llength $args] < 2 || [string match -* [lindex $args 1]]} { setro::die $usage }
        return [setro::views_kit [lindex $args 1] [lrange $args 2 end]]
    }
    set cell [lindex $args 0]
    set dir [setro::cell $cell]
    set mag [file join $dir $cell.mag]
    set opt [setro::views_opts [lrange $args 1 end] {-mag -outdir}]
    if {[dict get $opt -mag] ne ""} { set mag [file normalize [dict get $opt -mag]] }
    set outdir [dict get $opt -outdir]
    if {![file isfile $mag] || ![file readable $mag]} { setro::die "views: no layout at $mag" }
    setro::mag_tech $cell $mag
    set committed [expr {$mag eq [file join $dir $cell.mag]}]
    set install_lef [expr {$outdir eq "" && $committed}]
    if {$outdir eq ""} { set outdir [file join $setro::root build views $cell] }
    setro::writable $outdir "views: output folder" dir
    set kit [setro::kit]
    setro::need_magic "views $cell"

    set run [setro::rundir views ${cell}_[pid]]
    file copy $mag [file join $run $cell.mag]
    setro::progress "views $cell: magic (extract, ext2spice, gds, lef) in $run"
    set prov "* setro views: layout [setro::relpath $mag] sha256 [setro::sha256 $mag] tech ihp-sg13g2"
    set out [setro::views_magic $cell $run $kit "" {gds lef spice pex.spice} $prov]

    set lef [setro::lef_fix [setro::readfile [dict get $out lef]] $cell]
    setro::write_atomic [dict get $out lef] $lef
    foreach ext {spice pex.spice} {
        if {![regexp -line "^\\.subckt ${cell}(\\s|\$)" [setro::readfile [dict get $out $ext]]]} {
            setro::die "views $cell: $cell.$ext has no .subckt $cell"
        }
    }
    setro::write_atomic [file join $run ${cell}_stub.v] [setro::verilog_stub $cell]
    dict set out _stub.v [file join $run ${cell}_stub.v]

    setro::progress "views $cell: installing into $outdir"
    dict for {ext f} $out {
        set name [expr {$ext eq "_stub.v" ? "${cell}_stub.v" : "$cell.$ext"}]
        setro::install_atomic $f [file join $outdir $name]
    }
    if {$install_lef} {
        setro::install_atomic [dict get $out lef] [file join $dir $cell.lef]
        setro::progress "views $cell: LEF installed in cells/$cell/$cell.lef"
    }
    file delete -force $run
    if {!$committed && [dict get $opt -outdir] eq ""} {
        # char reads build/views/CELL by default; the netlists say which layout.
        setro::progress "views $cell: warning: build/views/$cell now holds an uncommitted layout\
            ([setro::relpath $mag]); `tclsh setro.tcl views $cell` puts the committed one back"
    }
    setro::progress "views $cell: done"
}

# views -kit KITCELL [-outdir DIR]: the kit cell read from the kit GDS and
# extracted by the same Magic script; PEER.pex.spice and PEER.spice go to
# build/views/kit/PEER/ by default.
proc setro::views_kit {peer rest} {
    set opt [setro::views_opts $rest {-outdir}]
    set kit [setro::kit]
    set gds [file join $kit libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    set pins [setro::kit_pins $kit $peer]
    if {$pins eq ""} {
        setro::die "views: unknown kit cell '$peer' (no MACRO $peer in the kit's sg13g2_stdcell.lef)"
    }
    set outdir [dict get $opt -outdir]
    if {$outdir eq ""} { set outdir [file join $setro::root build views kit $peer] }
    setro::writable $outdir "views -kit: output folder" dir
    setro::need_magic "views -kit $peer"

    set run [setro::rundir views kit_${peer}_[pid]]
    setro::progress "views -kit $peer: magic (gds read, extract, ext2spice) in $run"
    set prov "* setro views: layout $gds sha256 [setro::sha256 $gds] tech ihp-sg13g2"
    set out [setro::views_magic $peer $run $kit $gds {spice pex.spice} $prov]
    # The ports are the kit's pins: Magic makes them from the GDS pin texts.
    foreach ext {spice pex.spice} {
        set ports [setro::subckt_ports [setro::readfile [dict get $out $ext]] $peer]
        if {[lsort $ports] ne [lsort $pins]} {
            setro::die "views -kit $peer: $peer.$ext has ports '$ports', the kit LEF has pins '$pins'"
        }
    }
    setro::progress "views -kit $peer: installing into $outdir"
    dict for {ext f} $out { setro::install_atomic $f [file join $outdir $peer.$ext] }
    file delete -force $run
    setro::progress "views -kit $peer: done"
}

proc setro::views_opts {words known} {
    set opt [dict create]
    foreach k $known { dict set opt $k "" }
    if {[llength $words] % 2} { setro::die "views: option [lindex $words end] needs a value" }
    foreach {k v} $words {
        if {$k ni $known} { setro::die "views: unknown option '$k' (known: [join $known {, }])" }
        if {$v eq ""} { setro::die "views: option $k needs a value" }
        dict set opt $k [file normalize $v]
    }
    return $opt
}

# The .mag's own "tech" line, read before Magic runs: Magic would load the
# other kit's technology and write its GDS.
proc setro::mag_tech {cell mag} {
    set f [open $mag]
    set head [read $f 4096]
    close $f
    set show [setro::relpath $mag]
    if {![regexp {^magic\s*\n} $head]} { setro::die "views $cell: $show is not a Magic layout" }
    if {![regexp -line {^tech\s+(\S+)\s*$} $head -> tech]} {
        setro::die "views $cell: layout $show has no tech line (want 'tech ihp-sg13g2'); nothing written"
    }
    if {$tech ne "ihp-sg13g2"} {
        setro::die "views $cell: layout $show is drawn for technology '$tech', not ihp-sg13g2; nothing written"
    }
}

# Magic must be there before a run folder is made: without it the run would
# only show an empty log.
proc setro::need_magic {what} {
    if {[auto_execok magic] eq ""} { setro::die "$what: magic is not on PATH; nothing run, nothing written" }
}

# Magic in the run folder; returns dict ext -> file of the checked views.
# gds: empty for <cell>.mag in $run, else the kit GDS to read the cell from.
proc setro::views_magic {cell run kit gds exts prov} {
    set ::env(SETRO_CELL) $cell
    set ::env(SETRO_GDS) $gds
    set rc [file join $kit libs.tech magic ihp-sg13g2.magicrc]
    set script [file join $setro::root tcl magic views.tcl]
    set log [file join $run magic.log]
    set old [pwd]
    cd $run
    catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null > $log 2>@1}
    cd $old
    set text [setro::readfile $log]
    if {[regexp -line {^setro-views: error: (.*)$} $text -> err]} { setro::die "views $cell: $err" }
    # Belt and braces beside the .mag's tech line: what Magic itself loaded.
    if {![regexp -line {^setro-views: tech (\S+)$} $text -> tech] || $tech ne "ihp-sg13g2"} {
        setro::die "views $cell: Magic did not report technology ihp-sg13g2 (log $log)"
    }
    if {[regexp {setro-views: magic drc errors: (\d+)} $text -> ndrc] && $ndrc > 0} {
        setro::progress "views $cell: warning: Magic DRC reports $ndrc errors (sign-off is checks/drc.py)"
    }
    if {![string match "*setro-views: done*" $text]} {
        set tail [join [lrange [split $text \n] end-25 end] \n]
        setro::die "views $cell: magic did not finish (log $log):\n$tail"
    }
    # Check each view and make it repeatable before anything is installed.
    set out [dict create]
    foreach ext $exts {
        set f [file join $run $cell.$ext]
        if {![file exists $f] || [file size $f] == 0} { setro::die "views $cell: magic wrote no $cell.$ext" }
        dict set out $ext $f
    }
    foreach ext {spice pex.spice} {
        set f [dict get $out $ext]
        setro::write_atomic $f [setro::netlist_fix [setro::readfile $f] $cell $prov]
    }
    if {[dict exists $out gds]} { setro::gds_stable [dict get $out gds] }
    return $out
}

# Magic's netlist made repeatable and traceable: the provenance line right
# after its first comment, and the capacitors, which ext2spice writes in hash
# order and with their two nodes either way round (both change from run to
# run), each written with its nodes in name order, sorted and numbered again.
proc setro::netlist_fix {text cell prov} {
    set lines [split $text \n]
    if {![string match "\\* NGSPICE file created from *" [lindex $lines 0]]} {
        setro::die "views $cell: Magic's netlist does not start with its \"* NGSPICE file created from\" line"
    }
    set at {}
    set caps {}
    foreach i [lsearch -all -regexp $lines {^C\d+ }] {
        lappend at $i
        set w [lrange [split [lindex $lines $i] " "] 1 end]
        if {[string compare [lindex $w 0] [lindex $w 1]] > 0} {
            set w [lreplace $w 0 1 [lindex $w 1] [lindex $w 0]]
        }
        lappend caps [join $w " "]
    }
    set n 0
    foreach i $at c [lsort $caps] {
        lset lines $i "C$n $c"
        incr n
    }
    return [join [linsert $lines 1 $prov] \n]
}

# GDS BGNLIB and BGNSTR records hold two time stamps (12 two-byte words);
# `gds datestamp 0` fixes the first (1970-01-01), Magic writes the clock into
# the second. Copy the first over the second so equal layouts give equal bytes.
proc setro::gds_stable {path} {
    set f [open $path rb]
    set b [read $f]
    close $f
    set n [string length $b]
    set i 0
    while {$i + 4 <= $n} {
        binary scan $b @${i}Sucucu len type dt
        if {$len < 4 || $i + $len > $n} { setro::die "views: damaged GDS record at byte $i of $path" }
        if {($type == 0x01 || $type == 0x05) && $dt == 0x02 && $len == 28} {
            set b [string replace $b [expr {$i + 16}] [expr {$i + 27}] [string range $b [expr {$i + 4}] [expr {$i + 15}]]]
        }
        if {$type == 0x04} break   ;# ENDLIB
        incr i $len
    }
    setro::write_atomic $path $b wb
}

# The ports of CELL's .subckt line (continuation lines included).
proc setro::subckt_ports {text cell} {
    set text [regsub -all {\n\+} $text " "]
    if {![regexp -line "^\\.subckt $cell\\s+(.*)\$" $text -> ports]} { return {} }
    return [regexp -all -inline {\S+} $ports]
}

# A kit cell's pins from the kit LEF; empty if the kit has no such cell.
proc setro::kit_pins {kit cell} {
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} { return {} }
    set text [setro::readfile [file join $kit libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]]
    if {![regexp "(?:^|\n)MACRO $cell\\s*\n(.*?)\nEND $cell\\s*\n" $text -> body]} { return {} }
    set pins {}
    foreach {- pin} [regexp -all -inline -line {^\s*PIN\s+(\S+)} $body] { lappend pins $pin }
    return $pins
}

# The kit's LEF has pins and obstructions on routing layers only; Magic
# also writes GatPoly, which no router uses and which would make pin A a
# two-layer pin. Drop GatPoly blocks and comments (byte-stable output).
proc setro::lef_fix {text cell} {
    set lines {}
    set skip 0
    foreach l [split $text \n] {
        if {[string match "#*" $l]} continue
        # LEF 5.6 syntax that readers of 5.7 warn about (LEFPARS-2008).
        if {[string match "*NOWIREEXTENSIONATPIN*" $l]} continue
        if {[regexp {^\s*LAYER\s+(\S+)\s*;} $l -> layer]} { set skip [expr {$layer eq "GatPoly"}] }
        if {[regexp {^\s*END\M} $l]} { set skip 0 }
        if {!$skip} { lappend lines $l }
    }
    return [string trimright [join $lines \n]]\n
}

# A black-box module with the power pins: what a netlist reader needs to
# read a routed block that instantiates the cell.
proc setro::verilog_stub {cell} {
    set spec [setro::spec $cell]
    set ports {}
    dict for {pin p} [dict get $spec pins] {
        switch -- [dict get $p dir] {
            input  { lappend ports "    input $pin" }
            output { lappend ports "    output $pin" }
            default { lappend ports "    inout $pin" }
        }
    }
    return "// Black-box stub of $cell, written by `tclsh setro.tcl views $cell`.\n(* blackbox *)\nmodule $cell (\n[join $ports ,\n]\n);\nendmodule\n"
}
