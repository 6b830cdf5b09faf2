Operating point of classab_buffer in unity gain at half the supply
* Read by tests/test_classab_topology.py, which asserts out within 50 mV of the input.

* Supply, input and load
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vinput inp 0 dc 0.9
Xdut inp out out vdd vss classab_buffer
cload out 0 5p

.control
set num_threads=1
op
let out_v = v(out)
let supply_current_ua = -i(vsupply)*1e6
print out_v supply_current_ua
.endc
.end
