Loop gain of a block with out fed back to inn through a divider, by Tian's probe at the divider's output
* A design deck of ours, not signed off; ondel.feedback puts the block's name on the Xdut line.
* The divider is an ideal transformer: edivider sets v(fb) - v(reference) = feedback*(v(out) - v(reference))
* and fdivider draws feedback times fb's current from out, so at feedback = 1 it is a wire and the deck
* reads what benches/loop.spice reads. Its mid-supply reference keeps out at half the supply.
* M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for small-signal stability",
* IEEE Circuits and Devices Magazine, vol. 17, no. 1, 2001.

.param supply = {vdd}

* Supply and input
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vcommon inp 0 dc {supply/2}
vreference reference 0 dc {supply/2}

* Block and load
Xdut inp inn out vdd vss sensor_buffer
cload out 0 {cload}

* See benches/loop.spice
.nodeset v(out)={supply/2}

* Divider
edivider divided reference out reference {feedback}
vsense divided fb dc 0
fdivider out reference vsense {feedback}

* Probe, both injections at the divider's output
vinject fb inn dc 0 ac 1
iinject 0 fb dc 0 ac 0

.control
set num_threads=1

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

* Tian's formula, with v = V(fb) and i = I(vinject) of each run; ratio is T/(1+T)
let v1 = {$voltage_run}.fb
let i1 = {$voltage_run}.vinject#branch
let v2 = v(fb)
let i2 = i(vinject)
let ratio = 2*(i1*v2 - v1*i2) + v1 + i2
let tloop = ratio/(1 - ratio)

* Measures in MHz
let megahertz = real(frequency)/1e6
setscale megahertz
let gain = db(tloop)
let margin = 180 + 180/pi*cph(tloop)

if real(tloop[0]) > 0
  let dc_gain_db = gain[0]
  print dc_gain_db
  meas ac ugf_mhz when gain=0 fall=last
  meas ac phase_margin_deg find margin at=ugf_mhz
else
  echo "Error: the loop gain at 1 Hz is not positive"
end
.endc
.end
