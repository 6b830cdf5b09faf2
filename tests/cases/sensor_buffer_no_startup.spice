* sensor_buffer without its start-up branch (MS1, MS2, MS3), hand-written from the bench-development first cut
* The bias of this copy has no way out of its zero-current state, so the start-up bench must report it as never settling.
.subckt sensor_buffer inp inn out vdd vss
XM1 mirror inn tail vss sky130_fd_pr__nfet_01v8 W=25 L=1 nf=4 ad=1.78 as=2.67 pd=16.9 ps=25.4
XM2 first inp tail vss sky130_fd_pr__nfet_01v8 W=25 L=1 nf=4 ad=1.78 as=2.67 pd=16.9 ps=25.4
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=10 ad=7.1 as=8.6 pd=55 ps=66
XM4 first mirror vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=10 ad=7.1 as=8.6 pd=55 ps=66
XM5 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=24 L=2 nf=12 ad=3.4 as=4.0 pd=30 ps=35
XM6 out first vdd vdd sky130_fd_pr__pfet_01v8 W=222 L=0.5 nf=40 ad=31.6 as=32.4 pd=237 ps=243
XM7 out nbias vss vss sky130_fd_pr__nfet_01v8 W=54 L=2 nf=27 ad=8 as=8.3 pd=70 ps=72
XCC comp out sky130_fd_pr__cap_mim_m3_1 W=28.6 L=28.6
XRZ first comp vss sky130_fd_pr__res_xhigh_po_1p41 L=4.77
XMB1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2
XMB2 pbias nbias nsrc vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=8
XRB nsrc vss vss sky130_fd_pr__res_xhigh_po_1p41 L=40
XMB3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2
XMB4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2
.ends sensor_buffer
