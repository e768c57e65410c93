* function gate, TEL: rail pairs of {cell} at {corner}, one datum per cycle; outputs written for sampling.
.lib {models} {section}
.include {netlist}
.temp {temp}
.options method=gear
* 10 mOhm in the supply: an ideal source straight on the rails can stop the
* transient ("timestep too small ... vdd#branch")
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 10m
Vss vss 0 0
{sources}
Xdut {ports} {cell}
{loads}
.control
tran {step} {tstop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata {out} {vectors}
.endc
.end
