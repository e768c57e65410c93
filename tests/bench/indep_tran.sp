* indep bench: one slew/load point of {cell} at {corner}; A rises at t1, falls at t2.
* The input is a B-source built from time: two clamped linear ramps, no PWL
* source and no breakpoints; the max step is fixed so every edge is resolved.
.lib {models} {section}
.include {netlist}
.temp {temp}
* gear: the extracted caps between A, VDD and VSS tie ideal sources together,
* and trapezoidal integration leaves an undamped +-step ringing in their currents
.options method=gear
Vdd vdd 0 {vdd}
Vss vss 0 0
Bin a 0 V = {vdd}*(min(max((time-{t1})/{tr_rise},0),1) - min(max((time-{t2})/{tr_fall},0),1))
Xdut {ports} {cell}
Cload y 0 {cload}
.control
tran {step} {tstop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata {out} v(a) v(y) i(vdd) i(bin)
.endc
.end
