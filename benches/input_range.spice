Input common-mode range of the sensor buffer at 10 mV of follower error, unity gain into 5 pF
* The input is stepped by 5 mV from half the supply, down to 0 V and then up to the supply, with an
* operating point at every step. A .dc sweep is avoided because under the kit's HSPICE compatibility
* mode ngspice falls back to gmin stepping at about half the .dc points, and at tt that drove RZ's
* voltage-dependent body out of range. A transient that steps the input, as the class-AB swing bench
* does, is not DC near the low end. There the tail is starved and the first stage settles over
* milliseconds, so the end moved by 130 mV between 20 us and 10 ms per step.
.param supply = {vdd}
.param level = {supply/2}
.csparam middle = {supply/2}
.csparam top = {supply}

* Supply and input
Vdd vdd 0 {vdd}
Vinp inp 0 {level}

* Buffer and load
Xdut inp out out vdd 0 sensor_buffer
Cload out 0 5p

* A starting guess for the operating point at the input's own level: with the output guessed at
* mid-supply instead, ngspice's gmin stepping drove RZ's voltage-dependent body out of range at sf and fs
* and reported an error before it recovered
.nodeset v(out)={level}

.control
set num_threads=1

* Each end is the first step going out from mid-supply whose error is above 10 mV, so an error that
* falls again further out does not count (near 0 V the output sits on the ground rail and the error
* shrinks with the input). The input at 10 mV is interpolated between that step and the one before,
* and an error that stays within 10 mV up to a rail puts the end on the rail. Over 5 mV the
* interpolation is within 0.2 mV of steps of 1 mV.
*
* At the default reltol of 1e-3, out - in near the high end came out up to 0.5 mV off its settled value,
* by an amount that depended on the starting guess. At 1e-6 it agrees with a settled transient to a
* microvolt. The option is set again after every reset, which restores the deck's own.
let mid_over = 0
foreach direction -1 1
  let k = 0
  let going = 1
  while going
    let applied = middle + $direction*k*5m
    if applied lt 0
      let applied = 0
    end
    if applied gt top
      let applied = top
    end
    alterparam level = $&applied
    reset
    option reltol=1e-6
    op
    let signed = v(out) - v(inp)
    set point = $curplot
    setplot const
    let error = abs({$point}.signed)
    if k eq 0
      let mid_error = {$point}.signed
    end
    destroy $point

    if error gt 10m
      let going = 0
      if k eq 0
        let mid_over = 1
        let edge = applied
      else
        let edge = previous_input + (10m - previous_error)/(error - previous_error)*(applied - previous_input)
      end
    else
      if (applied le 0) or (applied ge top)
        let going = 0
        let edge = applied
      end
    end
    let previous_input = applied
    let previous_error = error
    let k = k + 1
  end
  if $direction lt 0
    let low_edge = edge
  else
    let high_edge = edge
  end
end

* Figures last, so that a deck cut short prints none
let icmr_mid_error_mv = 1000*mid_error
if mid_over
  echo "Error: the follower error at mid-supply is above 10 mV, so the input has no range"
else
  let icmr_low_v = low_edge
  let icmr_high_v = high_edge
  print icmr_low_v icmr_high_v icmr_mid_error_mv
end
.endc
.end
