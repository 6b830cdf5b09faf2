Quiescent current of the class-AB output stage of classab_buffer, in unity gain at half the supply
* XMOP and XMON carry the same current, as nothing else draws DC from out.
.param supply = {vdd}

* Design value of the output devices' current in uA, kept equal to the sizing's by a test
.param iq_design_ua = 20
.csparam design = {iq_design_ua}

* Supply and input
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vcommon inp 0 dc {supply/2}

* Buffer and load
Xdut inp out out vdd vss classab_buffer
cload out 0 5p

* A starting guess for the operating point, as in the sensor buffer's benches, since the class-AB
* output has the same voltage-dependent RZ bodies on its two Miller paths
.nodeset v(out)={supply/2}

.control
set num_threads=1
op

* Output devices' drain currents in uA
let top = 1e6*abs(@m.xdut.xmop.msky130_fd_pr__pfet_01v8_lvt[id])
let bottom = 1e6*abs(@m.xdut.xmon.msky130_fd_pr__nfet_01v8_lvt[id])
let iq_ua = (top + bottom)/2
let iq_mismatch_pct = 100*(top - bottom)/iq_ua
let iq_ratio = iq_ua/design
print iq_ua iq_mismatch_pct iq_ratio
.endc
.end
