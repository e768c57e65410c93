# Runs inside Magic (batch, kit magicrc), in the run folder. One script for
# our cells and for kit cells, so both are extracted alike; only the loading
# differs:
#   SETRO_CELL  the cell to load
#   SETRO_GDS   empty: load <cell>.mag copied beside this run (our cell);
#               else a kit GDS library to read the cell from (kit peer)
# Writes <cell>.pex.spice (parasitic C, cthresh 0 rthresh 0) and <cell>.spice
# (LVS, devices only); for our cells also <cell>.gds and <cell>.lef.
# Lines starting "setro-views:" are read by tcl/views.tcl.
set cell $::env(SETRO_CELL)
set gdsin [expr {[info exists ::env(SETRO_GDS)] ? $::env(SETRO_GDS) : ""}]
# Repeatable GDS (no random names between runs; the access time stamps
# Magic still writes are fixed afterwards by tcl/views.tcl).
catch {random seed 1}
gds datestamp 0

if {$gdsin ne ""} {
    gds read $gdsin
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        puts "setro-views: error: no cell $cell in $gdsin"
        quit -noprompt
    }
}
if {$gdsin eq ""} {
    # The layout's own tech line: without the other kit's tech file Magic keeps
    # ihp-sg13g2 and loads the layout as an empty cell, so [tech name] alone
    # would pass it.
    set f [open $cell.mag]
    set head [read $f 4096]
    close $f
    if {![regexp -line {^tech\s+(\S+)\s*$} $head -> magtech]} { set magtech "(no tech line)" }
    if {$magtech ne "ihp-sg13g2"} {
        puts "setro-views: error: $cell.mag is drawn for technology $magtech, not ihp-sg13g2"
        quit -noprompt
    }
}
load $cell
# A .mag drawn for another process makes Magic load that kit's technology.
set tech [tech name]
puts "setro-views: tech $tech"
if {$tech ne "ihp-sg13g2"} {
    puts "setro-views: error: $cell loaded with technology $tech, not ihp-sg13g2"
    quit -noprompt
}
select top cell

# Magic's DRC count is logged for the designer; the sign-off DRC is the
# kit's KLayout deck (checks/drc.py), which also sees what Magic cannot.
drc catchup
drc check
drc catchup
puts "setro-views: magic drc errors: [drc list count total]"

# Parasitic netlist first, in the default style: every coupling and ground
# capacitance kept. (Extracting again after a style change rescales the
# capacitances of this Magic build, so this one comes first.)
extract style ngspice()
extract all
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o $cell.pex.spice

# LVS netlist: devices and connectivity only.
extract style ngspice(lvs)
extract all
ext2spice lvs
ext2spice -o $cell.spice

# A kit cell has its own GDS and LEF in the kit.
if {$gdsin eq ""} {
    gds write $cell.gds
    lef write $cell.lef
}
puts "setro-views: done"
quit -noprompt
