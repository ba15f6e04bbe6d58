* kupole small-signal input capacitance {cell} {pin} at {level} V, side inputs {side}
.temp {temperature}
.include "{models}"
{netlist}
vdd vdd 0 {vdd}
vss vss 0 0
vin {pin} 0 dc {level} ac 1
{side_sources}
xdut {ports} {cell}
cl {output} 0 {cload}
.options noinit {options}
.save i(vin)
.end
