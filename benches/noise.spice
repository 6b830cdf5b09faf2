Input-referred noise of sensor_buffer in unity gain
.param supply = {vdd}

* Supply and input
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vinput inp 0 dc {supply/2} ac 1

* Buffer and load
Xdut inp out out vdd vss sensor_buffer
cload out 0 5p

* A starting guess for the operating point: without it ngspice's gmin stepping can drive RZ's
* voltage-dependent body out of range on some mismatch samples and report an error before it recovers
.nodeset v(out)={supply/2}

.control
set num_threads=1
op
noise v(out) vinput dec 20 10 1meg

* Spectral densities in nV/rtHz
* ngspice measures no noise plot, so each density is read between its two neighbouring points, linear in log f
setplot noise1
let density = inoise_spectrum*1e9
let hertz = real(frequency)
let index = vector(length(hertz))
let lower = vecmax((hertz le 1e3)*index)
let upper = lower + 1
let share = ln(1e3/hertz[lower])/ln(hertz[upper]/hertz[lower])
let en_1khz_nv = density[lower] + share*(density[upper] - density[lower])
let lower = vecmax((hertz le 1e5)*index)
let upper = lower + 1
let share = ln(1e5/hertz[lower])/ln(hertz[upper]/hertz[lower])
let en_100khz_nv = density[lower] + share*(density[upper] - density[lower])
print en_1khz_nv en_100khz_nv

* Noise from 10 Hz to 1 MHz in uV
setplot noise2
let noise_uv = inoise_total*1e6
print noise_uv
.endc
.end
