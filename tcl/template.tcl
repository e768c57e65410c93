# template: measure the kit's row rules into template.tcl (scripts/measure_template.py).
#   tclsh setro.tcl template                  rewrite template.tcl at the repo root
#   tclsh setro.tcl template -out FILE        write FILE instead
#   tclsh setro.tcl template -check ?FILE?    regenerate into run/template/ (removed after),
#                                             compare with FILE (default template.tcl); diff, exit 1
proc setro::step_template {args} {
    set target [file join $setro::root template.tcl]
    set check 0
    while {[llength $args]} {
        set args [lassign $args opt]
        switch -- $opt {
            -check {
                set check 1
                if {[llength $args] && ![string match -* [lindex $args 0]]} {
                    set args [lassign $args target]
                }
            }
            -out {
                if {![llength $args]} { setro::die "template: -out needs a FILE" }
                set args [lassign $args target]
            }
            default { setro::die "template: unknown option '$opt' (use -check ?FILE? or -out FILE)" }
        }
    }
    set target [file normalize $target]
    if {$check && ![file readable $target]} { setro::die "template: cannot read '$target'" }

    setro::kit
    set py python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { set py $::env(PYTHON_EXE) }
    setro::progress "template: measuring the kit's standard cells"
    # The script's errors (nokit, no klayout) go straight to stderr.
    if {[catch {exec -keepnewline $py [file join $setro::root scripts measure_template.py] \
                    2>@stderr} text]} {
        setro::die "template: scripts/measure_template.py failed ($text)"
    }

    if {!$check} {
        if {[catch {setro::write_atomic $target $text} err]} {
            setro::die "template: cannot write '$target': $err"
        }
        setro::progress "template: wrote $target"
        return
    }
    set dir [setro::rundir template check[pid]]
    set fresh [file join $dir template.tcl]
    setro::write_atomic $fresh $text
    set same [expr {[setro::readfile $target] eq [setro::readfile $fresh]}]
    if {$same} {
        file delete -force $dir
        setro::progress "template: $target matches the kit"
        return
    }
    puts "setro: template: $target differs from the kit (-: file, +: measured now):"
    if {[auto_execok diff] ne ""} {
        catch {exec diff -u $target $fresh >@stdout}
    } else {
        set a [split [setro::readfile $target] \n]
        set b [split $text \n]
        for {set i 0} {$i < max([llength $a], [llength $b])} {incr i} {
            if {[lindex $a $i] ne [lindex $b $i]} {
                puts "line [expr {$i + 1}]:\n-[lindex $a $i]\n+[lindex $b $i]"
            }
        }
    }
    file delete -force $dir
    setro::die "template: $target is not what the kit gives; rerun `tclsh setro.tcl template`"
}
