Resistor divider for the bench runner's own tests, written by hand
* 3 kOhm over 1 kOhm from the supply, so mid sits at a quarter of {vdd}

vsupply top 0 dc {vdd}
Xdivider top mid 0 divider

.control
set num_threads=1
op
let mid_v = v(mid)
print mid_v
.endc
.end
