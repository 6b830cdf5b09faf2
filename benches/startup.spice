Start-up of the sensor buffer from a supply ramp
.param supply = {vdd}
.csparam final = {supply/2}

* Supply and input ramp together over 10 us, the input at half the supply
Vdd vdd 0 pwl(0 0 10u {vdd})
Vinp inp 0 pwl(0 0 10u {supply/2})
Xdut inp out out vdd 0 sensor_buffer
Cload out 0 5p

.control
set num_threads=1

* At the default reltol the trapezoidal steps jumped, 8.7 us into the ramp at ff_ll, -40 C, 1.62 V on
* the extracted layout, to a state with the output at -0.93 V that sources 5 mA into vdd. Gear
* integration, 2 ns steps and reltol = 1e-4 each gave the clean start, so the run holds the last.
option reltol=1e-4
tran 10n 40u 0 10n

let ramp = 10u
let band = 0.01*final
let error = abs(v(out) - final)
let index = vector(length(time))
let end = length(time) - 1
let final_error_mv = 1000*error[end]
let supply_current_ua = -1e6*i(vdd)[end]

* Last sample outside 1% of the input's final voltage, interpolated to the band's edge
let last = vecmax((error gt band)*index)
let settled = last lt end
if settled
  let next = last + 1
  let crossing = time[last] + (time[next]-time[last])*(error[last]-band)/(error[last]-error[next])
  let settle_us = 1e6*(crossing - ramp)
  if settle_us lt 0
    let settle_us = 0
  end
end

* An output still outside the band at the end of the run gets no settle_us, so the row reads as a miss
* and never as a bound. The figures come last, so that a deck cut short prints none.
if settled
  print settle_us
end
print final_error_mv supply_current_ua
.endc
