Input g_m of classab_buffer over its rail-to-rail common mode, from the loop gain at 100 kHz
* Tian's probe as in ab_loop.spice, at eleven common modes from 0.1 V to 0.1 V below the supply. The rails
* are left out because a follower's output cannot reach them, so no use of the buffer puts its inputs there.
* In the Miller integrator region the loop gain is g_m,in/(2 pi f C_C), so |T(100 kHz)| times 100 kHz is in
* proportion to the two input pairs' summed g_m.
*
* A DC source in the feedback path holds the output at half the supply while the inputs move. As a plain
* follower the output would sit 0.1 V from a rail at the end points, where the output stage's own gain
* falls and pulls the 100 kHz loop gain down with it (by a quarter at 1.7 V on a first class-AB cut at tt).
.param supply = {vdd}
.csparam top = {supply}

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

* Probe, both injections at out, and the level shift from out to inn, which carries no AC
vinject out probe dc 0 ac 1
iinject 0 out dc 0 ac 0
vshift inn probe dc 0

.control
set num_threads=1

* At the default gmin of 1e-12 S, gmin stepping drove RZ's voltage-dependent body out of range at fs and
* stopped the run with an error. 1e-10 S (0.2 nA at the supply) lets it converge at every corner.
option gmin=1e-10

* Common modes
let points = 11
let first = 0.1
let pitch = (top - 0.2)/(points - 1)
let gbw = vector(points)
let error_mv = vector(points)
let point = 0

while point < points
  let level = first + point*pitch
  alter @vcommon[dc] = level
  alter @vshift[dc] = level - top/2
  op
  let error_mv[point] = 1000*(v(inn) - v(inp))

  * Voltage injection, then current injection
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac lin 1 100k 100k
  set voltage_run = $curplot
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac lin 1 100k 100k

  * Tian's formula as in ab_loop.spice, and the product in MHz
  let v1 = {$voltage_run}.out
  let i1 = {$voltage_run}.vinject#branch
  let v2 = v(out)
  let i2 = i(vinject)
  let ratio = 2*(i1*v2 - v1*i2) + v1 + i2
  let tloop = ratio/(1 - ratio)
  let gbw[point] = 0.1*mag(tloop)
  let point = point + 1
end

* Each point's product. A point where the loop leaves its inputs more than 10 mV apart, so that the output
* is more than 10 mV from where it should be, is named and leaves the spread unprinted.
let followed = 1
let point = 0
foreach label 01 02 03 04 05 06 07 08 09 10 11
  if abs(error_mv[point]) gt 10
    let followed = 0
    let level = first + point*pitch
    let miss = error_mv[point]
    echo "Error: at point $label, $&level V, the inputs are $&miss mV apart"
  else
    let gbw_{$label}_mhz = gbw[point]
    print gbw_{$label}_mhz
  end
  let point = point + 1
end

* Spread over the common mode
if followed
  let gbw_min_mhz = vecmin(gbw)
  let gbw_max_mhz = vecmax(gbw)
  let gbw_mid_mhz = gbw[5]
  let gm_spread_pct = 100*(gbw_max_mhz/gbw_min_mhz - 1)
  print gbw_min_mhz gbw_max_mhz gbw_mid_mhz gm_spread_pct
end
.endc
.end
