# Shared helpers for every setro.tcl step: paths, the kit check, cells,
# corners, temperatures and atomic writes. Sourced by setro.tcl only.
namespace eval setro {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Corners of the kit Liberty files: model section, supply.
    variable corners {
        typ  {models mos_tt vdd 1.20}
        slow {models mos_ss vdd 1.08}
        fast {models mos_ff vdd 1.32}
    }
    # Temperatures the library is built for (make corners).
    variable temps {-40 27 125 150}
}

# Every failure the user can cause ends here: one clear line, exit 1.
proc setro::die {msg} {
    puts stderr "setro: error: $msg"
    exit 1
}

# A step's arguments: CELL first, then -option value pairs, each option one of
# DEFAULTS (a dict of option -> default). Returns {CELL options-dict}.
proc setro::parse_args {step usage defaults argv} {
    if {[llength $argv] < 1 || [string match -* [lindex $argv 0]]} {
        setro::die "$step: missing CELL (usage: $usage)"
    }
    set opt $defaults
    set rest [lrange $argv 1 end]
    for {set i 0} {$i < [llength $rest]} {incr i 2} {
        set k [lindex $rest $i]
        if {![dict exists $opt $k]} { setro::die "$step: unknown option '$k' (usage: $usage)" }
        if {$i + 1 >= [llength $rest]} { setro::die "$step: option $k needs a value (usage: $usage)" }
        dict set opt $k [lindex $rest [expr {$i + 1}]]
    }
    return [list [lindex $argv 0] $opt]
}

proc setro::progress {msg} {
    puts "setro: $msg"
    flush stdout
}

# The kit must be at $PDK_ROOT/ihp-sg13g2; otherwise it is "nokit".
proc setro::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        setro::die "nokit: PDK_ROOT is not set (expected \$PDK_ROOT/ihp-sg13g2)"
    }
    set k [file join $::env(PDK_ROOT) ihp-sg13g2]
    foreach f {
        libs.tech/magic/ihp-sg13g2.magicrc
        libs.tech/ngspice/models/cornerMOSlv.lib
        libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
        libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
    } {
        if {![file readable [file join $k $f]]} {
            setro::die "nokit: no IHP SG13G2 kit at PDK_ROOT=$::env(PDK_ROOT) (missing $f)"
        }
    }
    return $k
}

proc setro::cells {} {
    set out {}
    foreach d [lsort [glob -nocomplain -type d [file join $setro::root cells *]]] {
        lappend out [file tail $d]
    }
    return $out
}

# Checks the name and returns the cell folder.
proc setro::cell {name} {
    set d [file join $setro::root cells $name]
    if {$name eq "" || ![file isdirectory $d] || ![file exists [file join $d $name.mag]]} {
        setro::die "unknown cell '$name' (known: [join [setro::cells] {, }])"
    }
    return $d
}

# The cell's spec: a Tcl dict in cells/<cell>/spec.tcl ("return {...}").
proc setro::spec {name} {
    return [source [file join [setro::cell $name] spec.tcl]]
}

proc setro::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        setro::die "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

proc setro::temp {t} {
    variable temps
    if {![string is double -strict $t] || [lsearch -exact $temps $t] < 0} {
        setro::die "unknown temperature '$t' (known: [join $temps {, }])"
    }
    return $t
}

# Kit-style names: setro_typ_1p20V_27C, setro_slow_1p08V_m40C.
proc setro::libname {corner temp} {
    set vdd [dict get [setro::corner $corner] vdd]
    set v [string map {. p} [format %.2f $vdd]]
    set t [string map {- m} $temp]
    return "setro_${corner}_${v}V_${t}C"
}

# A fresh run folder per step and worker: run/<step>/<tag>.
proc setro::rundir {step tag} {
    set d [file join $setro::root run $step $tag]
    file delete -force $d
    file mkdir $d
    return $d
}

# Write to a temporary file beside the target, then rename: a failed step
# never leaves a half-written view in place.
proc setro::write_atomic {path text {mode w}} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp $mode]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
}

# Runs BODY (a script, in the caller's frame) holding PATH.lock: several runs
# may write one file at once (make lib's char jobs merge their cells into one
# Liberty), each reading what the others wrote before. A lock whose holder no
# longer runs is taken over; waiting is bounded by a count of tries (of 0.1 s).
proc setro::with_lock {path body {most 6000}} {
    set lock $path.lock
    set tries 0
    while {[catch {open $lock {WRONLY CREAT EXCL}} f]} {
        set holder ""
        catch {set holder [string trim [setro::readfile $lock]]}
        if {[string is integer -strict $holder] && ![file exists /proc/$holder]} {
            file delete -force $lock
            continue
        }
        if {[incr tries] > $most} {
            setro::die "[setro::relpath $path] stays locked by process '$holder' ([setro::relpath $lock]); not written"
        }
        after 100
    }
    puts -nonewline $f [pid]
    close $f
    set rc [catch {uplevel 1 $body} res opts]
    file delete -force $lock
    return -options $opts $res
}

