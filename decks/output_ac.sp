* kupole output capacitance {cell}, inputs {inputs}: the output held at a level with a small-signal source
.param level={level}
.temp {temperature}
.include "{models}"
{netlist}
vdd vdd 0 {vdd}
vss vss 0 0
{input_sources}
xdut {ports} {cell}
vforce {output} 0 dc {{level}} ac 1
.options noinit {options}
.save i(vforce)
.end
