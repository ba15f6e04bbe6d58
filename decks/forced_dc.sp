* kupole output forced {cell}, inputs {inputs}
.param level={level}
.temp {temperature}
.include "{models}"
{netlist}
vdd vdd 0 {vdd}
vss vss 0 0
{input_sources}
xdut {ports} {cell}
vforce {output} 0 {{level}}
.options noinit {options}
.save i(vforce)
.end
