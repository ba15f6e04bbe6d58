* kupole ECSM playback {cell} {pin} {output_edge}, {when}
.param slew={slew} cload={cload} tail={tail} {crossings}
vin in 0 pwl(0 {v_start} {{slew/{ramp_share}}} {v_end})
vout out 0 pwl(0 {out_start} {waveform})
cl out 0 {{cload}}
.options noinit {options}
.save v(in) v(out)
.end
