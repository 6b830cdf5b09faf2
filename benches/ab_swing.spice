Output swing of classab_buffer in unity gain into 10 kOhm at half the supply, at 1% gain loss
* The input steps by 5 mV every 20 us, from half the supply down to 0 V in one run and up to the supply in
* the next, and the output is read at the end of each step, once settled. A .dc sweep is avoided because
* under the kit's HSPICE compatibility mode ngspice solves every .dc point from scratch. On a class-AB cell
* that is slow, and on the way it can overflow the poly resistor's body, an error that voids the run. The
* settled steps agree with a .dc sweep to 1 uV.
.param supply = {vdd}
.csparam stop = {supply/2/5m*20u}

* Supply, the load's return, and the input in steps about half the supply
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vmiddle middle 0 dc {supply/2}
vdirection direction 0 dc 0
binput inp middle V = v(direction)*5m*(floor(time/20u) + min(max((time/20u - floor(time/20u) - 0.4)/0.2, 0), 1))

* Buffer and load
Xdut inp out out vdd vss classab_buffer
rload out middle 10k
cload out 0 5p

* A starting guess for the operating point at out and the output pair's gates, since the class-AB output
* has the sensor buffer's voltage-dependent RZ body on each of its two Miller paths. Without the gates the
* g_m sweep stopped with RZ's body out of range at fs.
.nodeset v(out)={supply/2} v(xdut.pg)={supply-0.65} v(xdut.ng)=0.65

.control
set num_threads=1

* At the default gmin of 1e-12 S, gmin stepping drove RZ's voltage-dependent body out of range at fs and
* stopped the run with an error. 1e-10 S (0.2 nA at the supply) lets it converge at every corner.
option gmin=1e-10

* The gain is the chord between neighbouring steps, so there is no fitted derivative to misbehave at the
* sweep's ends. The settled output is good to well under 1 uV, under 2e-4 of gain over a 5 mV chord, so
* noise cannot move the 0.99 crossing. Each end is the first chord below 0.99 going out from mid-supply,
* so a gain that recovers further out does not count, and its output is interpolated between the
* midpoints of that chord and the one before it.
foreach direction -1 1
  alter @vdirection[dc] = $direction
  tran 20u $&stop 0 1u
  linearize
  let vin = v(inp)
  let vout = v(out)
  let chords = length(vin) - 1
  let gain = (vout[1,chords] - vout[0,chords-1])/(vin[1,chords] - vin[0,chords-1])
  let centre = (vout[1,chords] + vout[0,chords-1])/2
  let index = vector(chords)
  let below = gain lt 0.99
  let k = vecmin(below*index + (1 - below)*chords)
  let first_gain = gain[0]
  let first_in = vin[1]
  let first_out = vout[1]

  * The output where the gain crosses 0.99, or at the sweep's end if it never does
  if k eq chords
    let edge = vout[chords]
  else
    if k eq 0
      let edge = vout[0]
    else
      let edge = centre[k-1] + (0.99 - gain[k-1])/(gain[k] - gain[k-1])*(centre[k] - centre[k-1])
    end
  end
  if $direction lt 0
    set down_run = $curplot
  else
    set up_run = $curplot
  end
end

* Gain across the two steps either side of mid-supply
let mid_gain = ({$up_run}.first_out - {$down_run}.first_out)/({$up_run}.first_in - {$down_run}.first_in)
print mid_gain

* Swing, where the gain holds from mid-supply
let down_gain = {$down_run}.first_gain
let up_gain = {$up_run}.first_gain
if (down_gain ge 0.99) and (up_gain ge 0.99)
  let swing_low_v = {$down_run}.edge
  let swing_high_v = {$up_run}.edge
  let swing_v = swing_high_v - swing_low_v
  print swing_v swing_low_v swing_high_v
else
  echo "Error: the gain is below 0.99 within 5 mV of mid-supply, so the output has no swing"
end
.endc
.end
