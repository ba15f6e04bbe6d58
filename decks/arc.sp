* kupole arc {cell} {pin} {input_edge}, side inputs {side}
.param slew={slew} cload={cload}
.temp {temperature}
.include "{models}"
{netlist}
vdd vdd 0 {vdd}
vss vss 0 0
vin {pin} 0 pwl(0 {v_start} {{slew/{ramp_share}}} {v_end})
{side_sources}
xdut {ports} {cell}
cl {output} 0 {{cload}}
.options noinit {options}
.save v({pin}) v({output}) i(vdd) i(vin)
.end
