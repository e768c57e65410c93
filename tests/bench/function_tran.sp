* function gate: bit pattern into {cell} at {corner}; Y written for sampling.
.lib {models} {section}
.include {netlist}
.temp {temp}
.options method=gear
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin a 0 PWL({pwl})
Xdut {ports} {cell}
Cload y 0 {cload}
.control
tran {step} {tstop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata {out} v(a) v(y)
.endc
.end
