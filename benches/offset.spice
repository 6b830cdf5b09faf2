Input offset of the sensor buffer in unity gain
.param supply = {vdd}

Vdd vdd 0 {vdd}
Vinp inp 0 {supply/2}
Xdut inp out out vdd 0 sensor_buffer
Cload out 0 5p

* A starting guess for the operating point: without it ngspice's gmin stepping can drive RZ's
* voltage-dependent body out of range on some mismatch samples and report an error before it recovers
.nodeset v(out)={supply/2}

.control
set num_threads=1
op
let offset_mv = 1000*(v(out) - v(inp))
print offset_mv
.endc
