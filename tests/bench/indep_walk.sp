* indep bench: DC states of the state cell {cell} at {corner}, one instance each
* with its own supply. Each instance starts at a vector that sets or resets the
* state (one DC solution), then its inputs walk, one at a time, to the vector of
* the state: a DC sweep of the walk variable s, each point solved from the last,
* so a holding cell keeps the state it was given. The last point is the state.
.lib {models} {section}
.include {netlist}
.temp {temp}
Vss vss 0 0
Vs s 0 0
{instances}
.control
dc Vs 0 {length} {step}
set wr_singlescale
set wr_vecnames
wrdata {out} {vectors}
.endc
.end
