Output devices' drain currents of classab_buffer through sense sources, a design deck of our own
* Not a sign-off bench. ondel.classab_benches runs it on a copy of the netlist whose XMOP and XMON drains
* reach out through zero-volt sources, the second method for ab_quiescent.spice, under the same bias.
.param supply = {vdd}

* Supply and input
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vcommon inp 0 dc {supply/2}

* Buffer and load
Xdut inp out out vdd vss classab_buffer
cload out 0 5p
.nodeset v(out)={supply/2}

.control
set num_threads=1
op
let sense_top_ua = 1e6*abs(i(v.xdut.vsense_mop))
let sense_bottom_ua = 1e6*abs(i(v.xdut.vsense_mon))
print sense_top_ua sense_bottom_ua
.endc
.end
