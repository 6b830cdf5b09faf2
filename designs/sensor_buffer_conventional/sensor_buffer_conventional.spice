* sensor_buffer_conventional
* Written by ondel build from the sizing.toml of ondel size; do not edit.
.subckt sensor_buffer_conventional inp inn out vdd vss
XM1 mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt W=32 L=2 nf=8 ad=4.56 as=5.7 pd=34.28 ps=42.85
XM2 first inp tail vss sky130_fd_pr__nfet_01v8_lvt W=32 L=2 nf=8 ad=4.56 as=5.7 pd=34.28 ps=42.85
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=25.02 L=1 nf=6 ad=3.5653 as=4.7538 pd=26.73 ps=35.64
XM4 first mirror vdd vdd sky130_fd_pr__pfet_01v8 W=25.02 L=1 nf=6 ad=3.5653 as=4.7538 pd=26.73 ps=35.64
XM5 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=120 L=4 nf=24 ad=17.1 as=18.525 pd=126.84 ps=137.41
XM6 out first vdd vdd sky130_fd_pr__pfet_01v8 W=37.64 L=0.5 nf=8 ad=5.3637 as=6.7046 pd=39.92 ps=49.9
XM7 out nbias vss vss sky130_fd_pr__nfet_01v8 W=300 L=4 nf=60 ad=42.75 as=44.175 pd=317.1 ps=327.67
XCC comp out sky130_fd_pr__cap_mim_m3_1 W=25.185 L=25.185
XRZ first comp vss sky130_fd_pr__res_xhigh_po_1p41 L=7.765
XMB1 ncore ncore vss vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=5.7 as=7.125 pd=42.28 ps=52.85
XMB2 pbias ncore nsrc vss sky130_fd_pr__nfet_01v8 W=320 L=2 nf=64 ad=45.6 as=47.025 pd=338.24 ps=348.81
XRB nsrc vss vss sky130_fd_pr__res_xhigh_po_1p41 L=83.405
XMB3 ncore pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 nf=2 ad=1.425 as=2.85 pd=10.57 ps=21.14
XMB4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 nf=2 ad=1.425 as=2.85 pd=10.57 ps=21.14
XMB5 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 nf=2 ad=1.425 as=2.85 pd=10.57 ps=21.14
XMB6 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMS1 pull1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=12 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMS2 pull2 vss pull1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=12 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMS3 start vss pull2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=12 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMS4 start nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.85 as=2.85 pd=20.57 ps=20.57
XMS5 pbias start vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMDI1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XMDI2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XMDM1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=4.17 L=1 nf=1 ad=1.1884 as=1.1884 pd=8.91 ps=8.91
XMDM2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=4.17 L=1 nf=1 ad=1.1884 as=1.1884 pd=8.91 ps=8.91
XMDS1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMDS2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMDB1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMDB2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMDC1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=4 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMDC2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=4 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
.ends sensor_buffer_conventional
