* kupole leakage {cell}
{parameters}
.temp {temperature}
.include "{models}"
{netlist}
vdd vdd 0 {vdd}
vss vss 0 0
{input_sources}
xdut {ports} {cell}
cl {output} 0 {cload}
.options noinit {options}
.save i(vdd) v({output})
.end
