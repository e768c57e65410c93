* indep bench: {n} slew points of {cell} arc {arc} at {corner}, one instance each
* with its own supply, input and load; each input rises at t1 and falls at its own
* t2. The input is a B-source built from time: two clamped linear ramps, no PWL
* source and no breakpoints; the max step is fixed while an edge goes through
* and coarse in the settle between (Vcomb's breakpoints bound its steps there).
* Side inputs sit on hi (Vhi) or vss, apart from the instances' supplies.
.lib {models} {section}
.include {netlist}
.temp {temp}
* gear: the extracted caps between A, VDD and VSS tie ideal sources together,
* and trapezoidal integration leaves an undamped +-step ringing in their currents
.options method=gear
Vss vss 0 0
{instances}
{comb}
.control
save {vectors}
{run}
set wr_singlescale
set wr_vecnames
wrdata {out} {vectors}
.endc
.end
