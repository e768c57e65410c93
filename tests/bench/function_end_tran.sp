* function gate, TEL end: {cell} at {corner}, one datum per cycle; inputs and outputs written for sampling.
.lib {models} {section}
.include {netlist}
.temp {temp}
.options method=gear
* 10 mOhm in each supply (and in each input source, see TEL_END_RIN): an
* ideal source straight on a node can stop the transient ("timestep too
* small ... vdd#branch", vss#branch on a latch whose state turns while its
* input rails rise)
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 10m
Vss vss_s 0 0
Rss vss_s vss 10m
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
