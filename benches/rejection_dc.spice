DC supply and common-mode rejection of sensor_buffer in unity gain, from the slopes of the output
* The second method for the psrr and cmrr benches: the output's slope against the supply, and against one
* DC shift of both inputs while the loop holds the DC point, each by a central difference over +-50 mV.
.param supply = {vdd}
.csparam low = {supply - 0.05}
.csparam high = {supply + 0.05}

* Supply, common mode and one shift of both inputs
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vcommon middle 0 dc {supply/2}
vshift shift 0 dc 0
eplus inp middle shift 0 1
eminus inn out shift 0 1

* Buffer and load
Xdut inp inn out vdd vss sensor_buffer
cload out 0 5p

* A starting guess for the operating point: without it ngspice's gmin stepping can drive RZ's
* voltage-dependent body out of range on some mismatch samples and report an error before it recovers
.nodeset v(out)={supply/2}

.control
set num_threads=1

* The output moves by microvolts, so the Newton steps must settle far below the default 1 uV
option reltol=1e-9 vntol=1e-12 abstol=1e-15

dc vsupply $&low $&high 0.05
let supply_slope = (v(out)[2] - v(out)[0])/0.1
print supply_slope
dc vshift -0.05 0.05 0.05
let common_slope = (v(out)[2] - v(out)[0])/0.1
print common_slope
.endc
.end
