Common-mode rejection of sensor_buffer in unity gain, from one AC source in series with both inputs
* The loop holds the DC point while both inputs move by vac, so out = A_cm*vac/(1 + A_dm - A_cm/2),
* the inverse of the CMRR to within 1/A_dm.
.param supply = {vdd}

* Supply, common mode and the two series sources of one AC signal
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vcommon middle 0 dc {supply/2}
vplus inp middle dc 0 ac 1
vminus inn out dc 0 ac 1

* Buffer and load
Xdut inp inn out vdd vss sensor_buffer
cload out 0 5p

* A starting guess for the operating point: without it ngspice's gmin stepping can drive RZ's
* voltage-dependent body out of range on some mismatch samples and report an error before it recovers
.nodeset v(out)={supply/2}

.control
set num_threads=1
op
ac dec 20 1 100meg

* Rejection in dB, from the unit common-mode signal to out
let rejection = -db(v(out))
meas ac cmrr_dc_db find rejection at=10
meas ac cmrr_10khz_db find rejection at=10k
.endc
.end
