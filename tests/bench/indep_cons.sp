* indep bench: {n} timing-check tries of {cell} at {corner} ({what}), one instance
* each: the constrained input and its related input on PWL sources (breakpoints
* at every ramp corner, so an edge sits exactly where the try puts it), side
* inputs on the supply or ground, every output loaded and written.
.lib {models} {section}
.include {netlist}
.temp {temp}
* gear, as in the arc decks: no undamped ringing on the ideal sources
.options method=gear
Vss vss 0 0
* the supply through 10 mohm (a few uV at these currents): on an ideal source's
* node the solver once failed (timestep too small on its branch) at a PWL corner
Vdd vdd0 0 {vdd}
Rdd vdd0 vdd 0.01
{instances}
.control
{run}
set wr_singlescale
set wr_vecnames
wrdata {out} {vectors}
.endc
.end
