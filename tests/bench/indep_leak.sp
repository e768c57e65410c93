* indep bench: static power of {cell} at {corner}, input low then high.
.lib {models} {section}
.include {netlist}
.temp {temp}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin a 0 0
Xdut {ports} {cell}
.control
op
echo "STATE $&v(a) $&v(y) $&i(vdd) $&i(vin)"
alter vin dc = {vdd}
op
echo "STATE $&v(a) $&v(y) $&i(vdd) $&i(vin)"
.endc
.end
