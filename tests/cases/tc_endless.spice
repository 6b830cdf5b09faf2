RC transient that runs far longer than any time-out, for the resistor-tc tests, written by hand

vsupply top 0 dc 1 pulse(0 1 0 1n 1n 1u 2u)
r1 top out 1k
c1 out 0 1p

.control
set num_threads=1
tran 1n 100 0 1n
let supply_current_ua = 1
print supply_current_ua
.endc
.end
