Open-loop gain of sensor_buffer, a design deck of our own and not a sign-off bench
* The loop is closed for DC by lfeedback, so the operating point is the one in unity gain, and the
* stimulus reaches inn through cstimulus. A = -V(out)/V(inn). The gain curve is also written to
* open_loop.data (MHz, dB, phase margin in degrees) for the cross-check with the probe.

.param supply = {vdd}

* Supply and input
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vcommon inp 0 dc {supply/2}

* Buffer and load
Xdut inp inn out vdd vss sensor_buffer
cload out 0 {cload}

* A starting guess for the operating point: without it ngspice's gmin stepping can drive RZ's
* voltage-dependent body out of range on some mismatch samples and report an error before it recovers
.nodeset v(out)={supply/2}

* DC feedback and AC stimulus
lfeedback out inn 1g
cstimulus stimulus inn 1
vstimulus stimulus 0 dc 0 ac 1

.control
set num_threads=1

ac dec 100 1 10g
let gain_open = -v(out)/v(inn)

* Measures in MHz
let megahertz = real(frequency)/1e6
setscale megahertz
let gain = db(gain_open)
let margin = 180 + 180/pi*cph(gain_open)

if real(gain_open[0]) > 0
  let dc_gain_db = gain[0]
  print dc_gain_db
  meas ac ugf_mhz when gain=0 fall=last
  meas ac phase_margin_deg find margin at=ugf_mhz
  set wr_singlescale
  set wr_vecnames
  wrdata open_loop.data gain margin
else
  echo "Error: the open-loop gain at 1 Hz is not positive"
end
.endc
.end
