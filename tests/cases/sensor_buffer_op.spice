Operating point of sensor_buffer in unity gain at half the supply and at both extremes of the step
* Read by tests/test_operating.py. The step's extremes are half the supply less and
* plus 0.25 V, as in benches/step.spice.
.param supply = {vdd}
.csparam low = {supply/2-0.25}
.csparam high = {supply/2+0.25}

* Supply, input and load
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vinput inp 0 dc {supply/2}
Xdut inp out out vdd vss sensor_buffer
cload out 0 5p

.control
set num_threads=1

* Half the supply
op
let supply_current_ua = -i(vsupply)*1e6
let tail_v = v(xdut.tail)
let mirror_v = v(xdut.mirror)
let first_v = v(xdut.first)
let ncore_v = v(xdut.ncore)
let pbias_v = v(xdut.pbias)
let nsrc_v = v(xdut.nsrc)
let mb1_id = @m.xdut.xmb1.msky130_fd_pr__nfet_01v8[id]
let mb2_id = @m.xdut.xmb2.msky130_fd_pr__nfet_01v8[id]
print supply_current_ua tail_v mirror_v first_v ncore_v pbias_v nsrc_v mb1_id mb2_id

* Low extreme
alter vinput dc = low
op
let low_tail_v = v(xdut.tail)
let low_out_v = v(out)
print low_tail_v low_out_v

* High extreme
alter vinput dc = high
op
let high_tail_v = v(xdut.tail)
let high_mirror_v = v(xdut.mirror)
let high_first_v = v(xdut.first)
let high_out_v = v(out)
print high_tail_v high_mirror_v high_first_v high_out_v
.endc
.end
