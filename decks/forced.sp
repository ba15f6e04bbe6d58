* kupole forced output {cell} {pin} {input_edge}, side inputs {side}: the output held by vforce through a
* switch that closes after the operating point of the free output, at the cell's own level; vforce then
* moves toward mid-rail and to the target before the input edge
.param slew={slew} level={level} own={own} detour={detour} lead={lead}
.temp {temperature}
.include "{models}"
{netlist}
vdd vdd 0 {vdd}
vss vss 0 0
vin {pin} 0 pwl(0 {v_start} {{lead}} {v_start} {{lead+slew/{ramp_share}}} {v_end})
{side_sources}
xdut {ports} {cell}
vclose close 0 pwl(0 0 {{lead*{closing}}} 1)
sforce {output} held close 0 closing
.model closing sw vt=0.5 vh=0 ron={on} roff={off}
vforce held 0 pwl(0 {{own}} {{lead*{closing}}} {{own}} {{lead*({closing}+{ramp_end})/2}} {{detour}} {{lead*{ramp_end}}} {{level}})
.options noinit {options}
.save v({pin}) i(vforce)
.end
