Resistor on a model that no file defines, for the resistor-tc tests, written by hand

vsupply top 0 dc 1
xr top 0 0 ondel_res_xhigh_po_9p99_card L=10

.control
set num_threads=1
op
let supply_current_ua = -i(vsupply)*1e6
print supply_current_ua
.endc
.end
