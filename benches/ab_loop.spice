Loop gain of classab_buffer in unity gain, by Tian's probe between out and inn
* M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for small-signal stability",
* IEEE Circuits and Devices Magazine, vol. 17, no. 1, 2001. Run 1 injects a voltage in series with
* the loop, run 2 a current into out, and the two give the loop gain T with the loading on both
* sides of the break and any reverse transmission counted. The phase of T is continuous from 1 Hz.

.param supply = {vdd}

* Supply and input
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vcommon inp 0 dc {supply/2}

* Buffer and load
Xdut inp inn out vdd vss classab_buffer
cload out 0 5p

* A starting guess for the operating point at out and the output pair's gates, since the class-AB output
* has the sensor buffer's voltage-dependent RZ body on each of its two Miller paths. Without the gates the
* g_m sweep stopped with RZ's body out of range at fs.
.nodeset v(out)={supply/2} v(xdut.pg)={supply-0.65} v(xdut.ng)=0.65

* Probe, both injections at out
vinject out inn dc 0 ac 1
iinject 0 out dc 0 ac 0

.control
set num_threads=1

* At the default gmin of 1e-12 S, gmin stepping drove RZ's voltage-dependent body out of range at fs and
* stopped the run with an error. 1e-10 S (0.2 nA at the supply) lets it converge at every corner.
option gmin=1e-10

op
let supply_current_ua = -i(vsupply)*1e6
print supply_current_ua

* Voltage injection
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
ac dec 100 1 10g
set voltage_run = $curplot

* Current injection
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 100 1 10g

* Tian's formula, with v = V(out) and i = I(vinject) of each run; ratio is T/(1+T)
let v1 = {$voltage_run}.out
let i1 = {$voltage_run}.vinject#branch
let v2 = v(out)
let i2 = i(vinject)
let ratio = 2*(i1*v2 - v1*i2) + v1 + i2
let tloop = ratio/(1 - ratio)

* Measures in MHz
let megahertz = real(frequency)/1e6
setscale megahertz
let gain = db(tloop)
let margin = 180 + 180/pi*cph(tloop)

* A loop gain that is not positive at 1 Hz is positive feedback, and its phase has no meaning.
if real(tloop[0]) > 0
  let dc_gain_db = gain[0]
  print dc_gain_db
  * The last fall through 0 dB, so a loop that crosses more than once is judged at its highest crossover.
  * A loop that never crosses leaves ugf_mhz failed, and the margin with it.
  meas ac ugf_mhz when gain=0 fall=last
  meas ac phase_margin_deg find margin at=ugf_mhz
else
  echo "Error: the loop gain at 1 Hz is not positive"
end
.endc
.end
