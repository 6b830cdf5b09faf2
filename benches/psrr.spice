Supply rejection of sensor_buffer in unity gain, from an AC source on vdd to out
* In unity gain the output follows the supply by A_dd/(1 + A_dm), the inverse of the PSRR.
.param supply = {vdd}

* Supply with the AC source, and the input at half the supply
vsupply vdd 0 dc {vdd} ac 1
vground vss 0 dc 0
vcommon inp 0 dc {supply/2}

* Buffer and load
Xdut inp out out vdd vss sensor_buffer
cload out 0 5p

* A starting guess for the operating point: without it ngspice's gmin stepping can drive RZ's
* voltage-dependent body out of range on some mismatch samples and report an error before it recovers
.nodeset v(out)={supply/2}

.control
set num_threads=1
op
ac dec 20 1 100meg

* Rejection in dB, from the supply's unit source to out
let rejection = -db(v(out))
meas ac psrr_dc_db find rejection at=10
meas ac psrr_10khz_db find rejection at=10k
meas ac psrr_1mhz_db find rejection at=1meg
.endc
.end
