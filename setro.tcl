#!/usr/bin/env tclsh
# SETRO toolkit entry: tclsh setro.tcl STEP ARGS...
# Each step is one Tcl file in tcl/ that defines proc setro::step_<name>.
set here [file dirname [file normalize [info script]]]
source [file join $here tcl common.tcl]

set steps {
    views    "views CELL \[-mag F\] \[-outdir D\]  GDS, LEF, LVS and parasitic SPICE, Verilog stub
  views -kit KITCELL \[-outdir D\]   a kit cell from the kit GDS, extracted the same way"
    char     "char CELL -corner C -temp T       ngspice characterization, Liberty"
    leak     "leak CELL\[:NETLIST\] -mf 1,2,3,4 \[-corner C\] \[-temp T\] \[-teval PS\]  energy per cycle, NED, NSD, rail skew
  leak CELL:NETLIST ...               the same for a kit netlist of the cell's spec (the references)"
    template "template \[-check\]                 measure the kit's row rules into template.tcl"
    kit      "kit                               check the kit at PDK_ROOT"
}

proc usage {} {
    global steps
    puts stderr "usage: tclsh setro.tcl STEP ARGS..."
    foreach {n text} $steps { puts stderr "  $text" }
    exit 2
}

if {[llength $argv] < 1} usage
set step [lindex $argv 0]
if {![dict exists $steps $step]} {
    puts stderr "setro: error: unknown step '$step'"
    usage
}
source [file join $here tcl $step.tcl]
setro::step_$step {*}[lrange $argv 1 end]
