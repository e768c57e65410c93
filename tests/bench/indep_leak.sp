* indep bench: DC states of {cell} at {corner}: every input combination in turn,
* output levels and the current drawn from VDD.
.lib {models} {section}
.include {netlist}
.temp {temp}
Vdd vdd 0 {vdd}
Vss vss 0 0
{sources}
Xdut {ports} {cell}
.control
{states}
.endc
.end
