Step response of the sensor buffer, 0.5 V in unity gain into 5 pF
.param supply = {vdd}
.csparam low = {supply/2-0.25}
.csparam high = {supply/2+0.25}

* Rising edge at 1 us and falling edge at 5 us, 1 ns each, and 4 us for the output to follow
Vdd vdd 0 {vdd}
Vinp inp 0 pwl(0 {supply/2-0.25} 1u {supply/2-0.25} 1.001u {supply/2+0.25} 5u {supply/2+0.25} 5.001u {supply/2-0.25})
Xdut inp out out vdd 0 sensor_buffer
Cload out 0 5p

* A starting guess for the operating point: without it ngspice's gmin stepping can drive RZ's
* voltage-dependent body out of range on some mismatch samples and report an error before it recovers
.nodeset v(out)={supply/2-0.25}

.control
set num_threads=1
tran 1n 9u 0 1n

let step = high - low
let band = 0.01*step
let index = vector(length(time))
let count = length(time)

* Output error at rest before the step and at the end of each edge
let before = vecmax((time lt 1u)*index)
let rest_error = abs(v(out)[before] - low)
let rise_end = vecmax((time lt 5u)*index)
let rise_error = abs(v(out)[rise_end] - high)
let fall_end = count - 1
let fall_error = abs(v(out)[fall_end] - low)
let settled_error_mv = 1000*rise_error
if fall_error gt rise_error
  let settled_error_mv = 1000*fall_error
end

* Settling and slew only where the output started and ended each edge within 1% of the step, because
* an output that stops short or runs past the input can still cross 10% and 90% of the step
let settled = (rest_error le band) and (rise_error le band) and (fall_error le band)
if settled

  * Last sample outside the band on each edge, interpolated to the band's edge
  let error = abs(v(out) - high)
  let last = vecmax((time ge 1u)*(time lt 5u)*(error gt band)*index)
  let next = last + 1
  let rise_settle = time[last] + (time[next]-time[last])*(error[last]-band)/(error[last]-error[next]) - 1u
  let error = abs(v(out) - low)
  let last = vecmax((time ge 5u)*(error gt band)*index)
  let next = last + 1
  let fall_settle = time[last] + (time[next]-time[last])*(error[last]-band)/(error[last]-error[next]) - 5u
  let settle_ns = 1e9*rise_settle
  if fall_settle gt rise_settle
    let settle_ns = 1e9*fall_settle
  end

  * 10% and 90% of the step on each edge, at the first sample past each level, interpolated
  let level = low + 0.1*step
  let past = (time ge 1u)*(v(out) ge level)
  let k = vecmin(past*index + (1-past)*count)
  let rise_start = time[k-1] + (time[k]-time[k-1])*(level-v(out)[k-1])/(v(out)[k]-v(out)[k-1])
  let level = low + 0.9*step
  let past = (time ge 1u)*(v(out) ge level)
  let k = vecmin(past*index + (1-past)*count)
  let rise_stop = time[k-1] + (time[k]-time[k-1])*(level-v(out)[k-1])/(v(out)[k]-v(out)[k-1])
  let level = high - 0.1*step
  let past = (time ge 5u)*(v(out) le level)
  let k = vecmin(past*index + (1-past)*count)
  let fall_start = time[k-1] + (time[k]-time[k-1])*(level-v(out)[k-1])/(v(out)[k]-v(out)[k-1])
  let level = high - 0.9*step
  let past = (time ge 5u)*(v(out) le level)
  let k = vecmin(past*index + (1-past)*count)
  let fall_stop = time[k-1] + (time[k]-time[k-1])*(level-v(out)[k-1])/(v(out)[k]-v(out)[k-1])

  * The slower edge
  let rise_slew = 0.8*step/(rise_stop - rise_start)/1e6
  let fall_slew = 0.8*step/(fall_stop - fall_start)/1e6
  let slew_v_per_us = rise_slew
  if fall_slew lt rise_slew
    let slew_v_per_us = fall_slew
  end
end

* Figures last, so that a deck cut short prints none
if settled
  print slew_v_per_us settle_ns
end
print settled_error_mv
.endc
