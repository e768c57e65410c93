# Characterization grid of every Liberty file in lib/: what `char` simulates and
# what each table, template and limit of the Liberty must claim. Read by
# tcl/char.tcl and, as data, by the independent bench (tests/bench/indep.py).
# A subset of the kit's TIMING_DELAY_7x7ds1 indices.
set grid(slews) {0.0186 0.0966 0.3294 1.263}   ;# input transition, ns, 20-80 %
set grid(loads) {0.001 0.0234 0.0648 0.18}     ;# output load, pF
# Internal energy window: supply energy is counted from the start of the input
# ramp over ramp + A + B x load (ns, ns/pF). An edge leaves stack nodes
# creeping up below threshold for nanoseconds, so the energy depends on the
# window; char and the independent bench both take it from here.
set grid(energy_window) {0.6 40}
