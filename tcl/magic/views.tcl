# Runs inside Magic (batch, kit magicrc), in the run folder, with the cell's
# .mag copied beside it. Writes <cell>.gds, <cell>.lef, <cell>.spice (LVS,
# devices only) and <cell>.pex.spice (parasitic C, cthresh 0 rthresh 0).
set cell $::env(SETRO_CELL)
# Repeatable GDS (no time stamps or random names between runs).
catch {random seed 1}
gds datestamp 0
load $cell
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

gds write $cell.gds
lef write $cell.lef
puts "setro-views: done"
quit -noprompt
