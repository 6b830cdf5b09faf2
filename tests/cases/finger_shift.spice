Sink-group nfet of sensor_buffer with one finger and with many fingers, each 5 um by 4 um
* Read by tests/test_operating.py and tests/test_characterise.py. Both devices sit at the same
* V_GS and V_DS; many_ua is the current of the wide device, single_ua that of the one-finger device.
vgate gate 0 dc {gate}
vmany many 0 dc {drain}
vsingle single 0 dc {drain}
Xmany many gate 0 0 sky130_fd_pr__nfet_01v8 W={5*fingers} L=4 nf={fingers}
Xsingle single gate 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1

.control
set num_threads=1
op
let many_ua = -i(vmany)*1e6
let single_ua = -i(vsingle)*1e6
print many_ua single_ua
.endc
.end
