# Timing spec of the setro_block test block: the one place for its
# constraints.  constraint.sdc, config.mk and the block checks read it;
# checks/block_spec.py compares it with what the flow used (relative
# tolerance 0.1 %, fixed in the check).
# Units: ns and pF (the kit Liberty units).
# max_capacitance: the largest load of our Liberty's tables (lib/grid.tcl), so
# no pin has a tighter Liberty limit and it is the limit in force everywhere.
# threads: the flow's threads (placement and routing), fixed so the routed block,
# which a thread count may move, is the same on every machine whatever NUM_CORES
# is; the block's DRC deck takes NUM_CORES (its marker counts do not move).
return {
    design setro_block
    threads 2
    clock {
        name   clk
        port   clk
        period 5.0
    }
    input_delay  1.0
    output_delay 1.0
    derate {
        early 0.95
        late  1.05
    }
    max_transition  1.0
    max_capacitance 0.18
    corners {
        typ {
            liberty {kit sg13g2_stdcell_typ_1p20V_25C.lib cell setro_typ_1p20V_27C.lib}
            rc      setRC.tcl
            rcx     {rules rcx_patterns.rules model 0}
        }
        slow {
            liberty {kit sg13g2_stdcell_slow_1p08V_125C.lib cell setro_slow_1p08V_125C.lib}
            rc      setRC.tcl
            rcx     {rules rcx_patterns.rules model 0}
        }
    }
}
