Input offset of the sensor buffer open loop, a design deck of our own and not a sign-off bench
* inn is held at half the supply and inp is moved by bisection until the output sits at half the supply
* too. The offset is inn - inp there, the sign of offset.spice's out - inp in unity gain: a buffer whose
* output sits above its input in unity gain needs inp below inn to centre its output open loop.
.param supply = {vdd}
.csparam middle = {supply/2}

* Supply and inputs
Vdd vdd 0 {vdd}
Vinn inn 0 {supply/2}
Vdifference inp inn 0

* Buffer and load
Xdut inp inn out vdd 0 sensor_buffer
Cload out 0 5p

* A starting guess for the operating point: without it ngspice's gmin stepping can drive RZ's
* voltage-dependent body out of range on some mismatch samples and report an error before it recovers
.nodeset v(out)={supply/2}

.control
set num_threads=1

* The source is changed by alter and never by alterparam and reset, because a reset draws the
* mismatch sample afresh
let lower = -50m
let upper = 50m

* The output must sit below mid-supply at the lower end of the bracket and above it at the upper end
alter vdifference dc = $&lower
op
let above = v(out) gt middle
set point = $curplot
setplot const
let lower_above = {$point}.above
destroy $point
alter vdifference dc = $&upper
op
let above = v(out) gt middle
set point = $curplot
setplot const
let upper_above = {$point}.above
destroy $point

* 24 halvings leave the 100 mV bracket 6 nV wide, far below what the output resolves
if lower_above or (upper_above eq 0)
  echo "Error: the output does not cross mid-supply for inputs 50 mV either side of inn"
else
  repeat 24
    let trial = (lower + upper)/2
    alter vdifference dc = $&trial
    op
    let above = v(out) gt middle
    set point = $curplot
    setplot const
    let trial_above = {$point}.above
    destroy $point
    if trial_above
      let upper = trial
    else
      let lower = trial
    end
  end

  * Figures last, so that a deck cut short prints none
  let offset_open_mv = -1000*(lower + upper)/2
  print offset_open_mv
end
.endc
.end
