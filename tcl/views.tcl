# views: Magic batch from the hand-placed .mag to GDS, LEF, LVS netlist,
# parasitic SPICE and a Verilog stub. Everything is rebuilt every time; the
# LEF is also installed into the cell folder (it is committed).
proc setro::step_views {args} {
    if {[llength $args] < 1} { setro::die "usage: views CELL \[-mag FILE\] \[-outdir DIR\]" }
    set cell [lindex $args 0]
    set dir [setro::cell $cell]
    set mag [file join $dir $cell.mag]
    set outdir ""
    foreach {k v} [lrange $args 1 end] {
        switch -- $k {
            -mag    { set mag [file normalize $v] }
            -outdir { set outdir [file normalize $v] }
            default { setro::die "views: unknown option '$k' (known: -mag, -outdir)" }
        }
        if {$v eq ""} { setro::die "views: option $k needs a value" }
    }
    if {![file readable $mag]} { setro::die "views: no layout at $mag" }
    set install_lef [expr {$outdir eq "" && $mag eq [file join $dir $cell.mag]}]
    if {$outdir eq ""} { set outdir [file join $setro::root build views $cell] }
    set kit [setro::kit]

    set run [setro::rundir views ${cell}_[pid]]
    file copy $mag [file join $run $cell.mag]
    setro::progress "views $cell: magic (extract, ext2spice, gds, lef) in $run"
    set env(SETRO_CELL) $cell
    set ::env(SETRO_CELL) $cell
    set rc [file join $kit libs.tech magic ihp-sg13g2.magicrc]
    set script [file join $setro::root tcl magic views.tcl]
    set log [file join $run magic.log]
    set old [pwd]
    cd $run
    catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null > $log 2>@1}
    cd $old
    set text [setro::readfile $log]
    if {[regexp {setro-views: magic drc errors: (\d+)} $text -> ndrc] && $ndrc > 0} {
        setro::progress "views $cell: warning: Magic DRC reports $ndrc errors (sign-off is checks/drc.py)"
    }
    if {![string match "*setro-views: done*" $text]} {
        set tail [join [lrange [split $text \n] end-25 end] \n]
        setro::die "views $cell: magic did not finish (log $log):\n$tail"
    }

    # Check each view before anything is installed.
    set out [dict create]
    foreach ext {gds lef spice pex.spice} {
        set f [file join $run $cell.$ext]
        if {![file exists $f] || [file size $f] == 0} { setro::die "views $cell: magic wrote no $cell.$ext" }
        dict set out $ext $f
    }
    set lef [setro::lef_fix [setro::readfile [dict get $out lef]] $cell]
    setro::write_atomic [file join $run $cell.lef] $lef
    foreach ext {spice pex.spice} {
        set t [setro::readfile [dict get $out $ext]]
        if {![regexp -line "^\\.subckt $cell A Y VDD VSS\$" $t] && ![regexp -line "^\\.subckt $cell " $t]} {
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
        setro::install_atomic [file join $run $cell.lef] [file join $dir $cell.lef]
        setro::progress "views $cell: LEF installed in cells/$cell/$cell.lef"
    }
    file delete -force $run
    setro::progress "views $cell: done"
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