# An output path must be writable before any work starts: an existing
# regular file (or, with kind dir, folder) we may write, or a new one whose
# nearest existing ancestor is a writable folder (no regular file on the way).
# The permission bits do not tell everything (root passes them; a read-only or
# special file system, a name too long, a link to nothing refuse the write
# itself), so the folder is also tried: the missing folders made, a probe file
# written in it, then both removed again. A step that fails here has written
# nothing and run no tool.
proc setro::writable {path what {kind file}} {
    set p [setro::relpath $path]
    set noun [expr {$kind eq "dir" ? "folder" : "file"}]
    if {[file exists $path]} {
        set ok [expr {$kind eq "dir" ? [file isdirectory $path] : [file isfile $path]}]
        if {!$ok || ![file writable $path]} {
            setro::die "$what '$p' is not a writable $noun"
        }
        if {$kind eq "file"} { return }
    }
    # Missing folders, innermost first; something there that does not exist is a link to nothing.
    set missing {}
    set d [expr {$kind eq "dir" ? $path : [file dirname $path]}]
    while {![file exists $d]} {
        if {![catch {file lstat $d st}]} {
            setro::die "$what '$p' cannot be written: [setro::relpath $d] is a link to nothing"
        }
        lappend missing $d
        set up [file dirname $d]
        if {$up eq $d} break
        set d $up
    }
    if {![file isdirectory $d]} {
        setro::die "$what '$p' cannot be written: [setro::relpath $d] is not a folder"
    }
    if {![file writable $d]} {
        setro::die "$what '$p' cannot be written: [setro::relpath $d] is not writable"
    }
    set made {}
    set doing ""
    set rc [catch {
        foreach m [lreverse $missing] {
            set doing "making [setro::relpath $m]"
            file mkdir $m
            lappend made $m
        }
        set dir [expr {$kind eq "dir" ? $path : [file dirname $path]}]
        set probe [file join $dir .setro_probe[pid]]
        set doing "writing a file in [setro::relpath $dir]"
        close [open $probe {WRONLY CREAT EXCL}]
        file delete $probe
    } err]
    # only the folders made here, and only while empty
    foreach m [lreverse $made] { catch {file delete $m} }
    if {$rc} {
        # Tcl's message names the path, then the system's reason after the last colon
        if {![regexp {:\s*([^:]+)$} $err -> why]} { set why $err }
        setro::die "$what '$p' cannot be written: $doing: [string trim $why]"
    }
}

proc setro::install_atomic {src dst} {
    file mkdir [file dirname $dst]
    set tmp $dst.tmp[pid]
    file copy -force $src $tmp
    file rename -force $tmp $dst
}

proc setro::readfile {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

# sha256 of a file's bytes, lowercase hex: the provenance of views and Liberty.
proc setro::sha256 {path} {
    if {[catch {exec sha256sum -b $path} out]} {
        setro::die "cannot hash $path: $out"
    }
    return [lindex $out 0]
}

# A path as shown in messages and files: relative to the repo when inside it.
proc setro::relpath {p} {
    set p [file normalize $p]
    set r $setro::root/
    if {[string first $r $p] == 0} { return [string range $p [string length $r] end] }
    return $p
}

# The provenance line views writes into its netlists:
#   * setro views: layout PATH sha256 HEX tech TECH
# Returns {layout PATH sha256 HEX tech TECH}, or {} if the netlist has none.
proc setro::provenance {netlist} {
    set f [open $netlist]
    set head [read $f 4096]
    close $f
    if {[regexp -line {^\* setro views: layout (.+) sha256 ([0-9a-f]{64}) tech (\S+)\s*$} $head -> p h t]} {
        return [dict create layout $p sha256 $h tech $t]
    }
    return {}
}

# Liberty-style boolean expressions (pin names, 0, 1, ! & | and parentheses;
# ! binds tightest, then &, then |, as in Liberty and as && || in expr) turned
# into a Tcl expr over the array v(PIN) of 0/1 values. Returns the expr text,
# or dies naming WHAT for a token or pin it does not know.
proc setro::bool_compile {text names what} {
    set code ""
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $text] {
        if {$tok in $names} {
            append code "\$v($tok)"
        } elseif {$tok in {0 1 ( )}} {
            append code $tok
        } elseif {$tok eq "!"} {
            append code "!"
        } elseif {$tok eq "&"} {
            append code "&&"
        } elseif {$tok eq "|"} {
            append code "||"
        } else {
            setro::die "$what '$text': '$tok' is neither one of the inputs ([join $names {, }]) nor ! & | ( ) 0 1"
        }
    }
    # a syntax check on one assignment
    foreach n $names { set v($n) 0 }
    if {$code eq "" || [catch {expr $code} r] || ![string is integer -strict $r]} {
        setro::die "$what '$text' is not a boolean expression"
    }
    return $code
}

# Value (0 or 1) of a compiled expression for VALUES, a dict PIN -> 0|1.
proc setro::bool_eval {code values} {
    array set v $values
    return [expr {[expr $code] ? 1 : 0}]
}
