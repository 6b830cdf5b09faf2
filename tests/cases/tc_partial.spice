Loop figures without a crossover, for the resistor-tc tests, written by hand

vsupply top 0 dc 1
r1 top 0 20k

.control
set num_threads=1
op
let supply_current_ua = -i(vsupply)*1e6
let rz_kohm = 12.5
let gm2_us = 490
let rz_gm2 = 6.125
let dc_gain_db = 77
let phase_margin_deg = 67
print supply_current_ua
print rz_kohm
print gm2_us
print rz_gm2
print dc_gain_db
print phase_margin_deg
.endc
.end
