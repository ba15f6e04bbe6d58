* kupole forced output {cell} {pin} {input_edge}, side inputs {side}: the output held by vforce
* from the cell's own level, moved toward mid-rail and then to the target before the input edge
.param slew={slew} level={level} own={own} detour={detour} lead={lead}
.temp {temperature}
.include "{models}"
{netlist}
vdd vdd 0 {vdd}
vss vss 0 0
vin {pin} 0 pwl(0 {v_start} {{lead}} {v_start} {{lead+slew/{ramp_share}}} {v_end})
{side_sources}
xdut {ports} {cell}
vforce {output} 0 pwl(0 {{own}} {{lead*{ramp_end}/2}} {{detour}} {{lead*{ramp_end}}} {{level}})
.options noinit {options}
.save v({pin}) i(vforce)
.end
