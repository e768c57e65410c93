# Runs inside Magic (batch, kit magicrc), in the run folder, with the cell's
# .mag copied beside it. Writes <cell>.gds, <cell>.lef, <cell>.spice (LVS,
# devices only) and <cell>.pex.spice (parasitic C, cthresh 0 rthresh 0).
set cell $::env(SETRO_CELL)
# Repeatable GDS (no time stamps or random names between runs).
catch {random seed 1}
gds datestamp 0
load $cell
select top cell

# Magic's own DRC must be clean before anything is written; KLayout is the
# sign-off, but a Magic error here means a broken .mag.
drc catchup
drc check
drc catchup
set n [drc list count total]
if {$n > 0} {
    puts "setro-views: magic drc: $n errors"
    puts [drc listall why]
    quit -noprompt
}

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

gds write $cell.gds
lef write $cell.lef
puts "setro-views: done"
quit -noprompt
