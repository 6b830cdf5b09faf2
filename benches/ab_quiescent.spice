Quiescent current of the class-AB output stage of classab_buffer, in unity gain at half the supply
* XMOP and XMON carry the same current, as nothing else draws DC from out.
.param supply = {vdd}

* Design value of the output devices' current in uA, kept equal to the sizing's by a test
.param iq_design_ua = 24.78
.csparam design = {iq_design_ua}

* Supply and input
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vcommon inp 0 dc {supply/2}

* Buffer and load
Xdut inp out out vdd vss classab_buffer
cload out 0 5p

* A starting guess for the operating point at out and the output pair's gates, since the class-AB output
* has the sensor buffer's voltage-dependent RZ body on each of its two Miller paths. Without the gates the
* g_m sweep stopped with RZ's body out of range at fs.
.nodeset v(out)={supply/2} v(xdut.pg)={supply-0.65} v(xdut.ng)=0.65

.control
set num_threads=1

* At the default gmin of 1e-12 S, gmin stepping drove RZ's voltage-dependent body out of range at fs and
* stopped the run with an error. 1e-10 S (0.2 nA at the supply) lets it converge at every corner.
option gmin=1e-10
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
