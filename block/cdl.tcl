# LVS schematic of the routed block: write_cdl with the fillers, pin order
# from the kit's and our CDL (SETRO_CDL_MASTERS).  ORFS's own cdl.tcl drops
# the fillers, and `make lvs` is not set up on this platform.
read_db $env(SETRO_ODB)
write_cdl -include_fillers -masters $env(SETRO_CDL_MASTERS) $env(SETRO_CDL_OUT)
