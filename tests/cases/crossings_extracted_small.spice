* A few lines of Magic's extraction of sensor_buffer, numbered as it numbers them, for the crossing study's tests
* RZ and RB below are both sky130_fd_pr__res_xhigh_po_1p41
.subckt sensor_buffer inp inn out vdd vss
X13 vdd first out vdd sky130_fd_pr__pfet_01v8 ad=0.6475 pd=4.905 as=0.6475 ps=4.905 w=4.625 l=0.5
X52 comp first vss sky130_fd_pr__res_xhigh_po_1p41 l=7.89
X89 comp out sky130_fd_pr__cap_mim_m3_1 l=25.21 w=25.21
X91 vss nsrc vss sky130_fd_pr__res_xhigh_po_1p41 l=83.475
Cw0 comp first 5.3889e-16
.ends sensor_buffer
